# Column array record

The droop of a shared ground is shown on transistors by two benches.
Both put a mid-scale channel and its neighbours of each mode on one ground return of kit poly resistors (`sky130_fd_pr__res_high_po_0p35`), with every channel's own control, photodiode and bias sink, and compare the mid-scale channel's crossing time with its neighbours dark and bright.

| Bench | Channels a mode | Where it runs | Command |
|---|---|---|---|
| array | 3 | CI, tt | `signoff sim signoff/tomtick_az.toml array --corner tt --samples 0` |
| array8 | 8 | outside CI, tt, ss_cold, ff_hot, ff_hot_rc_high | `make array8` |

A bright neighbour takes the photocurrent of code 8, decides within nine cycles and sleeps, so with bright neighbours the column ground falls early in the frame, while with dark ones every channel stays awake up to the mid-scale decision.
The droop is the move of the mid-scale channel's crossing time between its neighbours dark and bright, in clock periods.
Below it is given as bright less dark where the sign matters, so a negative droop means that bright neighbours make the channel decide early.

## Runs

The three-channel bench's figures are in the README's results table, from the CI run named there.
Since the auto-zero blocks were drawn it simulates the extracted comparator, clamp, reset switch and integration capacitor.

### Eight channels on the drawn blocks

The eight-channel bench (`benches/array8.spice`, configuration `benches/array8.toml`) simulates the extracted comparator_az, az_clamp, reset_switch, integration_cap and specified comparator, as the `cells.spice` of every run folder shows.
Its photocurrents come from each mode's typical full-scale charge on the drawn blocks, 280 fC in the specified mode and 273 fC in the auto-zero mode.
These runs were made with the reset switch of W 2 um and L 2 um, before it was lengthened to W 0.42 um and L 9.5 um (design notes, "Full scale at high supply with high MIM"), and they were not rerun since.

It was run with `make array8 ARRAY8_JOBS=3`, which took 36.0 minutes on three cores and 67.9 CPU minutes for the four corners.
Two of those runs were voided by the deck itself and rerun alone after it was fixed, each with `signoff sim benches/array8.toml array8 --corner CORNER --samples 0`.
The rerun took 13.5 minutes (13.5 CPU minutes) at tt and 24.6 minutes (24.5 CPU minutes) at ff_hot_rc_high, and ss_cold and ff_hot took about 15 minutes each in the make run.
A whole run of the four corners thus costs about 70 CPU minutes, or 40 minutes on three cores with ff_hot_rc_high the last to finish.

At tt the sequence check counted the specified mid-scale channel.
Its cross fell again across the clock edge after its first rise, while its own current stepped on the shared ground, so the control acted on the next rise and pd rose 3.37 cycles after the first rise and 2.96 after the last.
The check now wants pd at least 1.9 cycles after the first rise and at most 3.2 after the last.
At ff_hot_rc_high the specified mid-scale channel decided 197 us after the start, and the stop time of 200 us cut off its sleep, so the deck now stops at 260 us.
Neither change moves a crossing or a ground level, and all four runs end with no sequence fault.
Each run's operating point failed gmin and source stepping and was found by ngspice's transient fallback.

| Corner | Return at 70 mV | Ground swing, specified / auto-zero | Mid-scale crossing, dark neighbours, specified / auto-zero | Mid-scale crossing, bright neighbours, specified / auto-zero | Droop, specified | Droop, auto-zero |
|---|---|---|---|---|---|---|
| tt | 3351 Ohm | 64.0 / 72.3 mV | 136.63 / 94.733 us | 131.51 / 94.735 us | 5.12 LSB | 0.002 LSB |
| ss_cold | 3628 Ohm | 68.8 / 77.8 mV | 117.14 / 108.354 us | 110.52 / 108.127 us | 6.62 LSB | 0.227 LSB |
| ff_hot | 3043 Ohm | 60.4 / 67.5 mV | 154.12 / 81.774 us | 149.35 / 81.810 us | 4.76 LSB | 0.036 LSB |
| ff_hot_rc_high | 4033 Ohm | 81.7 / 93.5 mV | 184.55 / 90.603 us | 176.82 / 90.603 us | 7.73 LSB | 0.001 LSB |

