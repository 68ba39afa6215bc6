Tomtick auto-zero channel, one mid-scale frame for the whole channel's mismatch and the kick at the step
.include ../cells/channel_az.spice
.include control.spice
.include photodiode.spice
.include bias_sink.spice
.include frame_source.spice

* Photocurrent
* qfs is the typical full-scale charge of frames_az, so this is its mid-scale light.
.param qfs=273f
.param fclk=1meg light_sensitivity=1p
.param light_128={qfs * fclk / 128 / light_sensitivity}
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
xsource clk rst_n start done light vlogic 0 frame_source light1={light_128}

.control
save done reset_gate az ref cross vd xsource.frames

* One frame, stopped once done has risen
stop when v(xsource.frames) gt 0.5
tran 20n 300u 0 50n

let half = supply / 2
let period = 1 / clock_rate
let t_done = -1
let t_gate_low = -1
let t_az_low = -1
let t_ref_low = -1
let t_cross_high = -1
meas tran t_done when v(done)=$&half rise=1
if t_done gt 0
  meas tran t_gate_low when v(reset_gate)=$&half fall=last to=$&t_done
end
if t_gate_low gt 0
  meas tran t_az_low when v(az)=$&half fall=1 from=$&t_gate_low
  meas tran t_ref_low when v(ref)=$&half fall=1 from=$&t_gate_low
end

* Crossing
* The last rise of cross before done, and later than 0.25 us after the step,
* because cross may pulse just after it while the latch is released.
if t_ref_low gt t_az_low and t_az_low gt t_gate_low and t_done gt t_ref_low
  let t_settled = t_ref_low + 250n
  meas tran t_cross_high when v(cross)=$&half rise=last from=$&t_gate_low to=$&t_done
end
if t_cross_high gt t_settled
  let crossing_cycles = (t_cross_high - t_gate_low) / period
  let crossing_pct = crossing_cycles / 256 * 100
  echo "crossing_cycles = $&crossing_cycles"
  echo "crossing_pct = $&crossing_pct"

* Kick at the step
* vd moves by its photocurrent slope as well, so the slope over the 0.5 us
* before the step is taken out of the move across it.
  let t_before = t_ref_low - 20n
  let t_slope = t_ref_low - 520n
  let t_after = t_ref_low + 200n
  meas tran vd_slope find v(vd) at=$&t_slope
  meas tran vd_before find v(vd) at=$&t_before
  meas tran vd_after find v(vd) at=$&t_after
  meas tran vd_sampled find v(vd) at=$&t_az_low
  let slope = (vd_before - vd_slope) / 500n
  let kick_mv = (vd_after - vd_before - slope * 220n) * 1e3
  echo "kick_mv = $&kick_mv"
end
.endc
.end
