# Design notes

The Tomtick comparator is a PMOS pair with an NMOS mirror load, a common-source gain stage and a latch, biased from the bench's 0.5 uA sink and powered down in the cycle after it decides.
These notes keep the failures met while sizing, drawing and checking it, each with its cause and fix.
Figures come from `signoff sim` on the schematic with estimated wire loads, unless an entry names the extracted layout.

## Latch keeper too strong at ss, -20 C

The first offset run at ss_cold gave a sigma of 4.38 mV over 30 samples, with a tail of samples between -9 and -16 mV, while tt and ff_hot gave 1.86 mV.
Sample 6 showed the preamplifier and gain stage switching at -3 mV, but the latch state node stopping at 0.56 V.
The keeper NMOS (W 0.42 um, L 1 um) held the node against the series PMOS of the input inverter, which is weakest at ss, -20 C, and the latch only flipped once the input had run 16 mV further.
The keeper was lengthened to L = 4 um, so the input inverter always wins.
The sigma at ss_cold fell to 1.79 mV.

## Preamplifier output clipped on the slow ramp

With a 1 uA tail and the gain stage's common-source device at W 1 um, L 2.5 um, the response bench gave 546 ns at ss_cold against 400 ns.
A run that printed each stage's delay put 486 ns in the preamplifier alone.
Before the crossing its output sits clipped near vss, and on a 2 mV/us ramp the imbalance current that recharges it grows from zero, so the delay goes with the square root of C times swing over gm.
Three attempts followed:

| Attempt | Response at ss_cold | Offset sigma at ss_cold (12 samples) |
|---|---|---|
| pair at L 0.5 um (W 20 um) for a lower gain | 456 ns | 1.94 mV |
| mirror at L 0.5 um (W 10 um) for a lower gain | 428 ns | 2.8 mV |
| a weak diode shunt on the output (5 and 10 series NMOS, W 0.42 um, L 5 um) | 512 ns and 1132 ns | 1.87 mV |

The shunt lowers the gain as planned, but its long gates add their capacitance to the very node that limits the delay.
The fix that worked was to raise gm and cut capacitance at the node instead.
The tail went from 1 uA to 2 uA (four units of the bias diode), and the common-source device shrank to W 0.42 um, L 1 um, since its gate was most of the output node's capacitance and its offset is divided by the preamplifier gain.
The response became 219 ns at ss_cold, and 249 ns once the latch moved to L = 0.35 um (below).
Over 30 samples at ss_cold the worst sample was 277 ns in the CI run of that schematic (`signoff run signoff/tomtick.toml`).
The analog power grows by about 1.8 uW, which the power row has room for.

## Latch leakage in power-down

The first power-down bench gave 71.5 nA at ff_hot against 100 nA.
Nearly all of it was off-state leakage of minimum-length PMOS in the latch (64 nA in the output driver alone at 85 C and 1.98 V).
Every latch and power-down switch device moved to L = 0.35 um.
The power-down current at ff_hot fell to 0.098 nA.

## Current fight in the latch during the flush

During the flush the integration node sits at 0 V, below vref, so the latch input inverter drove its state node high while the clear device held it low.
The channel drew 45 uA at ss_cold, 73 uA at tt and 110 uA at ff_hot for those 2 us.
The input inverter is now enabled by NOR(pd, rst), so it is isolated while the latch is cleared as well as in power-down.

## Gain-stage output floating above the supply

In power-down the gain stage has both its load and its amplifier off, and the step of vbp to vdd coupled through the loads' gate-drain capacitance and lifted its output to 2.33 V at tt, 0.5 V above the supply.
The latch now parks its input on vss while pd is high.

## Port lists

The bias mirror needs vss for the device that parks ibias in power-down, so its ports are `vdd ibias pd vbp vss`.

## Control logic port name

`cross` is a SystemVerilog keyword, so the logic's comparator input is named `crossing`.
The analog net and the channel port keep the name `cross`.

## d_cosim start-up and timing

Verilator starts every signal at 0, so an rst_n held low from time zero raised no edge and the outputs kept their zero values until the first clock edge.
The library is built with `--x-initial-edge`, so the reset acts on the first step.
With a 100 ps output delay d_cosim warned on every clock edge that its time was behind the analog time, so the logic's output delay is 300 ps and the bridges switch in 100 ps.

## Planted power-down fault

A gain-stage load tied to vbp directly is the obvious slip to plant, but here vbp itself is pulled to vdd in power-down, so a load on vbp turns off with it and no row would move.
The slip that does leave the load on is biasing it from the ibias pin, which is the same node as vbp while the channel is awake (through the pass switch) but is parked on vss in power-down.
That is the planted fault, and the power-down current at ff_hot rises to 62.6 uA with it.

## Frames bench stalled on the photodiode clamp at ff_hot

At ff_hot the frames bench hung with vd pinned at -0.100 V in the brightest frame.
The kit junction used for the photodiode's capacitance has a step in its sidewall charge at 0.1 V of forward bias, and every bright frame is clamped below 0 V by the reset switch, so it has to pass that point.
A lone junction with a sidewall stalls there and one without does not.
The bench model now leaves the sidewall out (perim = 0), which drops 0.6 fF of about 250 fF.
All three corners then run, and maximum steps of 20, 50 and 100 ns give the same codes.

## Full-scale charge for the frames bench

The architecture's estimate of the typical full-scale charge (240 fC) gave a mid-scale code of 151 at tt, outside 112 to 144.
In that run 1.25 nA and 1.875 nA crossed after about 224.5 us and 149.5 us, which is 280 fC for both, so the bench's qfs is 280 fC.
The mid-scale code at tt is now 129.

## Bench details met on the way

On the flush after the dark frame, reset_gate dips back through half the supply for about 14 ps while reset_drain falls on the same edge.
The frames bench takes each frame's gate fall as the last one before its done, so the dip is not counted as a frame.
In a B-source, ngspice expands a braced difference such as `{a-b}` term by term, so the frame source names each light step as its own parameter.

## Drawing the comparator

The comparator is drawn by `layout/comparator.tcl` from the PDK's Magic device generators, with the latch as its own cell from `layout/latch.tcl`.
These are the failures met on the way to a clean DRC and LVS.

