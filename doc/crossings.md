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
The crossings therefore simulate exactly the netlists that sign-off does, and a block that gets its `layout` key there runs extracted here too.

```
make crossings CROSSINGS_FLAGS=--schematic
```

This runs the following, which takes 3 min 16 s at `CROSSINGS_JOBS=2` (the default is 4):

```
signoff sim benches/crossings.toml offset response swing frames powerdown \
    --corner ss_cold_1v98,ff_hot_1v62,ff_cold_1v62,ss_cold_rc_low,ff_hot_rc_high \
    --samples 0 -j 2 --schematic --out build/crossings/corners
```

Leave `CROSSINGS_FLAGS` empty to run each block from its layout once it is drawn.
The tables and logs are in `build/crossings/corners/spec`.
The target fails when `signoff sim` does, which covers a run that fails and also a missed row.
Note that `--corner` moves every row to the corners given, so signoff also holds the mid-scale code to code_mid_typical (112 to 144), a row that applies at tt alone.
That row is reported as missed at all five crossings and is not a finding, but it does make `make crossings` exit non-zero.

## Results on the schematic

Every figure below is from the schematic netlists (`--schematic`) and was made by the command above.
Offset and response have no nominal limit.
We compare them with the mismatch rows as a guide only, since those rows judge a sigma over 30 samples and the worst of 30 samples.

### Offset and response

| Crossing | offset vos_mv | response delay_ns | Guide |
|---|---|---|---|
| ss_cold_1v98 | -0.15 | 200.65 | offset_sigma at most 4 mV, response_time at most 400 ns |
| ff_hot_1v62 | -0.05 | 230.88 | as above |
| ff_cold_1v62 | -0.05 | 221.14 | as above |
| ss_cold_rc_low | -0.15 | 216.03 | as above |
| ff_hot_rc_high | -0.05 | 226.90 | as above |

The offset bench sweeps in 0.1 mV steps and the latch snaps between two points, so vos_mv reads to the midpoint of the step (plus or minus 0.05 mV).
The nominal offset stays within 0.15 mV of zero and the delay within 231 ns, well inside both guides.
At ff_cold_1v62 and ss_cold_rc_low the DC sweeps fall back to gmin stepping at 104 and 85 of their 401 points, as they do at ss_cold.
None of that stepping comes before the first point past the threshold at ss_cold_rc_low, while at ff_cold_1v62 three points near 0.31 V step before it, with the comparator far from its threshold.
The DC threshold at ss_cold is compared with a slow ramp below.

### Integration swing

| Crossing | swing vdr_v | Row | Limit | Result |
|---|---|---|---|---|
| ss_cold_1v98 | 1.127 V | integration_swing | at least 0.45 V | met |
| ff_hot_1v62 | 0.937 V | integration_swing | at least 0.45 V | met |
| ff_cold_1v62 | 0.849 V | integration_swing | at least 0.45 V | met |
| ss_cold_rc_low | 0.810 V | integration_swing | at least 0.45 V | met |
| ff_hot_rc_high | 1.248 V | integration_swing | at least 0.45 V | met |

### Frames

The five codes are for dark and for the photocurrents of nominal codes 192, 128, 32 and 4.

| Crossing | Codes | code_step_min | cycles_max | code_mid |
|---|---|---|---|---|
| ss_cold_1v98 | 255, 237, 158, 40, 6 | 18 | 255 | 158 |
| ff_hot_1v62 | 255, 158, 105, 26, 4 | 22 | 255 | 105 |
| ff_cold_1v62 | 255, 142, 95, 24, 4 | 20 | 255 | 95 |
| ss_cold_rc_low | 255, 139, 92, 23, 4 | 19 | 255 | 92 |
| ff_hot_rc_high | 255, 255, 175, 44, 6 | 0 | 255 | 175 |

| Figure | Row | Limit | Worst over the crossings | Result |
|---|---|---|---|---|
| code_step_min | codes_monotonic | at least 1 code | 0 at ff_hot_rc_high | missed at ff_hot_rc_high, met at the other four |
| cycles_max | conversion_cycles | at most 256 | 255 | met |
| code_mid | code_mid | 64 to 192 | 92 to 175 | met |
| code_mid | code_mid_typical | 112 to 144 | | tt only, not applied here |

### Power-down

| Crossing | powerdown ipd_na | Row | Limit | Result |
|---|---|---|---|---|
| ss_cold_1v98 | 0.058 nA | powerdown_current | at most 100 nA | met |
| ff_hot_1v62 | 0.085 nA | powerdown_current | at most 100 nA | met |
| ff_cold_1v62 | 0.039 nA | powerdown_current | at most 100 nA | met |
| ss_cold_rc_low | 0.042 nA | powerdown_current | at most 100 nA | met |
| ff_hot_rc_high | 0.098 nA | powerdown_current | at most 100 nA | met |

## Missed row at ff_hot_rc_high

At ff_hot_rc_high the photocurrent of nominal code 192 converts to 255, the same code as dark, so code_step_min is 0 against at least 1.
All 25 runs completed, and no other row is missed.
The full-scale charge is the capacitance of vd times VDR, and both are at their top here.
VD0 follows the supply less the reset switch's threshold, so VDR is 1.248 V against 1.027 V at tt (1.22 times).
The MIM at its high corner adds roughly another 10 %, which is what ss_cold_1v98 shows (code 237 for 194 at tt with VDR 1.10 times as large).
Together they need more than 255 cycles for the 192 photocurrent, and the counter saturates.
The locked corners never meet this case, because ff_hot pairs the high supply with a low MIM and ss_cold pairs the high MIM with a low supply.
The circuit is unchanged.
A reset level that does not follow the supply would remove the case.

Note that the frames bench also prints hold_cross_min_v of 0 V at ff_hot_rc_high.
That comes from the saturated frame, where done rises on the counter's last code without a crossing, and no row uses it.

## DC threshold at ss_cold

At ss_cold (and at the two cold crossings at 1.62 V) the DC sweeps of the offset and response benches fall back to gmin stepping at 53 to 104 of their 401 points.
A latch point found that way need not be the state that the sweep was following, so we checked the threshold on a transient ramp.
The decks are signoff's own decks of the first five mismatch samples at ss_cold, with the sweep kept and two falling ramps added in the same run, so the netlist and the mismatch draw are the bench's.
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
Once the comparator is drawn, we run 300 samples of the offset bench at tt and ss_cold on its extracted netlist to pin down the sigma and its tail:

```
make offset-long
```

This runs `signoff sim benches/crossings.toml offset --corner tt,ss_cold --samples 300 -j 4 --out build/crossings/offset_long` and then `build/venv/bin/python model/offset_stats.py build/crossings/offset_long`.
The script prints, for each corner, the sigma, its 95 % interval from the chi-square distribution with N - 1 degrees of freedom, and the sample with the largest offset.
`spec/values.csv` holds only the sigma of each corner, so the script reads each sample's vos_mv from its own run log and fails unless their sigma equals the table's.
`OFFSET_SAMPLES` sets a smaller count while trying the target, and a run of 4 samples a corner took 24 s at `CROSSINGS_JOBS=2`, so we expect about 15 minutes for 300 samples at 4 cores.

It has not been run on the drawn comparator yet.
