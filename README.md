# Tomtick

Tomtick is one single-slope conversion channel for a SKY130 CMOS image sensor.
A low-threshold NMOS resets the integration node `vd`, the photocurrent discharges it, and a PMOS-input comparator with a latch stops an 8-bit counter when `vd` reaches the 0.3 V reference.
The code is the number of 1 MHz clock cycles this takes, so a bright pixel gives a small code and a dark one saturates at 255.
Each channel decides and then sleeps: the latch holds the decision, and the control powers the comparator down in the cycle after it fires.

```
 reset_drain ── vrst ─┐
 reset_gate ─── rst ─[reset_switch]
                      │
 vd ──────────────────┼──────────┬──── inp ┌───────────────── comparator ─────────────────┐
                      │          │         │ bias_mirror  preamp  gain_stage  latch       ├── cross ──┐
            [integration_cap] [photodiode, │ (ibias)      (PMOS   (common     (pd, rst)   │           │
                      │        bench model]│              pair)   source)                 │           │
 vss ─────────────────┴──────────┘  vref ──┤ inn                                          │           │
                                           └──────────────────────────────────────────────┘           │
 clk, start ──── [tomtick_ctrl, SystemVerilog] ◄── crossing ──────────────────────────────────────────┘
                   reset_gate  reset_drain  pd  code[7:0]  done
```

## Auto-zero mode

The same channel has a second mode for column arrays, with its own cells and configuration beside the specified one, which stays as it is.
Both gates of the comparator's PMOS pair are AC-coupled: C1 couples `vd` to g1 and C2 couples a plate p2 to g2.
While the node is reset, the auto-zero switches hold both gates at a common level, so the reset level of `vd`, the reset switch's feedthrough and the pair's offset are stored; the offset is stored after the pair, as the output current of the preamp.
Half a cycle after the reset gate falls the switches open, and one cycle after it `ref` falls and p2 steps from `vref` (0.6 V) to the channel's own ground, so the comparator trips when `vd` has fallen by the step.
The full scale is thus set by the step and not by the supply, and a move of the shared ground reaches both gates alike.
An anti-eclipse clamp holds `vd` up until the step, so a very bright pixel still reads a small code, and the latch is held clear until after the step.
The control selects the mode with its static input `az_mode`; with it low, `az` and `ref` stay low and every output is as in the specified mode.

```
 reset_drain ── vrst ─┬───────────────┐
 reset_gate ─── rst ─[reset_switch]  [az_clamp] ◄── ref
                      │               │
 vd ──────────────────┴─────┬─────────┴──┬──────────── C1 ─┤├─ g1 ─┐
                            │            │                         ├─ preamp_az ─ gain_stage ─ latch ── cross ────┐
                  [integration_cap] [photodiode]  p2 ─ C2 ─┤├─ g2 ─┘  (az switches,         (clear while          │
                            │            │        │                    stored output current) rst or ref)         │
 vss ───────────────────────┴────────────┘  vref ─[reference_step] ◄── ref                                        │
                                                                                                                  │
 clk, start, az_mode ── [tomtick_ctrl, SystemVerilog] ◄── crossing (ignored before the step in this mode) ────────┘
                          reset_gate  reset_drain  pd  az  ref  code[7:0]  done
```

`comparator_az` holds C1, C2, `reference_step`, `preamp_az`, `bias_mirror` (with ibias and pd), `gain_stage` and `latch`.

The mode's cells are `preamp_az`, `reference_step`, `comparator_az`, `az_clamp` and `channel_az` in `cells/`; it reuses `reset_switch`, `integration_cap`, `bias_mirror`, `gain_stage` and `latch` unchanged.
Each channel has its own bias sink, an NMOS on the shared gate line `nbias`, because a shared current line would be parked on vss by the first channel to sleep.

Every block of both modes is drawn.
The channel cell `channel_az` places the reset switch, the integration capacitor, the clamp, the sink and `comparator_az`, with vdd and vss rails along its top and bottom edges and the shared lines (nbias, vrst, vref, rst, ref, az) running straight across it on metal2, so that channels abut side by side at a pitch of 44.3 um and rows abut on their rails, the row above mirrored.
`pd`, `cross` and `vd` are the channel's own pins, on metal4 inside the cell.

## Results