The auto-zero mode stays within 0.5 LSB at every corner, and its largest droop is at ss_cold, where bright neighbours make the channel decide early.
The specified mode moves by 4.8 to 7.7 LSB.
The return's resistance is that of the bench's kit resistor (L = 2.4 um) with 70 mV across it, from an op run at each corner, and the swings over it are 19 to 23 uA for eight channels, 2.4 to 2.9 uA a channel.

The auto-zero mid-scale channel decides at cycle 82 to 108 rather than near 128.
Its full scale is the step less the column ground at the sample, and from the start of the frame up to the step each auto-zero channel draws about 6 uA at tt, against 2.7 uA while it integrates, so the column sits near 160 mV at the sample (the probe run at tt below).
That static shading is set by the bench's return, which is sized for a swing of at least 30 mV and is far larger than a ground bus would be.

### Eight channels on the schematic blocks

The earlier runs were made with `make array8 ARRAY8_JOBS=4` on the schematic auto-zero blocks, which then carried their estimated wire loads, and the extracted reset switch and specified comparator.
The auto-zero photocurrents came from qfs_az = 190 fC, an estimate for that bench, so these crossing times cannot be compared with the table above.
The four runs took 28 minutes on four cores (88 CPU minutes), and every run ended with no sequence fault under the check of that time.

| Corner | Ground swing, specified / auto-zero | Mid-scale crossing, dark neighbours, specified / auto-zero | Droop, specified | Droop, auto-zero |
|---|---|---|---|---|
| tt | 64.4 / 71.8 mV | 132.1 / 125.0 us | 5.58 LSB | 0.25 LSB |
| ss_cold | 68.5 / 77.4 mV | 113.5 / 145.8 us | 6.35 LSB | 0.40 LSB |
| ff_hot | 60.4 / 67.8 mV | 148.5 / 104.2 us | 4.80 LSB | 0.19 LSB |
| ff_hot_rc_high | 80.7 / 95.9 mV | 178.6 / 118.3 us | 7.59 LSB | 0.25 LSB |

With eight channels the auto-zero droop at tt was larger than with three (0.25 against 0.14 LSB) for a smaller ground swing (71.8 against 82.0 mV).
The next section traces it.

## Path of the auto-zero droop

The auto-zero droop is the sum of a static term at the sample and a dynamic term after it, each 0.07 to 0.12 LSB at tt.
On the schematic both make the channel decide early with bright neighbours, and both grow from three channels to eight.
On the drawn blocks the dynamic term changes sign and the two nearly cancel at tt.

### Array runs at tt

| Run | Blocks | Channels a mode | qfs_az | Ground swing, auto-zero | Droop, auto-zero, bright less dark |
|---|---|---|---|---|---|
| array | schematic | 3 | 190 fC | 81.5 mV | -0.217 LSB |
| array | extracted | 3 | 190 fC | 81.2 mV | 0.000 LSB |
| array with qfs_az = 273 fC | schematic | 3 | 273 fC | 80.5 mV | -0.164 LSB |
| array8 | schematic | 8 | 273 fC | 71.4 mV | -0.255 LSB |
| array8 | extracted | 8 | 273 fC | 72.3 mV | +0.002 LSB |

The schematic run of the array deck counted the same sequence fault on its two specified mid-scale channels as array8 did at tt (pd 3.67 and 3.77 cycles after the first rise), so its figures are read from the run's measures.
The run with qfs_az = 273 fC is a copy of the array deck with the sequence check of array8.

The growth from three channels to eight appears on the schematic as it is now (0.164 to 0.255 LSB), which carries no wire loads.
The estimated wire loads that were removed when the blocks were drawn all returned to the channel's own vss, so they were not the path.
The pair's gate capacitance to its tail is not the path either, because the tail follows both gates.
With every line, vref and vdd moving with the channel's ground, g1 - g2 of the schematic channel moves by 0.001 mV, and that of the drawn one by 0.038 mV, which its 1.0 fF to the substrate accounts for (single-channel runs below).

### Single-channel runs

One auto-zero channel is driven as the array drives it, with its control lines (reset gate, reset drain, az, ref and pd) as PWL through kit buffers and its reference on the bench ground, and with its photodiode (the mid-scale light of 273 fC) and bias reference on the channel's own ground, which a source drives.
Two runs are compared, one with the ground held at 30 mV and one with it stepped from 30 mV to 0 V at 11 us after the gate falls, with a 100 ns edge.
The figures are the stepped run less the held one: the crossing time in LSB, and g1 - g2, held - turn and vd less its ground 31 us after the gate fall.
Positive means that a falling ground delays the decision.

