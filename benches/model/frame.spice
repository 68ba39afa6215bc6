Tomtick model block run: one frame of the whole channel with the logic acting
* The runner puts the kit header, the cells, the channel, the control, the
* photodiode, the bias sink and the frame source ahead of this text, with the
* param photocurrent (A). The photocurrent is a bench current source beside the
* dark photodiode, as in the model's other runs.

.csparam supply={vdd}
.csparam clock_rate=1meg

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Channel
vref vref_source 0 0.3
rref vref_source vref 10k
xchannel vdd 0 reset_drain reset_gate pd vref ibias vd cross channel
xsink ibias 0 bias_sink
xphotodiode vd 0 dark photodiode
vdark dark 0 0
iphoto vd 0 dc {photocurrent}

* Logic
xcontrol clk start rst_n cross vlogic 0 reset_gate reset_drain pd done
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 control

* Stimulus
xsource clk rst_n start done light vlogic 0 frame_source

.control
save done reset_gate bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 xsource.frames

* Run until just after the first done
stop when v(xsource.frames) gt 0.8
tran 20n 400u 0 50n

let half = supply / 2
let period = 1 / clock_rate
let codeword = (v(bit0) gt half) + 2 * (v(bit1) gt half) + 4 * (v(bit2) gt half)
+ + 8 * (v(bit3) gt half) + 16 * (v(bit4) gt half) + 32 * (v(bit5) gt half)
+ + 64 * (v(bit6) gt half) + 128 * (v(bit7) gt half)

* Held code and cycles from the gate's fall to done
let t_done = -1
let t_gate_low = -1
meas tran t_done when v(done)=$&half rise=1
meas tran t_gate_low when v(reset_gate)=$&half fall=last to=$&t_done
let t_read = t_done + period / 2
meas tran code_read find codeword at=$&t_read
let cycles = floor((t_done - t_gate_low) / period + 0.5)
echo "transistor_code = $&code_read"
echo "transistor_cycles = $&cycles"
echo "gate_fall_s = $&t_gate_low"
.endc
.end