Every figure in the table below comes from `signoff run signoff/tomtick.toml` in the CI run of `.ci/run` on a clean clone at commit e7668a4, which ran the six configurations in `signoff/` whole.
The comparator, the reset switch and the integration capacitor are drawn, and every transistor row simulates them from their layouts as extracted by Magic with capacitance (netlist "extracted" below).
The kit's buffers and the bench models stay schematics in every run, which is why signoff's own summary lines say "on the schematic".
The model rows take their parameters from block runs on the same extracted netlists.

| Row | Limit | Figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| offset_sigma | at most 4 mV | 2.32 mV (2.20 to 2.32 over the corners) | worst at ff_hot, 30 samples each | extracted | offset |
| response_time | at most 400 ns | 279.2 ns, worst of 30 samples | ss_cold | extracted | response |
| integration_swing | at least 0.45 V | 0.712 V | ss_cold | extracted | swing |
| codes_monotonic | at least 1 code | smallest code step 15 codes | worst at ss_hot_1v98 | extracted | frames |
| conversion_cycles | at most 256 | 255 | every corner | extracted | frames |
| code_mid | 64 to 192 | 104 to 160 | ss_cold, ss_hot_1v98 | extracted | frames |
| code_mid_typical | 112 to 144 | 123 | tt | extracted | frames |
| analog_power | at most 10 uW | 4.50 uW | tt | extracted | power |
| powerdown_current | at most 100 nA | 0.115 nA | ff_hot | extracted | powerdown |
| fpn_comparator | at most 0.5 % | 0.147 %, sigma of 60 samples | ss_cold | model on extracted block runs | model |
| model_agreement | at most 2 codes | 1 code (model 128, transistors 129) | tt | model and extracted | agreement |
| logic_bench | 0 failures | 0 of 47 held codes and 4575 vectors, both modes | Icarus | logic | logic |
| logic_reset | 0 unknown bits | 0 | Icarus | logic | logic |
| flow_violations | 0 | 0 | sky130hd | OpenROAD flow | flow |
| flow_setup_slack | at least 0 ns | 4.39 ns | slow Liberty corner, 5 % derate | OpenSTA on the routed netlist | flow |
| flow_hold_slack | at least 0 ns | 0.20 ns | slow Liberty corner, 5 % derate | OpenSTA on the routed netlist | flow |
| offset_sigma_stretch | at most 2.5 mV (stretch) | 2.32 mV | worst at ff_hot | extracted | offset |
| fpn_comparator_stretch | at most 0.3 % (stretch) | 0.147 % | ss_cold | model | model |

The drawn blocks are clean in DRC (the PDK's KLayout deck and Magic's full rules) and match their schematics in netgen's LVS.
The comparator takes 992.7 um2, the reset switch 27.4 um2 and the integration capacitor 123.3 um2.
The five codes of the frames bench are 255, 185, 123, 31 and 5 at tt, 255, 156, 104, 26 and 4 at ss_cold, 255, 209, 139, 35 and 5 at ff_hot, and 255, 240, 160, 40 and 6 at ss_hot_1v98, for dark and the photocurrents of nominal codes 192, 128, 32 and 4, which come from one full-scale charge of 280 fC at every corner.
The agreement bench also runs whole-channel frames at the model's photocurrents of codes 240, 192, 64 and 16 at tt, where the transistors give 241, 193, 64 and 16, so its worst error over the five photocurrents is 1 code (printed as worst_code_error).
The model predicts a typical full-scale charge of 268.4 fC at tt from its block runs alone (agreement, same run), against the 280 fC that the frames bench uses.
Its other FPN terms at ss_cold, read from the per-sample logs of the same run's model bench, are 0.164 % from the reset threshold and 0.032 % from CD, and 0.235 % for all terms together.
The comparator's noise, from `.noise` over 1 Hz to 10 MHz, is an estimated 206 uV rms at the input at ss_cold (mean of the 60 samples), or 0.039 LSB at half scale; both modes' temporal noise at every corner is in the table of the two modes below.

### Auto-zero mode

Every figure in this table comes from `signoff run signoff/tomtick_az.toml` in the same CI run at commit e7668a4.
Every block of the mode is drawn, and each row simulates the auto-zero comparator, the clamp, the reset switch and the integration capacitor from their own extracted layouts (netlist "extracted"); the wiring between the blocks is in the channel_az configuration's row below.

