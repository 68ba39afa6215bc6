# Tomtick single-slope conversion channel

Tomtick converts the charge of one CMOS image sensor pixel into an 8-bit code, in the SKY130 process at 1.8 V.
A low-threshold NMOS resets the integration node `vd`, the photocurrent discharges it, and a PMOS-input comparator stops an 8-bit counter when `vd` falls to the 0.3 V reference.
The code is the number of 1 MHz clock cycles that this takes, so a bright pixel gives a small code and a dark one saturates at 255.
The latch holds each decision and the control powers the comparator down in the cycle after it, so the analog power falls with illumination.

The comparator, the reset switch and the integration capacitor (a 10 x 10 um MIM) are drawn in Magic, and every transistor figure of the CI run is from their extracted layouts.
The kit buffers and the photodiode bench model stay schematics.
The curves below were made by `make datasheet` from the CI run at commit c2e1c4d, whose sign-off of this channel gave the same figures as the run at e7668a4.

## Operation

A one-cycle `start` pulse begins a frame.
The reset drain `vrst` is first pulled low for a 2-cycle flush, so every frame starts its reset from 0 V and keeps no memory of the last one.
The node is then soft-reset for 6 cycles and integrates for at most 255.

| Phase | Cycles | reset_gate | reset_drain | pd | Counter |
|---|---|---|---|---|---|
| idle | until start | 0 | 1 | 1 | holds |
| flush | 2 | 1 | 0 | 0 | cleared |
| reset | 6 | 1 | 1 | 0 | cleared |
| integrate | 1 to 255 | 0 | 1 | 0 | counts each clock |
| hold | until start | 0 | 1 | 1 | holds, done = 1 |

Taking E0 as the clock edge on which `reset_gate` falls, a crossing between edges E0 + k and E0 + k + 1 gives code k + 2, because the comparator output passes a two-flop synchroniser.
A frame with no crossing raises `done` exactly 255 edges after E0 with code 255, so a dark frame takes 255 cycles.
The next `start` may come on the edge after `done` rises.

The code of a photocurrent I follows the pixel equation

    t = integral of CD(v) / (I + Idark(v)) dv, from Vth to VD0(I),  plus the comparator's delay
    code = min(floor(fclk t) + 2, 255)

where Vth is the comparator's threshold (0.3 V plus its offset) and VD0(I) the level that the soft reset leaves.
A soft reset ends in weak inversion, so VD0 falls with the photocurrent, VD0(I) = VD0(0) - s ln(1 + I / Ik), and steps down by the gate's feedthrough when the switch opens.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | analog supply, 1.62 to 1.98 V |
| vss | supply | ground |
| vrst | input | reset drain line, from the control's `reset_drain` through a buffer |
| rst | input | reset switch gate and latch clear, from `reset_gate` |
| pd | input | comparator power-down, high to sleep |
| vref | input | 0.3 V reference |
| ibias | input | 0.5 uA bias, drawn out of the pin by an external sink |
| vd | analog | integration node, to the photodiode's cathode |
| cross | output | comparator decision, high once `vd` is below the threshold |

The control, `rtl/tomtick_ctrl.sv`, has these ports.

| Port | Direction | Description |
|---|---|---|
| clk | input | 1 MHz conversion clock |
| rst_n | input | asynchronous reset, active low |
| start | input | one-cycle pulse that begins a frame |
| crossing | input | the comparator's `cross`, asynchronous |
| az_mode | input | static mode select, high for the auto-zero mode and changed only between frames |
| reset_gate, reset_drain, pd | output | the channel's `rst`, `vrst` and `pd` |
| az, ref_phase | output | the auto-zero channel's `az` and `ref`, low throughout with `az_mode` low |
| code[7:0] | output | held code, valid while `done` is high |
| done | output | high from the end of a conversion until the next start |

In an XSPICE d_cosim instance of the control's wrapper, `tomtick_cosim` in `rtl/tomtick_cosim.sv`, the nodes are listed most significant bit first, `[az_mode rst_n start crossing clk]` in and `[ref_phase az done pd reset_drain reset_gate code7 ... code0]` out.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Clock | 1 MHz |
| Reference vref | 0.3 V, through 10 kOhm in the benches |
| Bias | 0.5 uA sink on ibias, a kit NMOS mirror in the benches |
| Corners of the figures | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, MIM and resistors high), ff_hot (ff, 1.98 V, 85 C, low), ss_hot_1v98 (ss, 1.98 V, 85 C, high) |

