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
Over 30 samples at ss_cold the worst sample is 265 ns.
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