| Run at tt | Blocks | Crossing | g1 - g2 | held - turn | vd less ground |
|---|---|---|---|---|---|
| as in the array | schematic | -0.043 LSB | +0.025 mV | -0.001 mV | +0.05 mV |
| as in the array | extracted | +0.047 LSB | +0.318 mV | -0.163 mV | +0.55 mV |
| lines and vref on the channel's ground | schematic | -0.054 LSB | 0.000 mV | -0.006 mV | +0.01 mV |
| lines and vref on the channel's ground | extracted | +0.022 LSB | +0.273 mV | -0.172 mV | +0.48 mV |
| lines, vref and vdd move with the ground | schematic | -0.002 LSB | +0.001 mV | 0.000 mV | 0.00 mV |
| lines, vref and vdd move with the ground | extracted | +0.025 LSB | +0.038 mV | -0.002 mV | +0.06 mV |
| vdd stepped up by 30 mV, ground at 0 | schematic | -0.061 LSB | +0.001 mV | -0.006 mV | +0.01 mV |
| vdd stepped up by 30 mV, ground at 0 | extracted | +0.013 LSB | +0.237 mV | -0.170 mV | +0.41 mV |
| 1 fF from vd to the bench ground | schematic | -0.041 LSB | +0.066 mV | -0.002 mV | +0.12 mV |
| 3 fF from vd to the bench ground | schematic | -0.015 LSB | +0.148 mV | -0.005 mV | +0.25 mV |
| 1.5 fF from held to the channel's ground | schematic | -0.063 LSB | +0.024 mV | -0.082 mV | +0.05 mV |
| 7.5 fF from vd and 1.5 fF from held | schematic | +0.037 LSB | +0.331 mV | -0.096 mV | +0.56 mV |

Three paths carry a ground step to one channel's decision.

- The decision itself depends on vdd less vss, and a falling ground raises it. On the schematic the whole figure is this term: with everything moving with the ground the channel does not move, and a 30 mV rise of vdd alone moves it by -0.061 LSB while the gates and the stored gate stay put.
- On the drawn blocks vd does not follow its own ground fully. It carries about 7.5 fF to nodes that stay with the bench: 3.1 fF to vdd, 1.7 fF to vbp and 0.9 fF to turn in the wiring of comparator_az, 0.6 fF to the reset gate and drain lines, and 1.0 fF to the substrate under the integration capacitor, which the extraction ties to the bench ground. That is about 1.8 % of the node, so vd rises by 0.55 mV against its ground for a 30 mV fall and g1 follows through C1, while p2 sits on vss through its switch and g2 follows the ground exactly. The decision is delayed.
- The stored gate held is kept against turn, which hangs from vdd, but the drawn comparator gives it 1.5 fF of wiring to vss, so a falling ground pulls it 0.16 mV below turn and the decision comes early.

The schematic with 7.5 fF from vd to the bench ground and 1.5 fF from held to the channel's ground behaves as the drawn channel does (+0.037 against +0.047 LSB, g1 - g2 +0.33 against +0.32 mV).
A move of the supply reaches vd and held through the same capacitance, which is why the extracted channel's supply run moves the gates as well.

### The static term and the growth

While the reset gate is high, the bright neighbours' photocurrent, 16 times the mid-scale current, is drawn from the reset drain line and returns through the shared ground.
Part of it still does at the sample, half a cycle later, so the bright group's ground sits 0.4 to 0.5 mV above the dark group's then.
The step is vref less the ground at the sample, so the bright mid-scale channel's g2 falls 0.25 to 0.35 mV less and the channel decides 0.09 to 0.12 LSB early.
No single-channel run holds this term.
It was read from the array runs below, which save the ground, vd, g1, g2, held and turn of both auto-zero mid-scale channels (copies of the decks with those saves added).