| Failure | Cause | Fix |
|---|---|---|
| A pair unit drawn with 20 um of gate | the generator's `w` is the width of one finger | `w 5 nf 2` for a 10 um unit |
| LVS short of gain to pd | the latch's pins moved while the pd jog was routed, and the jog ran through the new `in` pin | each latch input comes in on its own metal1 column, at the pin height that `latch_pins` gives |
| licon.2 and mcon spacing | guard rings of different heights share a side, and their contact rows do not line up | one ring on each shared side keeps its contacts (`grc 0`, `gtc 0`), and the switches' vss is drawn on metal1 |
| met1.6 (area) | the unused gate contact bars of the L = 0.35 um switches are 0.071 um2 | each is grown to 0.31 x 0.32 um |
| met1.2 | via1 pads on the pass and park gate bars too near the stripe corners | both vias moved 45 nm outward |
| `gencell_makecell` stops with "Box tool must be present" | no cell is loaded when the generator runs | load the target cell and set a box first |
| a latch device placed off its row | with a gate contact on one side, the generator centres the cell on its bounding box, not on the diffusion | the latch places each device from the offset read from the written .mag (31 units for an nfet, 36 for a pfet) |
| no room for a via1 on a device stripe | a via1 needs 0.26 x 0.32 um of metal1, and the stripes are 0.23 um | latch drain lines narrowed to 0.14 um past the gate contacts, with the via pads in the channel between the rows |
| 0.79 fF from rst onto the latch input | `in` ran beside `rst` for 5.7 um | the input inverter and park device moved to the latch's left edge, leaving 0.06 fF |
| implant outside the latch cell | the p-tap implant grows 0.125 um past its diffusion | the tap diffusion starts 0.125 um up |

## Mirror arrangement

The mirror's four units are drawn diode, load, load, diode (xdiode1, xload1, xload2, xdiode2), with the load drains facing the gain device in the middle.
Both halves then share one centroid, which cancels a linear gradient across the row, where an alternating diode, load, diode, load order leaves the two centroids one unit apart.

## Preamplifier output node, extracted

The response on the slow ramp grows by about 10 ns for every femtofarad on the preamplifier output (`pre`), so the node is drawn on the centre line, on one narrow metal2 track, and each pair unit has its two fingers around a single drain.
Its extracted wiring is 6.27 fF (`signoff extract signoff/comparator.toml comparator`), of which 3.08 fF is to tail, 1.25 fF to inp and 1.16 fF to vss.
A cut-and-label extraction puts 2.8 fF in the drain stripes of the two inp units, 1.55 fF in the 11 um metal2 track, and 2.3 fF in the centre metal1 drop, the load link and the gain device's gate contact.
The drain junctions are 2.9 um2 in total, against the 5.8 um2 that the schematic used to carry, and the schematic now has the drawn areas.
The response at ss_cold went from 235 ns on the schematic with a 2 fF estimated wire load to 228.6 ns nominal on the extracted comparator, so the layout costs no margin.

## DC threshold at ss, -20 C

At ss_cold the DC sweeps of the offset and response benches fall back to dynamic gmin stepping at 53 to 103 of their 401 points, and at the crossings ff, 1.62 V, -20 C and ss with low passives as well.
A latch point found that way need not be the state that the sweep was following, so the DC threshold was compared with a slow transient ramp on the first five mismatch samples at ss_cold, schematic.
The decks were signoff's own decks of those samples with two falling ramps added after a latch clear, so the mismatch draw is the bench's.

| Sample | DC threshold | Ramp at 0.04 mV/us | Ramp at 0.01 mV/us | DC less ramp |
|---|---|---|---|---|
| 1 | -0.25 mV | -0.232 mV | -0.224 mV | -0.026 mV |
| 2 | -1.95 mV | -1.970 mV | -1.960 mV | +0.010 mV |
| 3 | -2.15 mV | -2.202 mV | -2.192 mV | +0.042 mV |
| 4 | +0.55 mV | +0.578 mV | +0.587 mV | -0.037 mV |
| 5 | +2.55 mV | +2.564 mV | +2.573 mV | -0.023 mV |

The two ramp rates differ by 0.01 mV, so the delay's share at 0.01 mV/us is about that.
The DC and ramp thresholds agree within 0.042 mV, inside the sweep's 0.05 mV half step, so the DC threshold stands.
No node was found without a DC path.
A 1 GOhm resistor on any of 14 latch and comparator nodes, or on all at once, and swapping the gated inverter's stacks left 67 to 92 stepped points.
Removing the keeper NMOS (W 0.42 um, L 4 um) removed every one, so the stepping is ngspice's Newton iteration around that long device at -20 C and 1.62 V, and the keeper stays.
The ramps need Gear integration, because with the trapezoidal rule the latch's inner node rang to -2.3 V near the flip.

## Full scale at high supply with high MIM

With the first reset switch (W 2 um, L 2 um) the light of nominal code 192 (1.458 nA) never crossed at ss, 1.98 V, 85 C with the MIM high, so it read 255 like dark and codes_monotonic was missed (codes 255, 255, 181, 45 and 7, frames bench on the extracted blocks).
The same happened at ff, 1.98 V, 85 C with the MIM high.
The soft reset leaves VD0 at the gate's level less the switch's threshold and weak-inversion tail, and the gate comes from a buffer on vdd, so VD0 was 1.507 V there against 1.325 V at tt.
With the MIM at its high end the full-scale charge was about 1.32 times the typical one, and the 192 light needed about 271 cycles.
The typical full scale also sat 7 % above the 280 fC of the lights (mid-scale code 137 at tt), which used up part of the window at every corner.
The locked corners pair 1.98 V only with fast transistors and a low MIM, and the crossings record was made before the integration capacitor was drawn, so neither showed it.

Nothing in the channel can stop VD0 from following the gate's supply, but the weak-inversion tail of the soft reset can be made longer.
At the end of the reset the switch carries about CD n kT/q over the reset time whatever its size, so a smaller W/L ends it lower by n kT/q ln of the ratio, which grows with temperature and so falls most where the full scale is largest.
We tried these switches, each simulated from its schematic with the comparator and the integration capacitor extracted.
VDR is from the swing bench, the codes of the 192 light from the frames bench, and the sigma of VD0 from 30 mismatch samples of the swing bench at ss_cold.

