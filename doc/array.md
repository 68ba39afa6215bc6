# Column array record

The droop of a shared ground is shown on transistors by two benches.
Both put a mid-scale channel and its neighbours of each mode on one ground return of kit poly resistors (`sky130_fd_pr__res_high_po_0p35`), with every channel's own control, photodiode and bias sink, and compare the mid-scale channel's crossing time with its neighbours dark and bright.

| Bench | Channels a mode | Where it runs | Command |
|---|---|---|---|
| array | 3 | CI, tt | `signoff sim signoff/tomtick_az.toml array --corner tt --samples 0` |
| array8 | 8 | outside CI, tt, ss_cold, ff_hot, ff_hot_rc_high | `make array8` |

## Runs

The three-channel bench's figures are in the README's results table, from the CI run named there; since the auto-zero blocks were drawn it simulates the extracted comparator, clamp, reset switch and integration capacitor.
The eight-channel runs below were made on the schematic auto-zero blocks and were not repeated on the drawn ones.

The eight-channel bench (`benches/array8.spice`, configuration `benches/array8.toml`) was run once with `make array8 ARRAY8_JOBS=4` at the four corners, on the schematic auto-zero blocks and the extracted reset switch and specified comparator.
Each run holds 32 channels with their controls; the four runs took 28 minutes on four cores (88 CPU minutes), the ff_hot_rc_high run the longest.
Every run ended with no sequence fault: every reset gate fell on the same edge, az and ref fell half a cycle and one cycle after it in every auto-zero channel, every lit channel slept two to three cycles after its last crossing, and no dark neighbour decided.
Each run's operating point failed gmin and source stepping and was found by ngspice's transient fallback, as in the three-channel bench in CI.

| Corner | Ground swing, specified / auto-zero | Mid-scale crossing, dark neighbours, specified / auto-zero | Droop, specified | Droop, auto-zero |
|---|---|---|---|---|
| tt | 64.4 / 71.8 mV | 132.1 / 125.0 us | 5.58 LSB | 0.25 LSB |
| ss_cold | 68.5 / 77.4 mV | 113.5 / 145.8 us | 6.35 LSB | 0.40 LSB |
| ff_hot | 60.4 / 67.8 mV | 148.5 / 104.2 us | 4.80 LSB | 0.19 LSB |
| ff_hot_rc_high | 80.7 / 95.9 mV | 178.6 / 118.3 us | 7.59 LSB | 0.25 LSB |

The droop is the move of the mid-scale channel's crossing time between its seven neighbours dark and bright, in clock periods.
The auto-zero mode keeps it within 0.5 LSB at every corner, with the least margin at ss_cold; the specified mode moves by 4.8 to 7.6 LSB.
With eight channels the auto-zero droop is larger than with three at tt (0.25 against 0.14 LSB) for a smaller ground swing (71.8 against 82.0 mV).
This was not traced further here; a share of the ground move that reaches one gate and not the other (the pair's own gate capacitance to its tail, which sits on vdd) would act this way, and the drawn channel's extracted run should show it.
The crossing times of the auto-zero mode are set by qfs_az, an estimate of this bench, so the mid-scale channel is not at code 128 at every corner; the droop is a difference within one run.