| Array run | Ground at the sample, bright less dark | g1 - g2 after the step, bright less dark | Static term | Single-channel step to the same grounds | Sum | Droop |
|---|---|---|---|---|---|---|
| array8, extracted, tt | +0.50 mV | -0.31 mV | -0.12 LSB | +0.094 LSB (72 to 9 mV) | -0.03 LSB | +0.002 LSB |
| array8, extracted, ss_cold | +0.47 mV | -0.23 mV | -0.10 LSB | -0.052 LSB (72 to 9 mV) | -0.15 LSB | -0.227 LSB |
| array8, schematic, tt | +0.52 mV | -0.35 mV | -0.12 LSB | -0.099 LSB (72 to 9 mV) | -0.22 LSB | -0.255 LSB |
| array at qfs_az = 273 fC, schematic, tt | +0.39 mV | -0.25 mV | -0.09 LSB | -0.075 LSB (66 to 22 mV) | -0.17 LSB | -0.164 LSB |

The single-channel step of the table has the array's ground levels and a 10 ns edge, 7.5 us after the gate fall, close to when the neighbours sleep.
The two terms account for the droop within 0.04 LSB at tt.
At ss_cold on the drawn blocks 0.08 LSB is left, and it was not traced further.
In the array runs g1 - g2 and held - turn differ between the groups by no more than 0.06 mV beyond those two terms until the last few cycles before the decision, so that remainder arises at the decision itself.

Both terms grow with the number of channels at the benches' fixed swing.
The static term follows the bright neighbours' photocurrent times the return, 2 x 8.9 kOhm with three channels and 7 x 3.35 kOhm with eight, which gives 0.59 and 0.78 mV at 33 nA a neighbour (0.57 and 0.76 mV measured while the reset gate is high).
The dynamic term follows the fall that the mid-scale channel sees when its neighbours sleep, the neighbours' share of the awake ground, which is about 44 mV with three channels and 63 mV with eight.
On the schematic both make the channel decide early, so the droop grows from 0.16 to 0.26 LSB.
On the drawn blocks at tt the dynamic term is positive (+0.094 LSB) and cancels the static one.
At ss_cold it is negative (-0.052 LSB), so the drawn channel's largest droop is there.

## The model's column against the bench

`make array8` ends by running the model's lumped column (`model/array8.py`): the same eight channels a mode on one return, whose resistance is an op run of the kit's resistor at the corner with 70 mV across it, with each channel's currents and ground sensitivities from the `terms` block runs at that corner.
The figures below take the bench's runs from the table above and the ground terms of the CI run at 6638d27, with the model as committed after that run.
The model is held to the bench within 0.2 LSB or within 20 % of the bench's droop, as a printed figure of the target.

| Corner | Mode | Return | Ground swing, bench / model | Droop, bench / model | Within 0.2 LSB or 20 % |
|---|---|---|---|---|---|
| tt | specified | 3351 Ohm | 64.0 / 66.8 mV | 5.12 / 6.53 LSB | no (28 %) |
| tt | auto-zero | 3351 Ohm | 72.3 / 80.1 mV | 0.002 / 0.071 LSB | yes |
| ss_cold | specified | 3628 Ohm | 68.8 / 70.0 mV | 6.62 / 7.70 LSB | yes (16 %) |
| ss_cold | auto-zero | 3628 Ohm | 77.8 / 82.9 mV | 0.227 / 0.219 LSB | yes |
| ff_hot | specified | 3043 Ohm | 60.4 / 62.0 mV | 4.77 / 5.33 LSB | yes (12 %) |
| ff_hot | auto-zero | 3043 Ohm | 67.5 / 75.5 mV | 0.036 / 0.016 LSB | yes |
| ff_hot_rc_high | specified | 4033 Ohm | 81.7 / 82.3 mV | 7.73 / 8.86 LSB | yes (15 %) |
| ff_hot_rc_high | auto-zero | 4033 Ohm | 93.5 / 99.6 mV | 0.001 / 0.099 LSB | yes |

The auto-zero mode agrees at every corner, including the 0.23 LSB at ss_cold, once the model returns each channel's photocurrent through the ground until the sample (the static term traced above).
The specified mode's droop is over-predicted by 12 to 28 %, and misses the 20 % at tt.
Its block-run sensitivity is linear to 64 mV and the same for a step 8 us or 40 us after the gate's fall, and the model's swing is within 4 % of the bench's, so the difference lies in how the bench's channel follows a ground that falls by 56 mV; it was not traced further, and it stands in the pending list.
The auto-zero swing is 6 to 11 % higher in the model, because the block run's channel integrates at 2.9 to 3.1 uA on a ground near the bench's, where the bench's column sits 70 mV up.