| Reset switch, W and L | VDR tt | VDR ss_cold | VDR ss_hot_1v98 | VDR ff_hot_rc_high | 192 light tt, ss_hot_1v98, ff_hot_rc_high | mid-scale code tt | sigma VD0 ss_cold |
|---|---|---|---|---|---|---|---|
| 2 um, 2 um (first cut) | 1.026 V | 0.805 V | 1.208 V | 1.247 V | 206, 255, 255 | 137 | 2.19 mV |
| 1 um, 4 um | 0.984 V | 0.768 V | 1.156 V | 1.198 V | not run | not run | not run |
| 0.42 um, 4 um | 0.957 V | 0.738 V | 1.120 V | 1.174 V | not run | not run | not run |
| 0.5 um, 8 um | 0.941 V | 0.726 V | 1.102 V | 1.152 V | not run | not run | not run |
| 0.42 um, 9.5 um | 0.928 V | 0.712 V | 1.086 V | 1.139 V | 185, 240, 249 | 123 | 2.21 mV |
| 0.42 um, 16 um | 0.904 V | 0.690 V | 1.057 V | 1.112 V | 180, 234, 243 | 120 | 1.70 mV |

The switch is now W 0.42 um and L 9.5 um, which keeps the 4 um2 of gate that the error budget sets for its threshold mismatch.
On the extracted blocks the 192 light takes at most 241 cycles over the twelve crossings with the passives following the transistors (ss_hot_1v98), and 250 at ff_hot_rc_high (`make crossings`, in the crossings record).
The price is a lower VDR everywhere (0.712 V at ss_cold against 0.805 V), so the comparator's and the reset switch's FPN terms rise by about 13 % in % of full scale.
The 16 um switch gains six more codes at ff_hot_rc_high and matches better, but it would not fit between the pd and cross columns of the auto-zero channel cell.
A smaller MIM would also have brought the full scale into the window and kept VDR, but the integration capacitor also sets the auto-zero mode's full scale, whose benches take their lights from it, while the auto-zero mode samples VD0 and does not depend on it.

The drawn switch is 11.5 um long, so in the auto-zero channel cell it moved from beside the sink to the right half of the lower row, between the comparator's pd and cross columns, with its guard ring on the vss rail and a vss strap beside it.
The vd line on metal2 now runs from the side column to the switch's drain across the row.
ss_hot_1v98 is a corner of the sign-off configuration, so CI holds the frames rows there.

## Model of errors and noise

The model (`model/pixel.py`) computes a pixel's code from the pixel equation, and every parameter comes from block runs on the signed-off netlists (`benches/model/`), made by the command benches `model` and `agreement` at their own corner and sample.

| Block run | Deck | Gives |
|---|---|---|
| soft reset, dark and at 2 nA and 20 nA | reset.spice | the reset's end level, the law's slope and knee, the gate feedthrough |
| charge ramp of 60 nA from a dark reset | reset.spice | CD against vd, with the comparator awake |
| comparator threshold and delay | comparator.spice | the static threshold, the delay on the mid-scale slope (VD0 - Vref over 128 clock periods) |
| node held at VD0 and 0.35 V | leakage.spice | the node's current in the dark, and the photodiode's dark current apart |
| comparator at its threshold | noise.spice | the input-referred noise from 1 Hz to 10 MHz, on the sparse solver |

The crossing time is the integral of CD(v) over the photocurrent plus the node's dark current, from the threshold up to VD0(I), plus the delay.
The code is floor(fclk t) + 2, saturated at 255, as the control counts, so the continuous code is fclk t + 1.5.
Each sample's runs are repeated with the kit's mismatch switch off, which gives that corner's nominal pixel, and each term is the code change at half scale when one of the sample's own parameters replaces the nominal one.
Half scale is the photocurrent whose nominal continuous code is 128 at that corner.

