Tomtick auto-zero full scale across the supply, one mid-scale frame at 1.62 V and at 1.98 V
.include ../cells/channel_az.spice
.include control.spice
.include photodiode.spice
.include bias_sink.spice
.include frame_source.spice

* Photocurrent
* qfs is the typical full-scale charge measured with the frames_az bench.
.param qfs=273f
.param fclk=1meg light_sensitivity=1p
.param light_128={qfs * fclk / 128 / light_sensitivity}
.csparam clock_rate={fclk}

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Channel
vref vref_source 0 0.6
rref vref_source vref 10k
xchannel vdd 0 reset_drain reset_gate pd vref nbias az ref vd cross channel_az
xbias nbias 0 bias_reference
xphotodiode vd 0 light photodiode

* Logic
xcontrol clk start rst_n cross vlogic vlogic 0 reset_gate reset_drain pd done az ref
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 control_az

* Stimulus
* done feeds the frame source's counter, and the run stops 0.8 us into done,
* before the start that follows it reaches the control.
xsource clk rst_n start done light vlogic 0 frame_source light1={light_128}

.control
save vdd done reset_gate ref cross bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
+ xsource.frames

* One frame at each supply
* alterparam takes effect on reset, which rebuilds the circuit, so the logic's
* thresholds and the frame source follow the new vdd as well.
* Every run opens a new plot, so the results are kept in variables.
set run = low
set crossing_low = -1
set crossing_high = -1
stop when v(xsource.frames) gt 0.8
foreach level 1.62 1.98
  alterparam vdd = $level
  reset
  tran 20n 300u 0 50n

  let period = 1 / clock_rate
  let t_done = -1
  let t_gate_low = -1
  let t_ref_low = -1
  let t_cross_high = -1
  let level_seen = -1
  let gate_seen = -1
  let code_seen = -1
  meas tran level_seen avg v(vdd) from=1u to=4u
  let half = level_seen / 2
  let codeword = (v(bit0) gt half) + 2 * (v(bit1) gt half) + 4 * (v(bit2) gt half)
  + + 8 * (v(bit3) gt half) + 16 * (v(bit4) gt half) + 32 * (v(bit5) gt half)
  + + 64 * (v(bit6) gt half) + 128 * (v(bit7) gt half)
  meas tran t_done when v(done)=$&half rise=1
  if t_done gt 0
    meas tran t_gate_low when v(reset_gate)=$&half fall=last to=$&t_done
    let t_read = t_done + period / 2
    meas tran code_seen find codeword at=$&t_read
  end
  if t_gate_low gt 0 and t_done gt t_gate_low
    meas tran gate_seen find v(reset_gate) at=10u
    meas tran t_ref_low when v(ref)=$&half fall=1 from=$&t_gate_low
    meas tran t_cross_high when v(cross)=$&half rise=last from=$&t_gate_low to=$&t_done
  end

* The crossing is the last rise of cross before done, and it must come later
* than 0.25 us after the ref fall, because cross can pulse high just after it.
* A run whose supply is not the level asked for keeps no result.
  let t_settled = t_ref_low + 250n
  let supply_error = abs(level_seen - $level)
  if t_ref_low gt t_gate_low and t_cross_high gt t_settled and code_seen ge 0
  + and supply_error lt 1m
    let crossing = (t_cross_high - t_gate_low) / period
    set vdd_$run = "$&level_seen"
    set logic_$run = "$&gate_seen"
    set crossing_$run = "$&crossing"
    set code_$run = "$&code_seen"
  end
  set run = high
end

* Figures
* logic_low_v and logic_high_v are reset_gate's high level in each run.
let crossing_low = $crossing_low
let crossing_high = $crossing_high
if crossing_low gt 0 and crossing_high gt 0
  let code_change_pct = 200 * abs(crossing_high - crossing_low)
  + / (crossing_high + crossing_low)
  echo "vdd_low_v = $vdd_low"
  echo "vdd_high_v = $vdd_high"
  echo "logic_low_v = $logic_low"
  echo "logic_high_v = $logic_high"
  echo "crossing_low_cycles = $crossing_low"
  echo "crossing_high_cycles = $crossing_high"
  echo "code_low = $code_low"
  echo "code_high = $code_high"
  echo "code_change_pct = $&code_change_pct"
end
.endc
.end
