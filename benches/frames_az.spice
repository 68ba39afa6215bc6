Tomtick auto-zero frames, seven conversions back to back from dark to 100 times the code-4 light
.include ../cells/channel_az.spice
.include control.spice
.include photodiode.spice
.include bias_sink.spice
.include frame_source.spice

* Photocurrents
* qfs is the typical full-scale charge of this mode, the photocurrent times the
* crossing time from the fall of reset_gate. A run at tt on the extracted
* comparator, clamp and integration capacitor with qfs = 250 fC (1.953 nA)
* gave code 141, with cross rising 139.68 us after the gate fall, which is
* 273 fC. The schematic with its estimated wire loads had given 250 fC.
.param qfs=273f
.param fclk=1meg light_sensitivity=1p
.param light_192={qfs * fclk / 192 / light_sensitivity}
.param light_128={qfs * fclk / 128 / light_sensitivity}
.param light_32={qfs * fclk / 32 / light_sensitivity}
.param light_4={qfs * fclk / 4 / light_sensitivity}
.param light_4x20={20 * light_4}
.param light_4x100={100 * light_4}
.csparam supply={vdd}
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
xsource clk rst_n start done light vlogic 0 frame_source
+ light1=0 light2={light_192} light3={light_128} light4={light_32} light5={light_4}
+ light6={light_4x20} light7={light_4x100}

.control
save done reset_gate pd az ref cross vd bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
+ xsource.frames

* Run until just after the seventh done
* The stop time only bounds a channel that never finishes, seven dark frames
* and a little more.
stop when v(xsource.frames) gt 6.8
tran 20n 2000u 0 50n

let half = supply / 2
let period = 1 / clock_rate
let codeword = (v(bit0) gt half) + 2 * (v(bit1) gt half) + 4 * (v(bit2) gt half)
+ + 8 * (v(bit3) gt half) + 16 * (v(bit4) gt half) + 32 * (v(bit5) gt half)
+ + 64 * (v(bit6) gt half) + 128 * (v(bit7) gt half)

* Codes and cycles of each frame
* As in the specified frames bench, every meas starts from -1 and the gate
* fall is the last one before the frame's done. The ref fall is kept for the
* check before the step below.
let found = 0
let t_last = 0
foreach frame 1 2 3 4 5 6 7
  let t_gate_low = -1
  let t_done = -1
  let t_ref_low = -1
  let code_read = -1
  meas tran t_done when v(done)=$&half rise=$frame
  if t_done gt 0
    meas tran t_gate_low when v(reset_gate)=$&half fall=last from=$&t_last to=$&t_done
    let t_last = t_done
    let t_read = t_done + period / 2
    meas tran code_read find codeword at=$&t_read
  end
  if t_gate_low gt 0 and t_done gt t_gate_low
    meas tran t_ref_low when v(ref)=$&half fall=1 from=$&t_gate_low
  end
  if t_gate_low gt 0 and t_done gt t_gate_low and code_read ge 0
  + and t_ref_low gt t_gate_low and t_ref_low lt t_done
    let code$frame = code_read
    let cycles$frame = floor((t_done - t_gate_low) / period + 0.5)
    let gate_low$frame = t_gate_low
    let ref_low$frame = t_ref_low
    let done$frame = t_done
    let found = found + 1
  end
end
echo "frames_found = $&found"

if found eq 7

* Latch around the step
* cross must stay low from the gate fall to the ref fall in every lit frame.
* Just after the ref fall it must stay low too, in every frame too dark to
* cross within 0.25 us.
  let cross_before_step_v = -1
  foreach frame 2 3 4 5 6 7
    let cross_early = -1
    let t_from = gate_low$frame
    let t_to = ref_low$frame
    meas tran cross_early max v(cross) from=$&t_from to=$&t_to
    let cross_before_step_v = max(cross_before_step_v, cross_early)
  end
  echo "cross_before_step_v = $&cross_before_step_v"
  let cross_after_step_v = -1
  foreach frame 1 2 3 4
    let cross_early = -1
    let t_from = ref_low$frame
    let t_to = ref_low$frame + 250n
    meas tran cross_early max v(cross) from=$&t_from to=$&t_to
    let cross_after_step_v = max(cross_after_step_v, cross_early)
  end
  echo "cross_after_step_v = $&cross_after_step_v"

* Hold after each lit frame's decision
* pd and cross must both stay high for the cycle that done is high.
  let hold_cross_min_v = supply
  let hold_pd_min_v = supply
  foreach frame 2 3 4 5 6 7
    let t_from = done$frame + 50n
    let t_to = done$frame + period - 100n
    let cross_held = -1
    let pd_held = -1
    meas tran cross_held min v(cross) from=$&t_from to=$&t_to
    meas tran pd_held min v(pd) from=$&t_from to=$&t_to
    let hold_cross_min_v = min(hold_cross_min_v, cross_held)
    let hold_pd_min_v = min(hold_pd_min_v, pd_held)
  end
  echo "hold_cross_min_v = $&hold_cross_min_v"
  echo "hold_pd_min_v = $&hold_pd_min_v"

* Integration swing of the mid-scale frame
* vd at the az fall is the sampled level, and the crossing is taken where
* cross rises, so the comparator's delay is inside the figure. The crossing is
* the last rise before done, and it must come later than 0.25 us after the ref
* fall, because cross can pulse high just after it.
  let t_az_low = -1
  let t_cross_high = -1
  let t_from = gate_low3
  let t_to = done3
  meas tran t_az_low when v(az)=$&half fall=1 from=$&t_from to=$&t_to
  meas tran t_cross_high when v(cross)=$&half rise=last from=$&t_from to=$&t_to
  let t_settled = ref_low3 + 250n
  if t_az_low gt t_from and t_cross_high gt t_settled
    meas tran vd_sampled find v(vd) at=$&t_az_low
    meas tran vd_crossed find v(vd) at=$&t_cross_high
    let vdr_v = vd_sampled - vd_crossed
    let crossing_mid_cycles = (t_cross_high - t_from) / period
    echo "vdr_v = $&vdr_v"
    echo "crossing_mid_cycles = $&crossing_mid_cycles"
  end

* Figures
  let code_dark = code1
  let code_mid = code3
  compose steps values 0 0 0 0
  let steps[0] = code1 - code2
  let steps[1] = code2 - code3
  let steps[2] = code3 - code4
  let steps[3] = code4 - code5
  compose cycles values $&cycles1 $&cycles2 $&cycles3 $&cycles4 $&cycles5
  + $&cycles6 $&cycles7
  let code_step_min = vecmin(steps)
  let code_bright_max = max(code6, code7)
  let cycles_max = vecmax(cycles)
  echo "code1 = $&code1"
  echo "code2 = $&code2"
  echo "code3 = $&code3"
  echo "code4 = $&code4"
  echo "code5 = $&code5"
  echo "code6 = $&code6"
  echo "code7 = $&code7"
  echo "code_dark = $&code_dark"
  echo "code_mid = $&code_mid"
  echo "code_step_min = $&code_step_min"
  echo "code_bright_max = $&code_bright_max"
  echo "cycles1 = $&cycles1"
  echo "cycles2 = $&cycles2"
  echo "cycles3 = $&cycles3"
  echo "cycles4 = $&cycles4"
  echo "cycles5 = $&cycles5"
  echo "cycles6 = $&cycles6"
  echo "cycles7 = $&cycles7"
  echo "cycles_max = $&cycles_max"
end
.endc
.end
