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

Every figure below comes from `signoff run signoff/tomtick.toml` on the schematic netlists with estimated wire loads (no layout is drawn yet), with the benches named in the table.

| Row | Limit | Figure | Corner | Netlist | Bench |
|---|---|---|---|---|---|
| offset_sigma | at most 4 mV | 2.13 mV (2.05 to 2.13 over the corners) | worst at ff_hot, 30 samples each | schematic | offset |
| response_time | at most 400 ns | 277 ns, worst of 30 samples | ss_cold | schematic | response |
| integration_swing | at least 0.45 V | 0.806 V | ss_cold | schematic | swing |
| codes_monotonic | at least 1 code | 23 codes | worst at ss_cold | schematic | frames |
| conversion_cycles | at most 256 | 255 | every corner | schematic | frames |
| code_mid | 64 to 192 | 112 to 145 | ss_cold, ff_hot | schematic | frames |
| code_mid_typical | 112 to 144 | 129 | tt | schematic | frames |
| analog_power | at most 10 uW | 4.50 uW | tt | schematic | power |
| powerdown_current | at most 100 nA | 0.098 nA | ff_hot | schematic | powerdown |
| offset_sigma_stretch | at most 2.5 mV (stretch) | 2.13 mV | worst at ff_hot | schematic | offset |
| fpn_comparator, model_agreement | | not measured, the model is not built yet | | | |
| logic_bench, logic_reset, flow rows | | not measured, the logic bench and flow are not built yet | | | |

The five codes of the frames bench at tt are 255, 194, 129, 32 and 5 for dark and the photocurrents of nominal codes 192, 128, 32 and 4.
Open rows and parts still to build are listed in `signoff/pending`, which CI prints.

## Running it

The project needs the tools of the SKY130 chip machine on `PATH` (ngspice 45 with XSPICE and `vlnggen`, Verilator, and `signoff`, the project's sign-off command), the SKY130 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (installed into `build/venv` from `requirements.txt`).

```
make channel    # builds the logic and prints the five codes of the frames bench at tt
make test       # pytest, then signoff run on signoff/tomtick.toml, then the pending list
```

`make budget` prints the error budget of `model/budget.py`.
CI runs `.ci/run`, which installs what it needs and calls `make test`.
Its last run on a clean clone took 90 s on 8 cores, 69 s of it in the specification rows.
The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl | the conversion control and its d_cosim wrapper |
| benches | the ngspice decks of the rows, and the bench models (photodiode, bias sink, control co-simulation, frame source) |
| model | the error budget and its inputs |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest cases and the planted faults |
| doc | the design review table and the design notes |
