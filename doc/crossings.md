# Corner crossings

The three locked corners tie process to supply and temperature in the usual way: slow silicon at 1.62 V and -20 C, fast silicon at 1.98 V and 85 C, and the passives (MIM and poly resistors) moving with the transistors.
The specification allows any supply from 1.62 to 1.98 V and any temperature from -20 to 85 C, so we also run each block's shortest bench once at the crossings of those ranges.
These runs are kept out of CI because they add 25 simulations and hold no row of their own.

| Crossing | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -20 C | high |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low |
| ff_cold_1v62 | ff | 1.62 V | -20 C | low |
| ss_cold_rc_low | ss | 1.62 V | -20 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |

The last two set the passives against the transistors, so the integration capacitor is at its small end while the comparator is slow, and at its large end while it is fast.

## Running them

`benches/crossings.toml` includes the sign-off configuration and adds the five corners, so it reuses its benches and its `[library]`.
The crossings therefore simulate exactly the netlists that sign-off does, with the comparator and the reset switch extracted from their layouts.

```
make crossings
```

This runs the following, which took 1 min 55 s at `CROSSINGS_JOBS=6`:

```
signoff sim benches/crossings.toml offset response swing frames powerdown \
    --corner ss_cold_1v98,ff_hot_1v62,ff_cold_1v62,ss_cold_rc_low,ff_hot_rc_high \
    --samples 0 -j 6 --out build/crossings/corners
```

`CROSSINGS_FLAGS=--schematic` runs every block from its schematic instead.
The tables and logs are in `build/crossings/corners/spec`.
The target fails when `signoff sim` does, which covers a run that fails and also a missed row.
Note that `--corner` moves every row to the corners given, so signoff also holds the mid-scale code to code_mid_typical (112 to 144), a row that applies at tt alone.
That row is reported as missed at all five crossings and is not a finding, but it does make `make crossings` exit non-zero.
signoff's summary lines say "on the schematic" because the kit's buffers and the integration capacitor are always schematics, while each run's `cells.spice` holds the comparator and the reset switch as extracted by Magic.

## Results

Every figure below is from the extracted comparator and reset switch, made by the command above.
A first run on the schematics (`CROSSINGS_FLAGS=--schematic`) gave the same verdicts, with delays 11 to 19 ns shorter and codes within 5 of these.
Offset and response have no nominal limit.
We compare them with the mismatch rows as a guide only, since those rows judge a sigma over 30 samples and the worst of 30 samples.

### Offset and response

| Crossing | offset vos_mv | response delay_ns | Guide |
|---|---|---|---|
| ss_cold_1v98 | -0.15 | 213.2 | offset_sigma at most 4 mV, response_time at most 400 ns |
| ff_hot_1v62 | -0.05 | 249.9 | as above |
| ff_cold_1v62 | -0.05 | 233.8 | as above |
| ss_cold_rc_low | -0.15 | 228.6 | as above |
| ff_hot_rc_high | -0.05 | 239.7 | as above |

The offset bench sweeps in 0.1 mV steps and the latch snaps between two points, so vos_mv reads to the midpoint of the step (plus or minus 0.05 mV).
The nominal offset stays within 0.15 mV of zero and the delay within 250 ns, well inside both guides.
At ff_cold_1v62 and ss_cold_rc_low the DC sweeps fall back to gmin stepping, as they do at ss_cold (see below).

### Integration swing

| Crossing | swing vdr_v | Row | Limit | Result |
|---|---|---|---|---|
| ss_cold_1v98 | 1.125 V | integration_swing | at least 0.45 V | met |
| ff_hot_1v62 | 0.936 V | integration_swing | at least 0.45 V | met |
| ff_cold_1v62 | 0.848 V | integration_swing | at least 0.45 V | met |
| ss_cold_rc_low | 0.809 V | integration_swing | at least 0.45 V | met |
| ff_hot_rc_high | 1.247 V | integration_swing | at least 0.45 V | met |

### Frames

The five codes are for dark and for the photocurrents of nominal codes 192, 128, 32 and 4.

| Crossing | Codes | code_step_min | cycles_max | code_mid |
|---|---|---|---|---|
| ss_cold_1v98 | 255, 242, 161, 40, 6 | 13 | 255 | 161 |
| ff_hot_1v62 | 255, 162, 108, 27, 4 | 23 | 255 | 108 |
| ff_cold_1v62 | 255, 146, 97, 25, 4 | 21 | 255 | 97 |
| ss_cold_rc_low | 255, 142, 95, 24, 4 | 20 | 255 | 95 |
| ff_hot_rc_high | 255, 255, 179, 45, 7 | 0 | 255 | 179 |

| Figure | Row | Limit | Worst over the crossings | Result |
|---|---|---|---|---|
| code_step_min | codes_monotonic | at least 1 code | 0 at ff_hot_rc_high | missed at ff_hot_rc_high, met at the other four |
| cycles_max | conversion_cycles | at most 256 | 255 | met |
| code_mid | code_mid | 64 to 192 | 95 to 179 | met |
| code_mid | code_mid_typical | 112 to 144 | | tt only, not applied here |

### Power-down

| Crossing | powerdown ipd_na | Row | Limit | Result |
|---|---|---|---|---|
| ss_cold_1v98 | 0.080 nA | powerdown_current | at most 100 nA | met |
| ff_hot_1v62 | 0.107 nA | powerdown_current | at most 100 nA | met |
| ff_cold_1v62 | 0.058 nA | powerdown_current | at most 100 nA | met |
| ss_cold_rc_low | 0.060 nA | powerdown_current | at most 100 nA | met |
| ff_hot_rc_high | 0.116 nA | powerdown_current | at most 100 nA | met |

## Missed row at ff_hot_rc_high

At ff_hot_rc_high the photocurrent of nominal code 192 converts to 255, the same code as dark, so code_step_min is 0 against at least 1.
All 25 runs completed, and no other row is missed.
The full-scale charge is the capacitance of vd times VDR, and both are at their top here.
VD0 follows the supply less the reset switch's threshold, so VDR is 1.247 V against 1.026 V at tt (1.22 times, `signoff sim signoff/tomtick.toml swing --corner tt`).
The MIM at its high corner adds roughly another 10 %, which is what ss_cold_1v98 shows (code 242 for the nominal-192 photocurrent).
Together they need more than 255 cycles for the 192 photocurrent, and the counter saturates.
The locked corners never meet this case, because ff_hot pairs the high supply with a low MIM and ss_cold pairs the high MIM with a low supply.
A reset level that does not follow the supply would remove the case, and that is a change of architecture, so the case is on the pending list and the circuit is unchanged.

Note that the frames bench also prints hold_cross_min_v of 0 V at ff_hot_rc_high.
That comes from the saturated frame, where done rises on the counter's last code without a crossing, and no row uses it.

## DC threshold at ss_cold

At ss_cold (and at the two cold crossings at 1.62 V) the DC sweeps of the offset and response benches fall back to gmin stepping at 53 to 104 of their 401 points.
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
