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

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone at commit 255adad, which ran `signoff run` whole on the three configurations in `signoff/`.
The comparator and the reset switch are drawn, and every row simulates them from their layouts as extracted by Magic with capacitance (netlist "extracted" below).
The integration capacitor, the kit's buffers and the bench models stay schematics in every run, which is why signoff's own summary lines say "on the schematic".

| Row | Limit | Figure | Corner | Netlist | Configuration and bench |
|---|---|---|---|---|---|
| offset_sigma | at most 4 mV | 2.32 mV (2.20 to 2.32 over the corners) | worst at ff_hot, 30 samples each | extracted | comparator and tomtick, offset |
| response_time | at most 400 ns | 279.2 ns, worst of 30 samples | ss_cold | extracted | tomtick, response |
| integration_swing | at least 0.45 V | 0.805 V | ss_cold | extracted | reset_switch and tomtick, swing |
| codes_monotonic | at least 1 code | smallest code step 24 codes | worst at ss_cold | extracted | tomtick, frames |
| conversion_cycles | at most 256 | 255 | every corner | extracted | tomtick, frames |
| code_mid | 64 to 192 | 114 to 149 | ss_cold, ff_hot | extracted | tomtick, frames |
| code_mid_typical | 112 to 144 | 132 | tt | extracted | tomtick, frames |
| analog_power | at most 10 uW | 4.50 uW | tt | extracted | tomtick, power |
| powerdown_current | at most 100 nA | 0.117 nA | ff_hot | extracted | tomtick, powerdown |
| offset_sigma_stretch | at most 2.5 mV (stretch) | 2.32 mV | worst at ff_hot | extracted | tomtick, offset |
| fpn_comparator, model_agreement | | not measured, the model is not built yet | | | |
| logic_bench, logic_reset, flow rows | | not measured, the logic bench and flow are not built yet | | | |

The drawn blocks are clean in DRC (the PDK's KLayout deck and Magic's full rules) and match their schematics in netgen's LVS.
The comparator takes 992.7 um2 and the reset switch 15.4 um2.
The five codes of the frames bench are 255, 199, 132, 33 and 5 at tt, 255, 172, 114, 29 and 5 at ss_cold, and 255, 223, 149, 37 and 6 at ff_hot, for dark and the photocurrents of nominal codes 192, 128, 32 and 4.
The planted faults are caught: the swapped pair gate by LVS of the comparator, and the gain-stage load biased from ibias by powerdown_current (62.6 uA at ff_hot in the faults check).

Two records are kept outside CI, in `doc/crossings.md`.
The shortest bench of each block was run at the crossings of the supply and temperature ranges (`make crossings`), where codes_monotonic misses at ff, 1.98 V, 85 C with the MIM at its high corner.
A 300-sample offset run on the extracted comparator (`make offset-long`) gave 2.05 mV at tt and 1.99 mV at ss_cold.
Open rows and parts still to build are listed in `signoff/pending`, which CI prints.

| Layout | Picture |
|---|---|
| comparator | `doc/comparator_layout.png` |
| reset switch | `doc/reset_switch_layout.png` |

## Configurations

| Configuration | Kind | Blocks | Rows |
|---|---|---|---|
| signoff/tomtick.toml | models | reset_switch and comparator from their layouts, integration_cap from its schematic | every row of the specification |
| signoff/comparator.toml | analog | comparator | offset_sigma, with DRC, LVS and extraction |
| signoff/reset_switch.toml | analog | reset_switch | integration_swing, with DRC, LVS and extraction |

Each includes its locked limits file, copied from the shared lock.

## Running it

The project needs the tools of the SKY130 chip machine on `PATH` (ngspice 45 with XSPICE and `vlnggen`, Verilator, Magic, Netgen, KLayout, and `signoff`, the project's sign-off command), the SKY130 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (installed into `build/venv` from `requirements.txt`).

```
make layout        # builds build/gds/comparator.gds and build/gds/reset_switch.gds with Magic
make channel       # builds the logic and prints the five codes of the frames bench at tt
make test          # pytest, then signoff run on every configuration in signoff/, then the pending list
make pictures      # the layout pictures in doc/, with KLayout's Python module ($PYTHON_EXE)
make crossings     # the crossings of the supply and temperature ranges, outside CI
make offset-long   # 300 samples of the offset bench at tt and ss_cold, outside CI
```

`make budget` prints the error budget of `model/budget.py`.
CI runs `.ci/run`, which installs what it needs and calls `make test`.
Its last run on a clean clone took 333 s on 8 cores.
The last line of each `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout | the Magic scripts that draw the comparator, its latch and the reset switch |
| rtl | the conversion control and its d_cosim wrapper |
| benches | the ngspice decks of the rows, the bench models (photodiode, bias sink, control co-simulation, frame source), and the configuration of the crossings |
| model | the error budget and its inputs, and the statistics of the long offset run |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest cases and the planted faults |
| doc | the design review table, the design notes, the crossings record, and the layout pictures with their script |
