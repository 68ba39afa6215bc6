Tomtick model block run: one frame of the whole auto-zero channel with the logic acting
* The runner puts the kit header, the cells, the auto-zero channel, the
* control, the photodiode, the bias reference and the frame source ahead of
* this text, with the param photocurrent (A), a bench current source beside
* the dark photodiode. The channel and its bias come first, as in the mode's
* block runs, so one mismatch sample draws the same devices in all.

.csparam supply={vdd}
.csparam clock_rate=1meg

* Channel
xchannel vdd 0 reset_drain reset_gate pd vref nbias az ref vd cross channel_az
xbias nbias 0 bias_reference

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

vref vref_source 0 0.6
rref vref_source vref 10k
xphotodiode vd 0 dark photodiode
vdark dark 0 0
iphoto vd 0 dc {photocurrent}

* Logic
xcontrol clk start rst_n cross vlogic vlogic 0 reset_gate reset_drain pd done az ref
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 control_az

* Stimulus
xsource clk rst_n start done light vlogic 0 frame_source

.control
save done reset_gate ref cross vd bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 xsource.frames

* Run until just after the first done
stop when v(xsource.frames) gt 0.8
tran 20n 400u 0 50n

let half = supply / 2
let period = 1 / clock_rate
let codeword = (v(bit0) gt half) + 2 * (v(bit1) gt half) + 4 * (v(bit2) gt half)
+ + 8 * (v(bit3) gt half) + 16 * (v(bit4) gt half) + 32 * (v(bit5) gt half)
+ + 64 * (v(bit6) gt half) + 128 * (v(bit7) gt half)

* Held code, cycles from the gate's fall to done, and the crossing
* The crossing is cross's last rise before done, after the step, since cross
* may pulse as the latch is released.
let t_done = -1
let t_gate_low = -1
let t_ref_low = -1
let t_cross = -1
meas tran t_done when v(done)=$&half rise=1
meas tran t_gate_low when v(reset_gate)=$&half fall=last to=$&t_done
meas tran t_ref_low when v(ref)=$&half fall=1 from=$&t_gate_low
let t_settled = t_ref_low + 250n
meas tran t_cross when v(cross)=$&half rise=last from=$&t_gate_low to=$&t_done
let t_read = t_done + period / 2
meas tran code_read find codeword at=$&t_read
let cycles = floor((t_done - t_gate_low) / period + 0.5)
let crossing_cycles = (t_cross - t_gate_low) / period
echo "transistor_code = $&code_read"
echo "transistor_cycles = $&cycles"
echo "transistor_crossing_cycles = $&crossing_cycles"
echo "gate_fall_s = $&t_gate_low"
echo "cross_settled = $&t_settled"
.endc
.end
