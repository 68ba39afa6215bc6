Tomtick frames, five conversions back to back from dark to full scale
.include ../cells/channel.spice
.include control.spice
.include photodiode.spice
.include bias_sink.spice
.include frame_source.spice

* Photocurrents
* qfs is the typical full-scale charge, measured once with this bench at tt on
* the schematic: run with qfs = 240 fC, 1.25 nA and 1.875 nA gave codes 226 and
* 151, so crossings after about 224.5 us and 149.5 us, which is 280 fC for both.
.param qfs=280f
* light_sensitivity is the photodiode model's current per unit of the light
* input, so each light level below is a photocurrent divided by it.
.param fclk=1meg light_sensitivity=1p
.param light_192={qfs * fclk / 192 / light_sensitivity}
.param light_128={qfs * fclk / 128 / light_sensitivity}
.param light_32={qfs * fclk / 32 / light_sensitivity}
.param light_4={qfs * fclk / 4 / light_sensitivity}
.csparam supply={vdd}
.csparam clock_rate={fclk}

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Channel
vref vref_source 0 0.3
rref vref_source vref 10k
xchannel vdd 0 reset_drain reset_gate pd vref ibias vd cross channel
xsink ibias 0 bias_sink
xphotodiode vd 0 light photodiode

* Logic
xcontrol clk start rst_n cross vlogic 0 reset_gate reset_drain pd done
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 control

* Stimulus
xsource clk rst_n start done light vlogic 0 frame_source
+ light1=0 light2={light_192} light3={light_128} light4={light_32} light5={light_4}

.control
save done reset_gate pd cross bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 xsource.frames

* Run until just after the fifth done
* The stop time only bounds a channel that never finishes. ngspice reports the
* pause with the text of the last error it met, so after gmin stepping in the
* operating point it prints "Too many iterations without convergence" here.
stop when v(xsource.frames) gt 4.8
tran 20n 1400u 0 50n

let half = supply / 2
let period = 1 / clock_rate
let codeword = (v(bit0) gt half) + 2 * (v(bit1) gt half) + 4 * (v(bit2) gt half)
+ + 8 * (v(bit3) gt half) + 16 * (v(bit4) gt half) + 32 * (v(bit5) gt half)
+ + 64 * (v(bit6) gt half) + 128 * (v(bit7) gt half)

* Codes and cycles of each frame
* A failed meas keeps the last frame's value, so each one starts from -1 and
* a frame counts only when all three were found. reset_gate can dip back
* through half vdd on its rising edge, where reset_drain falls at the same
* time, so the frame's gate fall is taken as the last one before its done.
let found = 0
let t_last = 0
foreach frame 1 2 3 4 5
  let t_gate_low = -1
  let t_done = -1
  let code_read = -1
  meas tran t_done when v(done)=$&half rise=$frame
  if t_done gt 0
    meas tran t_gate_low when v(reset_gate)=$&half fall=last from=$&t_last to=$&t_done
    let t_last = t_done
    let t_read = t_done + period / 2
    meas tran code_read find codeword at=$&t_read
  end
  if t_gate_low gt 0 and t_done gt t_gate_low and code_read ge 0
    let code$frame = code_read
    let cycles$frame = floor((t_done - t_gate_low) / period + 0.5)
    let found = found + 1
  end
end
echo "frames_found = $&found"

* Hold after each lit frame's decision
* pd and cross must both stay high for the cycle that done is high.
let hold_cross_min_v = supply
let hold_pd_min_v = supply
foreach frame 2 3 4 5
  let t_hold = -1
  meas tran t_hold when v(done)=$&half rise=$frame
  if t_hold gt 0
    let t_from = t_hold + 50n
    let t_to = t_hold + period - 100n
    meas tran cross_held min v(cross) from=$&t_from to=$&t_to
    meas tran pd_held min v(pd) from=$&t_from to=$&t_to
    let hold_cross_min_v = min(hold_cross_min_v, cross_held)
    let hold_pd_min_v = min(hold_pd_min_v, pd_held)
  end
end
echo "hold_cross_min_v = $&hold_cross_min_v"
echo "hold_pd_min_v = $&hold_pd_min_v"

* Figures
if found eq 5
  let code_mid = code3
  compose steps values 0 0 0 0
  let steps[0] = code1 - code2
  let steps[1] = code2 - code3
  let steps[2] = code3 - code4
  let steps[3] = code4 - code5
  compose cycles values $&cycles1 $&cycles2 $&cycles3 $&cycles4 $&cycles5
  let code_step_min = vecmin(steps)
  let cycles_max = vecmax(cycles)
  echo "code1 = $&code1"
  echo "code2 = $&code2"
  echo "code3 = $&code3"
  echo "code4 = $&code4"
  echo "code5 = $&code5"
  echo "code_mid = $&code_mid"
  echo "code_step_min = $&code_step_min"
  echo "cycles1 = $&cycles1"
  echo "cycles2 = $&cycles2"
  echo "cycles3 = $&cycles3"
  echo "cycles4 = $&cycles4"
  echo "cycles5 = $&cycles5"
  echo "cycles_max = $&cycles_max"
end
.endc
.end