Three things in the block runs were not as expected.
The node's current in the dark at VD0 is 2.2 pA at ss_cold, about half from the channel and half from the photodiode, and nearly all of it is ngspice's gmin across the junctions, not a device current (the photodiode's own dark current is 0.24 fA at -20 C).
It is 0.1 % of the mid-scale photocurrent, and the frames on transistors carry the same gmin, so the model keeps it as measured.
The photodiode's dark current is taken as the intercept of its current at the two held levels, which removes the gmin part.
The leakage deck holds the channel and the photodiode on separate sources, and the first cut of the model summed only the channel's, so it left out half of this current.
It now takes both, which moved the full-scale charge at tt by 0.04 %.
The comparator's delay is taken to half the supply on `cross`, where the control's input bridge switches, and not to the 90 % level of the response row, which is about 2 ns later.
The first comparator deck swept only 15 mV either side of the reference, so a comparator tens of millivolts off would have stopped the model with a failed measure instead of giving a figure.
The sweep now goes 120 mV either side in three steps (4 mV, 0.5 mV, 0.05 mV), which finds the same threshold to 0.025 mV on a good sample.

The model bench writes each sample's pixel, and the corner's nominal one, to `pixel.json` in that sample's run folder.
`make frames` reads the count of samples and the fpn_comparator figure from the last run's `values.csv` and each term's sigma from those files of the same run, because signoff's `values.csv` holds only the rows' figures and not the extra terms.

In the CI run at e7668a4 (`signoff run signoff/tomtick.toml`, model bench, 60 samples at ss_cold) the comparator's FPN is 0.147 % against the budget's 0.155 %, the reset threshold's 0.164 % against 0.191 %, and CD's 0.032 % against 0.019 %, so the budget's two large terms hold on the extracted blocks and CD's is above its estimate.
The input pair at minimum size, planted as a fault, gives 1.33 % in the same row.

## Full-scale charge from block runs

The frames bench's `qfs` of 280 fC was set from a frames run at tt, so it cannot test the mid-scale code on its own.
The agreement bench's block runs at tt predict 268.4 fC (a mid-scale photocurrent of 2.097 nA), 4.1 % below it, without reading any frames result (CI run at e7668a4).
At that photocurrent one frame of the whole channel on transistors gives 129 against the model's 128.
The two charges are within 5 %, so the frames bench keeps its 280 fC, and its mid-scale code at tt (123) is what the model predicts for 2.1875 nA within a code.

The full scale is largest where the supply, the temperature and the MIM are all high, and the note "Full scale at high supply with high MIM" gives the reset switch's sizing that brought it into the window there.

## Auto-zero mode

The auto-zero mode couples both pair gates through matched MIM capacitors (C1 from vd to g1, C2 from the reference plate p2 to g2) and holds them at a common level while az is high.
The sizes below were reached in the order of these notes, each on `signoff sim signoff/tomtick_az.toml` on the schematic, and the figures are from the run named in each note.

### Headroom and the auto-zero level

Tying each gate to its own drain does not fit, as the plan shows, so the gates are auto-zeroed to a common level vaz.
vaz is vdd less the drop of a 500 kOhm poly resistor at 0.5 uA less the VGS of a replica of one pair unit at the pair's own current density.
The tail then sits 0.23 V below vdd while auto-zeroed at every corner, and the gates follow the supply and the process (0.33 V at ss_cold, 0.61 V at tt, 0.92 V at ff_hot).
The replica and its bias run only while az is high.
At the trip the gates have fallen by k VDR below vaz, and a grounded MIM on each gate sets k near 0.63, so that fall is about 0.38 V.
The pair drains sit on low-VT diodes so that the pair keeps its VSD at the trip at ss_cold.
In the settle_az and offset_az runs (nominal, schematic) this gives a tail margin over its saturation voltage of 0.117 V at ss_cold and 0.096 V at tt, 1.62 V, a pair current within 2 % of its integrating value while auto-zeroed, the lowest gate at the trip at 0.54 V at ff_hot and -0.06 V at ss_cold, and a pair VSD at the trip of at least 0.40 V.

### Gate-drain overlap on a floating gate

The first cut kept the specified preamp's mirror load, with the output on the inp side.
On the 2 mV/us ramp at tt, with C1 and C2 at 60 fF, the output took 16 us to rise from 0.1 V to 0.57 V and had not reached the gain stage's threshold by the end of the run.
The output's swing reaches g1 through the pair's gate-drain overlap (about 5 fF), and g1 is a capacitive node, so the gain from vd to the output cannot exceed C1 over that overlap, about 12 here.
Both pair drains now sit on diodes, whose level moves little, and the gain is taken in a separate output branch that mirrors each side's current onto out.

### Coupling of the gates through the tail

With C1 and C2 at 8 by 8 um (about 0.13 pF) the step moved g2 by 0.93 of its own size at ss_cold, but near the trip vd moved g1 - g2 by only 0.61 of its own fall (9.8 mV for 16 mV).
The tail follows the lower gate and pulls the other one through the pair's gate capacitance.
C1 and C2 are now 16 by 16 um (about 0.5 pF), which leaves the pair's capacitance a small share of each gate.

### Half the transconductance

An output branch that set the inn side's mirrored current against half the tail, with no mirror of the inp side, was fast at the mirror nodes but used half the pair's gm.
Its output took about 1 us to cross the gain stage's threshold and the response at ss_cold was 370 ns, nominal.
A version with long PMOS sources (W 8 um, L 8 um) to raise the gain did not carry the current of the bias unit that it was meant to copy, and its output stayed low at the balance.
Both sides are now mirrored onto out, as in a symmetric amplifier.

### Offset of the mirrors

With both sides mirrored the mirrors add their own offset.
The offset sigma over 30 samples at ss_cold was 4.18 mV with mirror units of W 2 um, L 4 um, and 3.31 mV with W 4 um, L 8 um, where the response rose to 409 ns nominal, since the larger gates sit on the starved inp-side nodes.
The output branch now stores its own current.
While az is high the PMOS source on out is diode-connected, so its gate (held) stores the current that balances the inn side's mirror with every offset of the pair and both mirrors in it.
Stored on held alone, the source lost the inp side's current and the response was 685 ns, so held is coupled to the PMOS diode's gate (turn) through a MIM, and follows the inp side's current once az falls.
The store switch is a T whose middle node is pulled to vdd while open, so held, near 0.2 to 0.7 V, does not leak towards out, which sits near vss before the trip.

### Gates below 0 V at ss, -20 C

With C1 and C2 alone k was near 0.95 and the gates fell to -0.27 V at the trip at ss_cold.
An auto-zero switch whose source is 0.27 V below its gate conducts, and both gates rose by about 7 mV over 200 us with vd held.
The differential part, 0.65 mV, made a 0.02 mV/us ramp trip 1.7 mV early, and left a slow threshold that no ramp rate agreed on.
The grounded MIM on each gate (12 by 12 um) lowers k to about 0.63, and the gates now stay at -0.06 V or above.
Held at vd still for 200 us at ss_cold, g1 - g2 moves by 0.0004 mV.

### Charge on the stored gate

With a 7 by 7 um MIM between turn and held, the offset sigma was 0.89 mV at tt (16 samples), against 0.2 mV at the other corners.
The store switch's charge on held is divided by that MIM, and its spread was the largest term left.
At 10, 14 and 20 um a side the sigma at tt was 0.47, 0.28 and 0.23 mV, and the response at ss_cold also fell (230, 210 and 202 ns for the worst of 16 samples), because held follows turn more closely.
The MIM is 16 by 16 um, the same unit as C1 and C2.

### Latch released into the auto-zeroed output

While az is high the output sits at the diode level of the stored source, which is above the gain stage's threshold.
The first comparator_az released its latch within about 1 ns of the fall of ref, while the step takes 11 to 17 ns to pull the output down, so cross pulsed to the full supply right after the step at every corner.
The offset bench read 1.84 V on cross in the microsecond after the step at tt, and frames_az showed the pulse in every lit frame.
The control ignores crossings that early, so no code moved.
The latch clear's NOR now has long pull-ups (W 0.42 um, L 20 um) into a 4 um2 gate capacitor, which releases the latch 84 to 176 ns after the step over the corners.
cross then stays below 11 uV in that microsecond (offset_az, nominal, four corners), and the latch_quiet_after_step row holds it on every sample.

### Anti-eclipse clamp

The clamp is a regular NMOS from the reset drain line onto vd, with its gate on two stacked diodes that a PMOS feeds while ref is high.
With 6.25 uA on the node (100 times the code-4 current) it holds vd at 0.62 V at ss_cold, 0.67 V at tt and 0.71 V at ff_hot until the step, and the pixel then trips about 0.2 us after the step, at code 3.

### Column array bench

The short array bench puts three channels of each mode on one ground return, with every channel's own control in d_cosim.
The first version, with every control loading the same library, crashed ngspice when two d_cosim instances shared an irreversible place, and after that fix all the controls of one run followed the first, because the Verilator shim keeps one output history for every instance that loads the same library.
Each control now has its own place and its own copy of the library, made by the deck before the transient.
XSPICE cuts trtol to 1 when A devices are present, which doubled the run; the deck sets xtrtol back to 7, and the droop moved by 0.03 LSB between the two settings.
At time zero az is low, so the two gates of each auto-zero pair start at one level. The decks first set them apart with .ic, but the extracted comparator names its inner nets otherwise and an .ic on a missing node voids the run, so the .ic is gone and the flush sets both gates. The operating point fails gmin and source stepping in every run of the array benches and is found by ngspice's transient fallback, which signoff notes; the sequence checks of the deck (every reset gate, az and ref on its edge, every lit channel asleep after its crossing, no dark neighbour deciding) passed in every run.
In the bench at tt (`signoff sim signoff/tomtick_az.toml array --corner tt --samples 0`, schematic) the shared ground moves by 64.7 mV in the specified mode and 82.0 mV in the auto-zero mode between all awake and all asleep, and the mid-scale crossing moves by 4.32 LSB in the specified mode and 0.14 LSB in the auto-zero mode between neighbours dark and bright.

### Settling figures read without their unit

The first CI run of the mode failed autozero_settling with a settle_mv of 0.002 against at most 0.1 mV, because signoff takes a figure that far below its limit to lack its unit's prefix.
The figure is in mV, so settle_az lists settle_mv and drift_mv as printed; the limits are unchanged.
The same run also failed droop, because the array bench's deck had been left out of the commit.

## Drawing the auto-zero mode

Every block of the auto-zero mode is drawn by Magic scripts from the PDK's device generators: `layout/preamp_az.tcl` and `layout/reference_step.tcl` draw their cells for `layout/comparator_az.tcl`, which places them with the latch of the specified comparator (`layout/latch.tcl`, unchanged), the bias mirror, the gain stage and the latch-clear logic.
`layout/integration_cap.tcl`, `layout/az_clamp.tcl` and `layout/channel_az.tcl` draw the integration capacitor, the clamp and the channel cell, and the channel reads its blocks from their GDS.
The procedures that every new script shares (device, placement, vias with their landing pads, ports) are in `layout/draw.tcl`.

| Cell | Size | Area (signoff) |
|---|---|---|
| preamp_az | 37.5 x 51.4 um | 1927.5 um2 |
| reference_step | | 81.2 um2 |
| comparator_az | 40.5 x 69.9 um | 2830.9 um2 |
| az_clamp | 10.5 x 5.21 um | 54.7 um2 |
| integration_cap | 11.86 x 10.4 um | 123.3 um2 |
| channel_az | 44.3 x 82.15 um | 3639.2 um2 |

The preamplifier holds the five MIMs over its devices: the grounded gate capacitors side by side at the top on one shared vss plate, C1 and C2 side by side in the middle, and the stored gate's capacitor centred at the bottom, each pair mirrored about the pair's centre line.
The input pair is ABBA between tail-tied dummies as in the specified comparator, g1 on the outer units and g2 on the inner ones, and the two auto-zero switches are mirrored about the centre line with their gate stacks placed alike between the capacitor rows.
The 450 um poly resistor of the auto-zero level is 16 series segments, which LVS merges into one.
The channel is 44.3 um wide, the comparator's 40.5 um plus a 3 um side column for vd, vref and the clamp's vdd and a 0.75 um margin.
Its lower row (clamp, reset switch and sink) stands on the vss rail, the six shared lines run above it on metal2 (nbias, vrst, vref, rst, ref, az from the bottom), and the comparator hangs from the vdd rail.
A two-by-two tile, the upper row mirrored onto the shared vdd rail, was drawn from the channel's GDS by a scratch script and was clean in DRC and matched four channels in LVS; a tile sharing the vss rail instead was clean and matched too.
That check is not in CI.

### A shared bias current line

A channel parks its own ibias pin on vss when it sleeps, so an ibias line shared by abutted channels would be pulled to vss by the first channel to decide, and every channel still awake would lose its bias.
Each channel now has its own sink, an NMOS (W 2 um, L 4 um) whose gate is the shared line nbias, fed by one reference diode, and parks only its own ibias.
The benches of the channel give nbias from a bench reference of 0.5 uA into a matching diode (`bias_reference`).

### Failures met while drawing

| Failure | Cause | Fix |
|---|---|---|
| port labelling stopped with "wrong # args" | inside namespace `draw`, `port make` found `draw::port` itself | `draw::port` calls `magic::port make` |
| two devices drawn into one cell | Magic names a generated device by a short hash of its parameters, and `nfet_01v8 w 2 l 0.35 topc 0 viagt 100` hashed like `w 1 l 0.35 topc 0 viagt 100 grc 0` | the comparator script stops on a name already made with other parameters |
| met1.2 at abutted rings that carry metal1 | the generator's ring metal1 stops 0.05 um short of the shared centre line | 0.2 um metal1 fill across each shared boundary |
| mcon spacing at abutted rings | two rings with metal1 on one rail side give contact rows that do not line up | one ring of each abutted group keeps its metal1, the others drop to the rail on their own |
| LVS: untied substrate in the preamplifier | no p-tap reached vss by metal | the mirror devices' rings carry metal1 below, joined to the source straps |
| LVS short of clear_nor_mid to vdd | ring metal1 of the long pull-ups crossed the stack node's drop | the inner ring sides carry no metal1 |
| g1 coupled to az twice as much as g2 (0.19 against 0.095 fF) | g1's line saw the switches' az contacts | a vss line between the switches and the gate lines, 0.089 and 0.093 fF |
| 0.94 fF from the preamplifier output to turn | the output column ran under the stored gate's capacitor | column moved 3.7 um, output from 2.90 to 2.04 fF |
| held coupled 0.09 fF more to g2 than to g1 | Magic counts sidewall coupling out to 8 um, and held's metal4 run was 7.8 um from C2's plate | run moved to 8.1 um |
| MIM spacing (capm.2b) | a MIM bottom plate needs 1.2 um to any other metal3 | the integration capacitor and the vd stack were placed apart, and the comparator sits 12.25 um up the channel |
| `findlabel` gave a pin of the wrong cell | after `load` it does nothing while the box still belongs to the previous cell | the box is reset first and the label text is checked |
| vd coupled 1.27 fF to vref | the vd line ran beside the vref line | the shared lines were reordered, 0.05 fF |
| met3.3d and met2.3 | the vss plate and the vdd roof over rst count as wide metal | wider spacing and wider slots |

### The rst edge on g2 while auto-zeroed

The first extracted comparator failed autozero_settling and autozero_ringing: at the fall of rst, half a cycle before az falls, g2 dipped 0.7 mV and came back, against 0.1 mV over the last microsecond (settle_az, ss_cold, nominal, 0.629 mV and one reversal).
rst coupled 0.186 fF onto p2, which moves g2 through C2, and 1.96 fF onto ref and 0.27 fF onto az.
With only the rst-to-p2 capacitors taken out of the extracted netlist the move was 0.12 mV, and with every capacitor on rst taken out 0.05 mV.
A vss strip under p2 alone did nothing, because Magic's fringe coupling reaches 8 um, so rst now runs low in the cell, between vss lines on metal2 and metal3 under a vss metal3 plate, with a vdd metal2 roof over the long pull-up it drives.
rst couples 0.0034 fF to p2, 0.016 fF to ref and 0.0028 fF to az, and the move is 0.055 mV with no reversal.
The longer clear_b route delays the latch's release by about 4 %.

### Systematic offset of the drawn comparator

The first drawn preamplifier tripped about 3.3 mV early at tt and 6.0 mV early at ff_hot (offset_az, nominal, extracted), where the schematic trips 0.08 mV early at tt and 1.84 mV early at ff_hot.
With every parasitic capacitor taken out of the extracted netlist it was 0.23 mV at tt, and with only the capacitors of az and az_b onto the bottom plates inp and p2 left in it was 3.0 mV.
At the fall of az those edges kick both plates while the gates are being sampled (az to inp 1.04 fF and to p2 0.48 fF, az_b to inp 0.98 fF), and the level bias under C1 and C2 added about 1 fF more from vaz, vbn and the replica.
The level bias, the az inverter and the store switch now sit in the bottom band under the stored gate's capacitor, whose bottom plate is turn, and az and vaz run through the gap between C1 and C2 between vss lines under a vss metal2 cover.
az couples 0.014 fF to each plate and az_b none, and the offset is -0.34 mV at tt, 4.27 mV at ss_cold and -1.86 mV at ff_hot, as on the schematic (-0.08, 4.19 and -1.84 mV).
Of the remaining 0.26 mV at tt, held's coupling to g1 and g2 gives 0.22 mV.
The output branch now sits under C1 and C2, and the preamplifier output runs about 19 um to its pin, so its capacitance went from 2.04 to 4.02 fF and the response at ss_cold from 273 to 291 ns (nominal).
These offsets move every channel alike and add no FPN, and the offset rows are on the sigma.

| Failure in the second pass | Cause | Fix |
|---|---|---|
| poly.9 and rpm.3 | the resistor sat too close to the bottom row's diffusion | resistor raised to leave 0.55 um |
| nwell.2a | the park pfet's well sat 1.0 um from the replica's well | replica raised 0.3 um |
| a vss cover did not shield the vaz lines (0.24 fF a line to the nearer plate) | Magic's fringe coupling reaches round a cover | vss metal1 lines beside the lines, near zero |
| held coupled 0.38 fF to g2 against 0.25 fF to g1, 0.44 mV of offset | a held metal4 run within 8 um of C2's top plate | the run keeps 8 um away |
| held coupled 0.46 fF to inn, 0.3 mV | the output branch under the plates | vdd metal2 over the load gates and shield lines beside the columns, 0.21 fF |

### Kick at the step, schematic against extracted

At the ref fall the tail follows g2 down and pulls g1 through the pair's gate capacitance, and C1 carries part of that into vd.
The mismatch_az bench prints the move of vd across the ref fall with the photocurrent's slope taken out, one mid-scale frame without mismatch at each corner.
The schematic figures were taken with qfs = 250 fC and the extracted ones with 273 fC, which changes the light but not the kick.

| Corner | Schematic | Blocks extracted (tomtick_az) | Channel extracted whole (channel_az) |
|---|---|---|---|
| tt | -27.9 mV | -29.4 mV | -29.2 mV |
| ss_cold | -25.1 mV | -26.4 mV | -26.3 mV |
| ff_hot | -31.3 mV | -32.4 mV | -32.3 mV |
| ff_hot_rc_high | -25.0 mV | -26.4 mV | not run |
| tt_1v62 | -27.9 mV | -28.9 mV | not run |

The drawn blocks add about 1.3 mV to the kick at every corner, and the channel's own wiring changes it by under 0.2 mV.
The kick is about 5 % of the 0.6 V step, and it is part of the sampled swing of every channel alike; its spread is 0.17 mV sigma at ss_cold (30 samples on the schematic), inside the whole-channel FPN row.
The extracted gates couple 0.026 fF (g1) and 0.031 fF (g2) to az, and nothing that the extraction reports to ref or rst.
The difference on an az edge of 1.8 V, over about 900 fF on each gate and k near 0.6, is about 0.02 mV on vd, well under the residual offset's sigma.

### Array sequence check on the extracted blocks

The first two CI runs on the drawn blocks voided the array bench, because its sequence check wanted every lit channel asleep 1.9 to 3.2 cycles after its last rise of cross.
On the extracted blocks the specified channel's cross chatters for 1.16 us after its first rise while the shared ground settles (chatter_spec_us), so its last rise came 1.87 cycles before it slept.
The control acts on the first rise, so the lag is now taken from it, and the chatter is still printed.
The first try at a fix read the fault as the first and last rise of one crossing measured 0.1 ps apart in the wrong order, which was not the cause; the 1 ns allowance for that order stays.
With the reset switch of W 0.42 um the specified mid-scale channel of the three-channel bench crosses near 136 us, and its 0.88 us of chatter then spans a clock edge, so the control acted on a later rise and slept 3.28 cycles after the first one (2.39 after the last), which voided the CI run.
The bench now uses the rule of the eight-channel bench, pd at least 1.9 cycles after the first rise and at most 3.2 after the last, and the droop it gives is unchanged in kind (4.54 LSB specified, 0.0005 LSB auto-zero, `signoff sim signoff/tomtick_az.toml array --corner tt --samples 0`).

## Model of the auto-zero mode

The auto-zero pixel shares the specified pixel's soft reset and node (`model/pixel.py`), and only its crossing law differs.
The node falls from VD0(I) as before; vd is sampled half a clock after the gate's fall, ref falls one clock after it, and the comparator trips once vd has fallen by the drop from its sampled level,

    drop = vstep k2 / k1 + offset + gate_kick

where vstep is vref less the channel's ground at the sample.
At the ref fall the kick moves vd by a charge that the photocurrent does not have to remove, the gates drift apart at a rate referred to vd, and the clamp holds vd up until the step.
The crossing is the step's time plus the fall from vd after the kick to the sampled level less the drop, plus the delay, and the code is counted with the mode's floor of 3.

| Block run | Deck | Gives |
|---|---|---|
| reset, sample and step in the dark, and at 2 nA, 20 nA and 2 uA | reset_az.spice | the soft reset's law and feedthrough, vd's sampled level, the kick into vd at the ref fall, the clamp level |
| charge ramp of 60 nA from after the step | reset_az.spice | CD against vd, with the comparator integrating |
| vd driven through 10 kOhm at the mid-scale slope and at twice it | comparator_az.spice | k1 and k2, the gate kick on g1 with vd stiff, the drop and the delay from the two trips |
| vd held at its sampled level for 250 us after the step | comparator_az.spice | the drift of g1 - g2 once the gates have settled, with gmin 1000 times below its default |
| node held at VD0 and 0.35 V after a sample and a step | leakage_az.spice | the node's current in the dark, the photodiode's apart |

Every one of these decks, and the whole-channel frame of `frame_az.spice`, puts the channel first and its bias reference second.
ngspice draws the kit's mismatch in the order of the instances, so a given seed gives the same channel in every deck.
This was checked by reading the auto-zero level and the stored gate of seeds 1 and 2 in the reset deck and in the frame (0.5945 against 0.5941 V and 0.50617 against 0.50617 V for seed 1), and the frames of seeds 1 to 3 repeat the crossings of mismatch_az's samples 1 to 3 less a fixed 1.58 cycles, the difference of their two photocurrents.
The model's whole-pixel FPN is therefore compared with the whole channel's over the very same 16 samples, by `fpn_agreement_az`.

Three things went wrong in the first cut of the block runs.
The first comparator deck approached the trip fast and then ramped at the mid-scale slope from 25 mV above it, as the offset row's bench does, and gave a delay of -938 ns at tt, because the stored gate and the gain stage were still settling from the fast approach when vd reached the trip.
vd now falls at the pixel's own slope from before the sample to past the trip, and at twice that slope in a second run, and the two trips part the drop from the delay (169 ns at tt).
The extracted comparator_az is flat, so its preamplifier's inner nets are `xpre_g1` and not `xpre.g1`, and the model's decks write `@preamp@g1`, which the deck writer fills in from the netlist it includes.
ngspice keeps a `let` vector in the plot where it was made, so a value made after one `tran` is gone after the next; the decks pass such values on as `set` variables.

### The model against the transistors

Every figure here is from the CI run at 88b36e1 unless another run is named; the blocks are extracted in every run. These runs were made with the reset switch of W 2 um and L 2 um; the README's tables give the figures of the CI run at e7668a4, made after it was lengthened, and the tables here were not remade from it.

| Figure | Model | Transistors | Run |
|---|---|---|---|
| Mid-scale crossing at tt, the model's own photocurrent (2.159 nA) | 126.50 cycles, code 128 | 126.73 cycles, code 128 | agreement_az |
| Full-scale charge at tt | 276.4 fC | 273 fC, from a frames_az run at tt | agreement_az |
| Whole-pixel FPN at half scale, ss_cold, the same 16 samples, at the model's mid-scale photocurrent of 2.440 nA | 0.0308 % | 0.0280 % (0.0325 % over 30 samples in fpn_channel) | fpn_agreement_az |
| Static ground sensitivity at ss_cold, 30 mV held | -0.225 LSB/mV, from the step's law alone | -0.234 LSB/mV, one channel on its own ground | model_az, terms |

The two FPN figures differ by 10.2 % against the row's 30 %, and the 16 samples' crossings correlate by 0.61, with the largest difference of one sample's deviation 0.11 cycles.
In the CI run at 6638d27, with the first drift window below, the same figures were 0.0308 % against 0.0291 % (5.7 %); the channel's frames run at the nominal model's mid-scale photocurrent, which moves with the drift, and no other input of that bench changed between the two runs.
The model's terms at ss_cold (model_az, sigma of 60 samples, read from the samples' logs) are 0.0248 % from the comparator (residual offset, delay and drift), 0.0133 % from k2 / k1, 0.0306 % from the kicks, 0.0360 % from CD, 0.0002 % from the reset and 0.000001 % from the dark current, and 0.0352 % together.
The comparator's term misses the mode's stretch of 0.02 %, and so does the whole channel's.
CD's term is the largest, and it is partly cancelled by the kick's, because a larger node takes the same kick charge as a smaller move.

