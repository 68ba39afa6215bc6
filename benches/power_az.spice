Tomtick auto-zero analog power over one dark frame at 1 MHz
.include ../cells/channel_az.spice
.include control.spice
.include photodiode.spice
.include bias_sink.spice
.include frame_source.spice

.csparam supply={vdd}

* Supplies
* Only the channel hangs on vdd, so its current is the analog current alone.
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
* done stays off the frame source, so the first start is the only one
xsource clk rst_n start 0 light vlogic 0 frame_source

.control
save done reset_gate vdd#branch

* The dark frame starts at 4.5 us and holds its code from 267.5 us.
tran 20n 270u 0 50n

let half = supply / 2
let t_gate_high = -1
let t_done = -1
meas tran t_gate_high when v(reset_gate)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1

* Average over the frame
if t_gate_high gt 0 and t_done gt t_gate_high
  meas tran ivdd avg i(vdd) from=$&t_gate_high to=$&t_done
  let ivdd_ua = -1e6 * ivdd
  let power_uw = supply * ivdd_ua
  echo "ivdd_ua = $&ivdd_ua"
  echo "power_uw = $&power_uw"
end
.endc
.end
