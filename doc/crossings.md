# Corner crossings

The three locked corners tie process to supply and temperature in the usual way: slow silicon at 1.62 V and -20 C, fast silicon at 1.98 V and 85 C, and the passives (MIM and poly resistors) moving with the transistors.
The specification allows any supply from 1.62 to 1.98 V and any temperature from -20 to 85 C, so we also run each block's shortest bench once at every crossing of those ranges.
These runs are kept out of CI because they add 70 simulations, and the one crossing that binds the full scale, ss_hot_1v98, is a corner of the sign-off configuration, so CI holds its frames rows.

| Crossing | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt_cold_1v62 | tt | 1.62 V | -20 C | typical |
| tt_hot_1v62 | tt | 1.62 V | 85 C | typical |
| tt_cold_1v98 | tt | 1.98 V | -20 C | typical |
| tt_hot_1v98 | tt | 1.98 V | 85 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ss_hot_1v62 | ss | 1.62 V | 85 C | high |
| ss_cold_1v98 | ss | 1.98 V | -20 C | high |
| ss_hot_1v98 | ss | 1.98 V | 85 C | high |
| ff_cold_1v62 | ff | 1.62 V | -20 C | low |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low |
| ff_cold_1v98 | ff | 1.98 V | -20 C | low |
| ff_hot | ff | 1.98 V | 85 C | low |
| ss_cold_rc_low | ss | 1.62 V | -20 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |

The first twelve take every supply and temperature end with each process, the passives following the transistors.
ss_cold and ff_hot are locked corners and ss_hot_1v98 is the sign-off configuration's own; they are run here again so that the record is complete.
The last two set the passives against the transistors, so the integration capacitor is at its small end while the comparator is slow, and at its large end while it is fast.

## Running them

`benches/crossings.toml` includes the sign-off configuration and adds the other eleven crossings, so it reuses its benches and its `[library]`.
The crossings therefore simulate exactly the netlists that sign-off does, with the comparator, the reset switch and the integration capacitor extracted from their layouts.

```
make crossings
```

This runs the following, which took 1 min 38 s at `CROSSINGS_JOBS=7` on 8 cores:

```
signoff sim benches/crossings.toml offset response swing frames powerdown \
    --corner tt_cold_1v62,tt_hot_1v62,tt_cold_1v98,tt_hot_1v98,ss_cold,ss_hot_1v62,ss_cold_1v98,ss_hot_1v98,ff_cold_1v62,ff_hot_1v62,ff_cold_1v98,ff_hot,ss_cold_rc_low,ff_hot_rc_high \
    --samples 0 -j 7 --out build/crossings/corners
```

`CROSSINGS_FLAGS=--schematic` runs every block from its schematic instead.
The tables and logs are in `build/crossings/corners/spec`.
The target fails when `signoff sim` does, which covers a run that fails and also a missed row.
Note that `--corner` moves every row to the corners given, so signoff also holds the mid-scale code to code_mid_typical (112 to 144), a row that applies at tt alone.
That row is reported as missed at ten crossings and is not a finding, but it does make `make crossings` exit non-zero.
signoff's summary lines say "on the schematic" because the kit's buffers are always schematics, while each run's `cells.spice` holds the comparator, the reset switch and the integration capacitor as extracted by Magic.

## Results

Every figure below is from the extracted blocks, made by the command above on the reset switch of W 0.42 um and L 9.5 um.
Offset and response have no nominal limit.
We compare them with the mismatch rows as a guide only, since those rows judge a sigma over 30 samples and the worst of 30 samples.

### Offset and response

| Crossing | offset vos_mv | response delay_ns |
|---|---|---|
| tt_cold_1v62 | -0.05 | 264.0 |
| tt_hot_1v62 | -0.15 | 229.6 |
| tt_cold_1v98 | -0.05 | 248.8 |
| tt_hot_1v98 | -0.05 | 269.9 |
| ss_cold | -0.15 | 228.6 |
| ss_hot_1v62 | -0.15 | 254.9 |
| ss_cold_1v98 | -0.15 | 213.2 |
| ss_hot_1v98 | -0.15 | 244.7 |
| ff_cold_1v62 | -0.05 | 233.8 |
| ff_hot_1v62 | -0.05 | 249.9 |
| ff_cold_1v98 | -0.05 | 223.5 |
| ff_hot | -0.05 | 239.7 |
| ss_cold_rc_low | -0.15 | 228.6 |
| ff_hot_rc_high | -0.05 | 239.7 |