The channel has no feedback amplifier.
The preamplifier, gain stage and latch run open loop, and the latch's positive feedback is its regeneration, not an amplifier loop.
The bias is a diode-connected PMOS fed from the external sink, with no self-biased reference, so nothing needs a start-up circuit.
For these reasons no stability or start-up row applies.
The wake-up from power-down is exercised at the start of every frame of the frames bench.

## Performance

Every figure in this table comes from `signoff run signoff/tomtick.toml` in the CI run on a clean clone at commit e7668a4, with its benches named in the last column.
Where a row is set at one corner only, the typical column gives that corner's figure.

| Row | Limit | Typical (tt) | Worst | Worst at | Source | Bench |
|---|---|---|---|---|---|---|
| offset_sigma | at most 4 mV | 2.28 mV | 2.32 mV | ff_hot | extracted, 30 samples each corner | offset |
| response_time | at most 400 ns | | 279.2 ns | ss_cold, worst of 30 samples | extracted | response |
| integration_swing | at least 0.45 V | | 0.712 V | ss_cold | extracted | swing |
| codes_monotonic | at least 1 code | 26 codes | 15 codes | ss_hot_1v98 | extracted | frames |
| conversion_cycles | at most 256 | 255 | 255 | every corner | extracted | frames |
| code_mid | 64 to 192 | 123 | 104 and 160 | ss_cold and ss_hot_1v98 | extracted | frames |
| code_mid_typical | 112 to 144 | 123 | | tt | extracted | frames |
| analog_power | at most 10 uW | 4.50 uW | | tt | extracted | power |
| powerdown_current | at most 100 nA | | 0.115 nA | ff_hot | extracted | powerdown |
| fpn_comparator | at most 0.5 % | | 0.147 % | ss_cold, sigma of 60 samples | model on extracted block runs | model |
| model_agreement | at most 2 codes | 1 code | | tt | model and extracted | agreement |
| logic_bench | 0 failures | 0 | | Icarus | logic | logic |
| logic_reset | 0 unknown bits | 0 | | Icarus | logic | logic |
| flow_violations | 0 | 0 | | sky130hd | OpenROAD flow | flow |
| flow_setup_slack | at least 0 ns | | 4.39 ns | slow Liberty corner | OpenROAD flow and OpenSTA | flow |
| flow_hold_slack | at least 0 ns | | 0.20 ns | slow Liberty corner | OpenROAD flow and OpenSTA | flow |
| offset_sigma_stretch | at most 2.5 mV (stretch) | 2.28 mV | 2.32 mV | ff_hot | extracted | offset |
| fpn_comparator_stretch | at most 0.3 % (stretch) | | 0.147 % | ss_cold | model | model |

The five codes of the frames bench, for dark and the photocurrents of nominal codes 192, 128, 32 and 4, are these.

| Corner | Dark | 192 | 128 | 32 | 4 |
|---|---|---|---|---|---|
| tt | 255 | 185 | 123 | 31 | 5 |
| ss_cold | 255 | 156 | 104 | 26 | 4 |
| ff_hot | 255 | 209 | 139 | 35 | 5 |
| ss_hot_1v98 | 255 | 240 | 160 | 40 | 6 |

At every crossing of 1.62 and 1.98 V with -20 and 85 C for tt, ss and ff transistors, the passives following the transistors, the photocurrent of nominal code 192 converts within 241 cycles (ss, 1.98 V, 85 C), and within 250 at ff, 1.98 V, 85 C with the MIM high (`make crossings`, extracted).

## Fixed pattern noise

The model takes every parameter of the pixel equation from block runs on the extracted comparator and reset switch at the same corner and sample, and gives each FPN term as the code change at half scale that one sample's own parameter causes, in % of 2^8.
Half scale at ss_cold is 1.77 nA, the photocurrent whose nominal code there is 128.
These are the sigmas over the 60 samples of the model bench at ss_cold in the CI run.