| Row | Limit | Figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| offset_sigma | at most 4 mV | 0.680 mV (0.231 to 0.680 over the corners) | worst at tt, 30 samples at tt, ss_cold, ff_hot | extracted | offset_az |
| offset_sigma_stretch | at most 0.5 mV (stretch) | 0.680 mV, missed | worst at tt | extracted | offset_az |
| latch_held_before_step | at most 0.1 V | 2.9 uV, worst of 30 samples | tt | extracted | offset_az |
| latch_quiet_after_step | at most 0.1 V | 13.3 uV, worst of 90 samples | ss_cold | extracted | offset_az |
| response_time | at most 400 ns | 319.3 ns, worst of 30 samples | ss_cold | extracted | response_az |
| autozero_settling | at most 0.1 mV | 0.037 mV | ss_cold | extracted | settle_az |
| autozero_ringing | 0 reversals | 0 | ss_cold | extracted | settle_az |
| tail_headroom | at least 0 V | 0.114 V | tt_1v62 (0.135 V at ss_cold) | extracted | settle_az |
| pair_current_autozero | at most 10 % | 1.51 % | tt_1v62 | extracted | settle_az |
| gate_drift | at most 0.2 mV | 0.0066 mV over 255 us | ff_hot | extracted | settle_az |
| gate_level_at_trip | at least 0 V | 0.460 V | ff_hot_rc_high | extracted | offset_az |
| pair_vsd_at_trip | at least 0.1 V | 0.778 V | ff_hot_rc_high | extracted | offset_az |
| integration_swing | at least 0.45 V | 0.605 V | ss_cold | extracted | frames_az |
| codes_monotonic | at least 1 code | smallest code step 24 codes | ff_hot | extracted | frames_az |
| conversion_cycles | at most 256 | 255 | every corner | extracted | frames_az |
| code_mid | 64 to 192 | 114 to 146 | ff_hot, ss_cold | extracted | frames_az |
| code_dark | 255 | 255 | every corner | extracted | frames_az |
| code_bright | at most 4 | 3 | every corner | extracted | frames_az |
| fpn_channel | at most 0.5 % | 0.0315 %, sigma of 30 samples | ss_cold | extracted | mismatch_az |
| fpn_channel_stretch | at most 0.02 % (stretch) | 0.0315 %, missed | ss_cold | extracted | mismatch_az |
| full_scale_supply | at most 3 % | 1.09 % (code 130 at 1.62 V, 129 at 1.98 V) | tt | extracted | supply_az |
| analog_power | at most 10 uW | 4.72 uW | tt | extracted | power_az |
| powerdown_current | at most 100 nA | 1.93 nA | ff_hot | extracted | powerdown_az |
| droop | at most 0.5 LSB | 0.0005 LSB (specified mode 4.54 LSB) | tt | extracted | array |
| array_ground_swing | at least 30 mV | 64.7 mV (auto-zero mode 81.9 mV) | tt | extracted | array |
| fpn_comparator | at most 0.5 % | 0.0258 %, sigma of 60 samples | ss_cold | model on extracted block runs | model_az |
| fpn_comparator_stretch | at most 0.02 % (stretch) | 0.0258 %, missed | ss_cold | model | model_az |
| model_agreement | at most 2 codes | 0 codes (model and transistors 128; crossings 126.50 and 126.73 cycles) | tt | model and extracted | agreement_az |
| fpn_model_agreement | at most 30 % | 7.7 % (model 0.0313 %, whole channel 0.0290 %, the same 16 samples) | ss_cold | model and extracted | fpn_agreement_az |
| ground_step | at most 0.5 LSB | 0.046 LSB (0.014 to 0.046 over the corners) | worst at ff_hot | extracted block runs | terms |

The drawn blocks' own configurations in the same CI run ended `SIGNOFF PASS`.
comparator_az (offset_az on the block alone) gives the offset figures above, and channel_az simulates the whole channel extracted as one cell, wiring between its blocks included, in one mid-scale frame of mismatch_az without mismatch: crossing_mid is 131.0 clock periods at tt, 147.7 at ss_cold and 115.0 at ff_hot, against 64 to 192.
The comparator_az cell takes 2830.9 um2 (40.5 by 69.9 um), and the channel cell 3639.2 um2 at a pitch of 44.3 um (82.15 um high).
In the extracted comparator g1 carries 48.9 fF and g2 47.8 fF of wiring beside their capacitors, and the preamplifier output 4.7 fF.
The seven codes of frames_az, for dark, the photocurrents of nominal codes 192, 128, 32 and 4 and two brighter ones of 20 and 100 times code 4, are 255, 193, 130, 34, 6, 3 and 3 at tt, 255, 218, 146, 38, 7, 3 and 3 at ss_cold, 255, 169, 114, 30, 6, 3 and 3 at ff_hot, 255, 211, 142, 37, 7, 3 and 3 at ff_hot_rc_high, and 255, 194, 130, 34, 6, 3 and 3 at tt_1v62.
The mode's full-scale charge, from a frames_az run at tt on the extracted blocks, is 273 fC, against 250 fC on the schematic, and the mode's benches use it.
The mode meets codes_monotonic at ff_hot_rc_high, as the specified mode now does at that crossing.
The smallest code is 3, because the control ignores crossings until the step.
The eight-channel array was rerun at its four corners on the drawn blocks with the model's column beside it, and is recorded in `doc/array.md` with the path of its droop.
The mode's model, its ground terms, its full arrays and both modes' temporal noise are described in the design notes ("Model of the auto-zero mode").