The guides are offset_sigma (at most 4 mV) and response_time (at most 400 ns).
The offset bench sweeps in 0.1 mV steps and the latch snaps between two points, so vos_mv reads to the midpoint of the step (plus or minus 0.05 mV).
The nominal offset stays within 0.15 mV of zero and the delay within 270 ns, well inside both guides.
The DC sweeps of the offset bench fall back to gmin stepping at some of their points at eight crossings, most often at ss_cold and ss_cold_rc_low (see the section on ss_cold below).

### Integration swing and power-down

| Crossing | swing vd0_v | swing vdr_v | powerdown ipd_na |
|---|---|---|---|
| tt_cold_1v62 | 1.041 V | 0.741 V | 0.060 nA |
| tt_hot_1v62 | 1.097 V | 0.797 V | 0.092 nA |
| tt_cold_1v98 | 1.364 V | 1.064 V | 0.075 nA |
| tt_hot_1v98 | 1.416 V | 1.116 V | 0.106 nA |
| ss_cold | 1.012 V | 0.712 V | 0.060 nA |
| ss_hot_1v62 | 1.066 V | 0.766 V | 0.086 nA |
| ss_cold_1v98 | 1.335 V | 1.035 V | 0.080 nA |
| ss_hot_1v98 | 1.385 V | 1.085 V | 0.106 nA |
| ff_cold_1v62 | 1.070 V | 0.770 V | 0.058 nA |
| ff_hot_1v62 | 1.127 V | 0.827 V | 0.105 nA |
| ff_cold_1v98 | 1.392 V | 1.092 V | 0.066 nA |
| ff_hot | 1.445 V | 1.145 V | 0.115 nA |
| ss_cold_rc_low | 1.018 V | 0.718 V | 0.060 nA |
| ff_hot_rc_high | 1.439 V | 1.139 V | 0.116 nA |

integration_swing (at least 0.45 V) and powerdown_current (at most 100 nA) are met at every crossing.
VD0 moves with the supply by about 0.9 V a volt and with temperature by about 0.5 mV a degree, while the process moves it by less than 30 mV.

### Frames

The five codes are for dark and for the photocurrents of nominal codes 192, 128, 32 and 4.

| Crossing | Codes | code_step_min | cycles of the 192 light | cycles_max | code_mid |
|---|---|---|---|---|---|
| tt_cold_1v62 | 255, 147, 98, 25, 4 | 21 | 148 | 255 | 98 |
| tt_hot_1v62 | 255, 158, 106, 26, 4 | 22 | 159 | 255 | 106 |
| tt_cold_1v98 | 255, 213, 142, 35, 5 | 30 | 214 | 255 | 142 |
| tt_hot_1v98 | 255, 224, 150, 37, 6 | 31 | 225 | 255 | 150 |
| ss_cold | 255, 156, 104, 26, 4 | 22 | 157 | 255 | 104 |
| ss_hot_1v62 | 255, 168, 112, 28, 4 | 24 | 169 | 255 | 112 |
| ss_cold_1v98 | 255, 228, 152, 38, 6 | 27 | 229 | 255 | 152 |
| ss_hot_1v98 | 255, 240, 160, 40, 6 | 15 | 241 | 255 | 160 |
| ff_cold_1v62 | 255, 138, 92, 23, 4 | 19 | 139 | 255 | 92 |
| ff_hot_1v62 | 255, 148, 99, 25, 4 | 21 | 149 | 255 | 99 |
| ff_cold_1v98 | 255, 197, 131, 33, 5 | 28 | 198 | 255 | 131 |
| ff_hot | 255, 209, 139, 35, 5 | 30 | 210 | 255 | 139 |
| ss_cold_rc_low | 255, 131, 87, 22, 4 | 18 | 132 | 255 | 87 |
| ff_hot_rc_high | 255, 249, 166, 42, 6 | 6 | 250 | 255 | 166 |