| Term | Sigma of the code change | Sigma of the parameter |
|---|---|---|
| comparator (offset and delay), the fpn_comparator row | 0.147 % | 2.02 mV threshold, 11.8 ns delay |
| reset threshold (VD0) | 0.164 % | 2.35 mV |
| CD (MIM and junctions) | 0.032 % | 0.21 fF of 320.0 fF |
| dark current | below 0.0001 % | 20 % of 0.24 fA, a design assumption for the photodiode |
| all terms together | 0.235 % | |

`make frames` renders 22 x 22 dark and half-scale frames at ss_cold from the model, with each pixel's terms drawn from normal distributions with the sigmas above (`doc/frame_dark.png`, `doc/frame_half.png`).
From the CI run's samples the half-scale frame has 0.135 % FPN from the comparator alone and 0.216 % from all terms, before quantisation (0.148 % and 0.244 % on the held codes).
The dark frame reads 255 in every pixel, since a dark pixel saturates at ss_cold.

## Full-scale charge and noise

The model predicts the typical full-scale charge from its block runs alone, as the charge qfs for which a photocurrent qfs fclk / 128 gives code 128.
In the agreement bench at tt it is 268.4 fC (a photocurrent of 2.097 nA), against the 280 fC that the frames bench uses for its lights at every corner.
The two differ by 4.1 %.
At that photocurrent the model predicts code 128 and one frame of the whole channel on transistors, with the logic acting, gives 129.

The comparator's noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
A `.noise` analysis at the threshold, integrated from 1 Hz to 10 MHz and referred to the input, gives 206 uV rms at ss_cold (mean of the 60 samples, 187 to 225 uV), most of it flicker noise of the input pair.
At half scale this is an estimated 0.039 LSB rms of code noise.

## Curves

Each plot names the run that made it in its footnote.
`make datasheet` remakes them from the last `signoff run signoff/tomtick.toml`, with model runs of `signoff sim` for the curves that the CI run has no corner for.

| Plot | Contents |
|---|---|
| `doc/code_vs_photocurrent.png` | code against photocurrent at tt, ss_cold and ff_hot, the frames bench's codes with the model's curves |
| `doc/code_vs_supply.png` | mid-scale code against supply at 27 C, model, with the tt frames point |
| `doc/offset_histogram.png` | offset of the 30 samples at each corner, extracted |
| `doc/response_ss_cold.png` | response on the 2 mV/us ramp at ss_cold, nominal, extracted |
| `doc/frame_dark.png`, `doc/frame_half.png` | 22 x 22 model frames at ss_cold |
| `doc/comparator_layout.png`, `doc/reset_switch_layout.png` | the specified mode's drawn comparator and reset switch |
| `doc/comparator_az_layout.png`, `doc/channel_az_layout.png` | the auto-zero comparator and the arrayable auto-zero channel cell |

The full scale follows the supply through VD0, so at a fixed photocurrent the code rises with vdd (101 codes at 1.62 V to 145 at 1.98 V at the typical mid-scale current, model at tt).

## Layout and logic

The comparator takes 992.7 um2, the reset switch 27.4 um2 and the integration capacitor 123.3 um2, each clean in DRC and matched in LVS.
In the auto-zero mode the comparator takes 2830.9 um2 and the channel cell 3639.2 um2 (44.3 by 82.15 um), which tiles a column array at a pitch of 44.3 um with vdd and vss rails on its top and bottom edges and the shared lines nbias, vrst, vref, rst, ref and az straight across it.
LEF abstracts of both comparators and of the channel cell are written by `make lef`.
The input pair is ABBA between tail-tied dummies in its own n-well, and the mirror is drawn diode, load, load, diode.
The control goes through the stock OpenROAD flow on sky130_fd_sc_hd at 1436 um2 of cells and 36 % utilisation, with no routing, antenna or DRC violation, and is timed at the slow and fast Liberty corners with a 5 % derate.
Its worst setup slack is on the 5 ns bound of the asynchronous `crossing` input, and its worst hold slack is a removal check on `rst_n`.
The flow's own `make lvs` fails as installed and is not run.

## Open items

- The noise figures are estimates from `.noise`, as above.
- The offset bench sweeps 20 mV either side of the reference, so a comparator further off reads as not measured rather than as a figure.