The two modes side by side, each from the run named (terms and model_az in the CI run at e7668a4; the arrays from `make arrays` on the terms of the CI run at c2e1c4d, which printed the same terms as the run at e7668a4; array8 as in the column array record, made before the reset switch was lengthened and not rerun):

| Figure | Specified mode | Auto-zero mode |
|---|---|---|
| Offset sigma, worst corner | 2.32 mV (offset, extracted, ff_hot) | 0.680 mV (offset_az, extracted, tt) |
| FPN at half scale | 0.147 %, comparator alone (model, ss_cold, 60 samples) | 0.0315 %, whole channel (mismatch_az, extracted, ss_cold, 30 samples) |
| Mid-scale code, 1.62 V to 1.98 V, tt, and its change against the mean | 101 to 145, 36 % of the code at 1.8 V (model at tt, `make datasheet` on the CI run at c2e1c4d) | 130 to 129, 1.09 % of the mean crossing time (supply_az, extracted) |
| Droop, three channels a mode, tt | 4.54 LSB (array, extracted) | 0.0005 LSB (array, extracted) |
| Analog power, tt | 4.50 uW (power, extracted) | 4.72 uW (power_az, extracted) |
| Power-down current, ff_hot | 0.115 nA (powerdown, extracted) | 1.93 nA (powerdown_az, extracted) |
| Model's FPN terms at half scale, ss_cold, 60 samples | comparator 0.147 %, reset 0.164 %, CD 0.032 %, all 0.235 % (model) | comparator 0.0258 %, k2 / k1 0.0133 %, kicks 0.0307 %, CD 0.0362 %, reset 0.0003 %, all 0.0359 % (model_az) |
| Ground held 30 mV high, mid-scale code move | +0.48 to +0.55 LSB (terms, five corners) | -5.5 to -7.0 LSB, 4.3 to 5.4 % (terms, five corners) |
| Ground stepped 30 mV during integration | 2.9 to 3.7 LSB (terms) | 0.014 to 0.046 LSB (terms) |
| Temporal noise at half scale, tt | 0.260 mV rms, 0.036 LSB (reset kTC 0.084, comparator 0.246 mV; terms) | 0.775 mV rms, 0.165 LSB (gates' kTC 0.179, stored gate 0.528, comparator 0.539 mV; terms) |
| 22 x 22 matrix on 1.6 um metal5 lines fed from the edges | shading at most 0.002 %, droop at most 0.006 LSB | shading 0.032 to 0.073 %, droop 0.000 LSB |
| Row of 1024 on a metal5 bus fed from both ends, width for 1 % shading and 0.5 LSB droop | 30 to 54 um, set by the droop | 151 to 341 um, set by the shading (does not fit the row's 80.55 um) |
| Droop, eight channels a mode (array8 outside CI, four corners) and the model's column | 4.8 to 7.7 LSB, model 5.3 to 8.9 LSB (reset switch of W 2 um, L 2 um) | 0.001 to 0.227 LSB, model 0.016 to 0.219 LSB |

The six planted faults, four of the specified mode and two of the auto-zero mode, are:

| Fault | Caught by |
|---|---|
| a pair unit's gate on inn in the comparator layout | LVS of the comparator |
| the gain-stage load biased from ibias instead of vbp | powerdown_current |
| the input pair drawn and netlisted at minimum size | fpn_comparator |
| a counter that wraps instead of saturating | logic_bench |
| the bias sink's gate drawn to the vrst line in the channel layout | LVS of channel_az |
| a latch in comparator_az cleared by rst alone, not by ref | not caught now: the slip is in the schematic only, and the extracted comparator that latch_held_before_step simulates does not carry it (on the pending list) |

`doc/datasheet.md` gives the channel's ports, timing and figures with its curves.
Two records are kept outside CI, in `doc/crossings.md`.
The shortest bench of each block was run at every crossing of 1.62 and 1.98 V with -20 and 85 C for tt, ss and ff transistors, the passives following the transistors, and at two crossings with the passives against them (`make crossings`), and every row holds at each of them. The light of nominal code 192 binds the window, taking at most 241 cycles with the passives following the transistors (ss, 1.98 V, 85 C) and 250 at ff, 1.98 V, 85 C with the MIM high.
A 300-sample offset run on the extracted comparator (`make offset-long`) gave 2.05 mV at tt and 1.99 mV at ss_cold.
Open items are listed in `signoff/pending`, which CI prints.

## Benches

Every bench is a plain ngspice deck in `benches/`; the control runs in the decks through d_cosim.
CPU a run is the user time of one ngspice run of the deck at tt without mismatch, rerun by itself from the folder that `signoff sim CONFIG BENCH --corner tt --samples 0` wrote, with four array8 runs on other cores; the array bench's figure is the whole `signoff sim` at tt.
Runs in CI count each corner and mismatch sample that the configuration's rows ask for.

| Bench | Configuration | Rows | Runs in CI | CPU a run |
|---|---|---|---|---|
| offset | tomtick | offset_sigma | 90 (30 samples at 3 corners) | 0.7 s |
| response | tomtick | response_time | 30 (ss_cold) | 2.6 s |
| swing | tomtick | integration_swing | 1 (ss_cold) | 1.1 s |
| frames | tomtick | codes_monotonic, conversion_cycles, code_mid, code_mid_typical | 4 | 71 s |
| power | tomtick | analog_power | 1 (tt) | 29 s |
| powerdown | tomtick | powerdown_current | 1 (ff_hot) | 4.7 s |
| offset_az | tomtick_az | offset_sigma, latch_held_before_step, latch_quiet_after_step, gate_level_at_trip, pair_vsd_at_trip | 90 (30 samples at 3 corners) and ff_hot_rc_high | 3.1 s |
| response_az | tomtick_az | response_time | 30 (ss_cold) | 9.1 s |
| settle_az | tomtick_az | autozero_settling, autozero_ringing, tail_headroom, pair_current_autozero, gate_drift | 3 (ss_cold, tt_1v62, ff_hot) | 7.6 s |
| frames_az | tomtick_az | integration_swing, codes_monotonic, conversion_cycles, code_mid, code_dark, code_bright | 5 (every corner of the mode) | 91 s |
| mismatch_az | tomtick_az, channel_az | fpn_channel, fpn_channel_stretch (tomtick_az); crossing_mid (channel_az) | 30 (samples at ss_cold) in tomtick_az, 3 (tt, ss_cold, ff_hot) in channel_az | 13 s (schematic blocks) |
| supply_az | tomtick_az | full_scale_supply | 1 (tt, two supplies in one deck) | 83 s |
| power_az | tomtick_az | analog_power | 1 (tt) | 28 s |
| powerdown_az | tomtick_az | powerdown_current | 1 (ff_hot) | 7.5 s |
| array | tomtick_az | droop, array_ground_swing | 1 (tt) | 250 s |
| array8 | benches/array8.toml, outside CI | none; its figures are in the column array record | 4 with `make array8` | see the record |
| model_az | tomtick_az, command | fpn_comparator, fpn_comparator_stretch | 60 (samples at ss_cold) | 17 s (sample and nominal block runs, ss_cold) |
| agreement_az | tomtick_az, command | model_agreement | 1 (tt) | 32 s |
| fpn_agreement_az | tomtick_az, command | fpn_model_agreement | 1 (ss_cold), 16 samples inside on two workers | 383 s |
| terms | tomtick_az, command | ground_step | 5 (every corner of the mode) | 49 s |

The model, agreement, logic and flow benches of the tomtick configuration are commands, not decks, and were not timed by themselves; the command benches of tomtick_az were timed as the user time of one `signoff sim` at the corner given, while other work ran on the machine.
The CPU figures of the auto-zero benches were taken on the schematic blocks and were not measured again on the drawn ones.

## Configurations

| Configuration | Kind | Blocks | Rows |
|---|---|---|---|
| signoff/tomtick.toml | models | reset_switch, comparator and integration_cap from their layouts | every row of the specification, with the model, logic and flow as command benches; the frames rows also at ss_hot_1v98 (ss, 1.98 V, 85 C, passives high), the project's own corner |
| signoff/comparator.toml | analog | comparator | offset_sigma, with DRC, LVS, extraction and its LEF |
| signoff/reset_switch.toml | analog | reset_switch | integration_swing, with DRC, LVS and extraction |
| signoff/tomtick_az.toml | models | reset_switch, integration_cap, comparator_az, az_clamp and the specified comparator from their layouts | the auto-zero mode's own rows, at tt, ss_cold, ff_hot, ff_hot_rc_high (ff, 1.98 V, 85 C, passives high) and tt_1v62 |
| signoff/comparator_az.toml | analog | comparator_az | offset_sigma of the mode (offset_az), with DRC, LVS, extraction and its LEF |
| signoff/channel_az.toml | analog | channel_az | crossing_mid, one mid-scale frame of the whole channel extracted as one cell (mismatch_az), with DRC, LVS, extraction, its LEF and the mode's layout fault |

The configurations of the specified channel (tomtick, comparator, reset_switch) include their locked limits files, copied from the shared lock.
The auto-zero mode's limits files (`signoff/tomtick_az.limits.toml`, `comparator_az.limits.toml` and `channel_az.limits.toml`) are the project's own: their rows take the specification's limit wherever the quantity is the same.
Each configuration of kind analog lists one block, and tomtick and tomtick_az list the leaf blocks, so a whole-channel bench of tomtick_az simulates each block from its own extraction and the wiring between the blocks only in channel_az.

## Running it

The project needs the tools of the SKY130 chip machine on `PATH` (ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenSTA, and `signoff`, the project's sign-off command), the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and Python 3 with numpy, scipy, matplotlib and pytest (installed into `build/venv` from `requirements.txt`).

```
make layout        # builds every block's GDS in build/gds with Magic
make lef           # the LEF abstracts of the two comparators and the channel cell in build/lef
make channel       # builds the logic and the layouts and prints the five codes of the frames bench at tt
make channel-az    # the same for the auto-zero mode: the seven codes of its frames bench at tt
make test          # pytest, then signoff run on every configuration in signoff/, then the pending list
make pictures      # the layout pictures in doc/, with KLayout's Python module ($PYTHON_EXE)
make crossings     # the crossings of the supply and temperature ranges, outside CI
make offset-long   # 300 samples of the offset bench at tt and ss_cold, outside CI
make array8        # the eight-channel column array of both modes at four corners, with the model's column beside it, outside CI
make arrays        # the full arrays of both modes (22 x 22 and a row of 1024) from the last signoff run, PNGs in build/arrays
make vectors       # the logic bench's vectors in tests/cases/, from the control's cycle model
make flow          # the stock OpenROAD flow on the control, into build/flow
make frames        # the model's 22 x 22 frames at ss_cold, from the last signoff run
make datasheet     # the datasheet's curves in doc/, from the last signoff run and model runs
```

`make budget` prints the error budget of `model/budget.py`.
CI runs `.ci/run`, which installs what it needs and calls `make test`.
The whole run on a clean clone with an empty HOME at commit e7668a4, whose figures the results tables give, took 1048 s on 8 cores.
It ended with every configuration `SIGNOFF PASS` but tomtick_az, which ended `SIGNOFF OPEN` on its latch-clear fault alone (on the pending list).
The run before it, at c2e1c4d, printed the same figures in every configuration, but the array bench's sequence check voided that bench (design notes, "Array sequence check on the extracted blocks"), so tomtick_az failed there.
The last line of each `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout | the Magic scripts that draw every block (the comparator and its latch, the reset switch, the integration capacitor, the auto-zero comparator with its preamplifier and reference step, the clamp and the channel cell), their shared drawing procedures, and the LEF writer |
| rtl | the conversion control and its d_cosim wrapper |
| benches | the ngspice decks of the rows, the model's block decks (benches/model), the bench models (photodiode, bias sink, control co-simulation, frame source), the control's Icarus testbench, the configuration of the crossings, the column subcircuit that both array benches include, and the eight-channel array bench with its configuration |
| flow | the OpenROAD flow's configuration, constraints and script, and its report reader |
| model | the pixel equation of both modes and their block runs, the FPN, agreement, ground and noise commands, the full arrays and the eight-channel comparison, the 22 x 22 frames, the control's cycle model and vector generator, the error budget, and the statistics of the long offset run |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest cases and the planted faults |
| doc | the datasheet with its curves and their script, the design review table, the design notes, the crossings record, the column array record, and the layout pictures with their script |