The first drift window read g1 - g2 from 5 us to 55 us after the step and gave 0.15 mV a frame at ss_cold (mean of the 60 samples of the CI run at 6638d27), 20 times the gate_drift row's 0.0066 mV at ff_hot.
On the nominal channel at ss_cold that window gave -0.31 V/s and the window from 55 us to 250 us +0.012 V/s, so most of it was the gates settling after the step, which the trip runs already hold.
The drift is now read from 55 us to 250 us after the step.
With it the 60 samples' drift at ss_cold is -0.0073 mV a frame on average, with a sigma of 0.030 mV (model_az, CI run at 88b36e1), and the comparator's term went from 0.0247 % with the first window (CI run at 6638d27) to 0.0248 %.

### Ground terms

`terms` (tomtick_az, every corner, model/ground.py) runs one channel of each mode with its own ground driven by a source, held at 30 mV from the start and stepped to 0 after the sample, with the decks at reltol 1e-4 so that a crossing is resolved to about a nanosecond.
Both terms were linear to 64 mV and did not depend on when the step came (steps 8 us and 40 us after the gate's fall at tt, run while working).

| Corner | Specified, static | Specified, dynamic | Auto-zero, static | Auto-zero, dynamic | 30 mV step, auto-zero (row, at most 0.5 LSB) |
|---|---|---|---|---|---|
| tt | +0.0175 | +0.1105 | -0.2097 | -0.0014 | 0.041 LSB |
| ss_cold | +0.0183 | +0.1243 | -0.2345 | +0.0002 | 0.007 LSB |
| ff_hot | +0.0179 | +0.0970 | -0.1851 | -0.0018 | 0.053 LSB |
| ff_hot_rc_high | +0.0205 | +0.1217 | -0.2322 | -0.0014 | 0.042 LSB |
| tt_1v62 | +0.0173 | +0.1105 | -0.2097 | -0.0007 | 0.020 LSB |

Sensitivities are in LSB a mV of the channel's ground above the bench's, at the mode's mid-scale photocurrent (CI run at 88b36e1; the run at 6638d27 gave the same figures).
A ground held 30 mV high moves the auto-zero mid-scale code by -5.6 to -7.0 LSB (4.3 to 5.4 % of it) and the specified one by +0.5 to +0.6 LSB; a 30 mV step during integration moves the specified one by 2.9 to 3.7 LSB and the auto-zero one by at most 0.05 LSB.
Each auto-zero channel draws 5.3 to 8.0 uA from the start of the frame until az falls, because the auto-zero level's replica is on, against 2.9 to 3.1 uA while it integrates, and 1.8 to 2.6 nA asleep; the specified channel draws 2.4 to 2.6 uA awake and 0.6 to 3.7 nA asleep.

### Full arrays

`make arrays` puts the 22 x 22 matrix on a metal5 grid, one line along every row and column fed from all four edges, and a row of 1024 channels on a metal5 bus fed from both ends, at the channel's drawn pitch, and steps a frame one clock period at a time with each channel's current from the terms above.
Until the sample each channel also returns its photocurrent through the ground, since the reset switch feeds it from the drain line; after that it circulates through CD.
Metal5 has the kit's lowest sheet resistance (28.5 mOhm/sq typical) and the channel leaves it free.
The figures below are from `make arrays` on the ground terms of the CI run at 88b36e1 (the same as those of the run at 6638d27).

| Array | Mode | Static shading, flat field | Dynamic droop, bright bar | Width for 1 % and 0.5 LSB |
|---|---|---|---|---|
| 22 x 22, 1.6 um lines | specified | at most 0.002 % | at most 0.006 LSB | 0.02 um, the minimum width binds |
| 22 x 22, 1.6 um lines | auto-zero | 0.032 to 0.073 % | 0.000 LSB | 0.12 um, the minimum width binds |
| 1024 row | specified | 0.02 to 0.03 % at 338 um | 0.05 to 0.08 LSB at 338 um | 30 to 55 um, set by the droop |
| 1024 row | auto-zero | 0.44 to 1.00 % at 338 um | 0.001 LSB | 149 to 338 um, set by the shading, widest at ff_hot_rc_high |

A grid fed from its edges is easy for both modes.
A row fed from its ends is not: the auto-zero mode's static shading needs up to 338 um of metal5, four times what a row of channels leaves (80.55 um), so a row of 1024 needs its ground fed at more points, and the shading falls with the square of the fed length (feeds every 256 channels would need a sixteenth of the width).
The specified mode's bus is set by its droop and fits.

The first cut of the array model took the eight-channel bench's return from an analytic copy of the kit resistor's law, which read 3962 Ohm at ss_cold against 3628 Ohm from an op run of the resistor in the kit's corner, and it scaled each channel's terms by its code over the block run's code_mid, while the block run's photocurrent is that of ideal code 128.
The return is now an op run at each corner (`benches/model/column_return.spice`), and the terms scale with the ideal code over 128.
It also left out the photocurrent that the reset switch returns through the ground until the sample, which is the static term that the column array record traces at ss_cold.

### Temporal noise

`terms` also estimates each mode's temporal noise at half scale, in mV rms on vd (CI run at 88b36e1, extracted; the run at 6638d27 gave the same figures).

| Corner | Specified: reset kTC, comparator, total | Auto-zero: gates' kTC, stored gate, comparator, total |
|---|---|---|
| tt | 0.083, 0.246, 0.260 mV (0.033 LSB) | 0.179, 0.528, 0.539, 0.775 mV (0.165 LSB) |
| ss_cold | 0.074, 0.208, 0.221 mV (0.036 LSB) | 0.155, 0.229, 0.450, 0.528 mV (0.112 LSB) |
| ff_hot | 0.091, 0.288, 0.302 mV (0.031 LSB) | 0.210, 0.650, 0.637, 0.934 mV (0.200 LSB) |

The specified reset term is the soft reset's kT / 2CD, and both comparator terms are `.noise` from 1 Hz to 10 MHz referred to the input.
The auto-zero mode samples the reset's kTC away, and its sampled terms come from `.noise` at the moment az falls, integrated to 100 GHz, which gives 0.85 to 0.87 of kT/C on g1 - g2 and 1.05 on p2.
The gates' kTC (0.15 to 0.21 mV) is what the plan budgeted (about 0.25 mV); the stored gate, which sits inside the auto-zero loop at about 16 times its own kT/C, and the comparator's wider band add the rest, so the mode's temporal noise is 2 to 3 times the specified mode's, at 0.11 to 0.20 LSB.
Photon shot noise is not in these figures.