| Figure | Row | Limit | Worst over the crossings | Result |
|---|---|---|---|---|
| code_step_min | codes_monotonic | at least 1 code | 6 at ff_hot_rc_high, 15 at ss_hot_1v98 | met at all fourteen |
| cycles_max | conversion_cycles | at most 256 | 255 | met |
| code_mid | code_mid | 64 to 192 | 87 to 166 | met |
| code_mid | code_mid_typical | 112 to 144 | | tt only, not applied here |

The light of nominal code 192 is the one that binds the window.
Of the twelve crossings with the passives following the transistors it takes 241 cycles at most (ss_hot_1v98), 14 short of the window, and 250 at ff_hot_rc_high, where the MIM is high while the transistors are fast.
The full-scale charge is the capacitance of vd times VDR, so it is largest where the supply, the temperature and the MIM are all high.
The design notes ("Full scale at high supply with high MIM") give the cause and the reset switch's sizing.

The frames bench also prints hold_cross_min_v, which no row uses. It equals the supply at every crossing, because every lit frame crosses and holds its decision.

## DC threshold at ss_cold

At ss_cold the DC sweeps of the offset and response benches fall back to gmin stepping at 53 to 104 of their 401 points.
A latch point found that way need not be the state that the sweep was following, so we checked the threshold on a transient ramp.
The decks are signoff's own schematic decks of the first five mismatch samples at ss_cold, with the sweep kept and two falling ramps added in the same run, so the netlist and the mismatch draw are the bench's.
The check was not repeated on the extracted comparator, whose extra capacitance does not enter a DC point.
Each ramp starts 2 mV above the DC threshold after the latch is cleared and ends 2 mV below it, and the threshold is read where cross passes half the supply.

| Sample | DC threshold | Ramp at 0.04 mV/us | Ramp at 0.01 mV/us | DC less ramp at 0.01 mV/us |
|---|---|---|---|---|
| 1 | -0.25 mV | -0.232 mV | -0.224 mV | -0.026 mV |
| 2 | -1.95 mV | -1.970 mV | -1.960 mV | +0.010 mV |
| 3 | -2.15 mV | -2.202 mV | -2.192 mV | +0.042 mV |
| 4 | +0.55 mV | +0.578 mV | +0.587 mV | -0.037 mV |
| 5 | +2.55 mV | +2.564 mV | +2.573 mV | -0.023 mV |

Slowing the ramp fourfold moves every threshold by 0.008 to 0.010 mV, so the comparator's delay accounts for about 0.01 mV at 0.01 mV/us.
The DC and ramp thresholds agree within 0.042 mV, inside the 0.05 mV half step of the sweep.
A sweep stopped at the last point above the threshold needs no gmin stepping in any of the five samples, so the stepping starts at or after the point that the bench reads.
The ramps use Gear integration.
With the default trapezoidal rule the latch's inner node inv_p rang to -2.3 V near the flip and the ramp thresholds scattered by 0.16 mV.

## Offset over 300 samples

The mismatch rows use 30 samples.
This run takes 300 samples of the offset bench at tt and ss_cold on the extracted comparator, to pin down the sigma and its tail.

```
make offset-long CROSSINGS_JOBS=6
```

This runs `signoff sim benches/crossings.toml offset --corner tt,ss_cold --samples 300 -j 6 --out build/crossings/offset_long` and then `build/venv/bin/python model/offset_stats.py build/crossings/offset_long`, and took 9 min 6 s.
The script prints, for each corner, the sigma, its 95 % interval from the chi-square distribution with N - 1 degrees of freedom, and the sample with the largest offset.
`spec/values.csv` holds only the sigma of each corner, so the script reads each sample's vos_mv from its own run log and fails unless their sigma equals the table's.
Every sample's `cells.spice` holds the comparator as extracted by Magic, although signoff's netlist column says "schematic" because of the kit's buffer on the output, so the script leaves that column out.

| Corner | Samples | Mean | Sigma | Sigma, 95 % interval | Worst sample | Its offset |
|---|---|---|---|---|---|---|
| tt | 300 | 0.117 mV | 2.046 mV | 1.895 to 2.225 mV | 29 | -6.25 mV |
| ss_cold | 300 | 0.081 mV | 1.993 mV | 1.846 to 2.167 mV | 29 | -6.15 mV |

Both sigmas meet the 4 mV limit of offset_sigma, and the top of each interval is under the 2.5 mV stretch as well.
The worst sample is the same draw at both corners, about 3 sigma out, as 300 samples should give.
