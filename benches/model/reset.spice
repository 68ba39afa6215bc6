Tomtick model block run: soft reset of the integration node and its charge ramp
* The runner puts the kit header, the cells, the channel, the photodiode and the
* bias sink ahead of this text, with the params light_low, light_high and
* ramp_current.

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Reset and power-down drive, as the control gives them
* flush from 1 us, soft reset from 3 us, gate falls at 9 us
vgate_drive gate_drive 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
vdrain_drive drain_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
vpd_drive pd_drive 0 0
xgate_buffer gate_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xdrain_buffer drain_drive 0 0 vlogic vlogic vrst sky130_fd_sc_hd__buf_2
xpd_buffer pd_drive 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* Reference, bias and photodiode
* The photodiode model stays dark for its junction and dark current, and a
* bench current source carries the photocurrent, so the currents here are in A.
vref vref_source 0 0.3
rref vref_source vref 10k
xsink ibias 0 bias_sink
vlight light 0 0
xphotodiode vd 0 light photodiode
iphoto vd 0 dc 0 pwl(0 0 1 0)

* Channel
xdut vdd 0 vrst rst pd vref ibias vd cross channel
xcross_load cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

.control
save vd vdd

* Soft reset at three photocurrents
* The level just before the gate falls is the soft reset's end, and the
* feedthrough is the step over the gate's fall, taken in the dark.
tran 20n 9.1u 0 20n
meas tran end_dark find v(vd) at=8.99u
meas tran open_dark find v(vd) at=9.05u
echo "end_dark_v = $&end_dark"
echo "open_dark_v = $&open_dark"
set open_level = $&open_dark

alter @iphoto[pwl] = [ 0 $&light_low 1 $&light_low ]
tran 20n 9.1u 0 20n
meas tran end_low find v(vd) at=8.99u
echo "end_low_v = $&end_low"

alter @iphoto[pwl] = [ 0 $&light_high 1 $&light_high ]
tran 20n 9.1u 0 20n
meas tran end_high find v(vd) at=8.99u
echo "end_high_v = $&end_high"

* Charge ramp
* A dark reset, then a large current from the gate's fall. The time between
* levels times the current is the charge that CD holds between them, with the
* comparator awake and loading the node.
let ramp_start = 9.002u
alter @iphoto[pwl] = [ 0 0 9u 0 $&ramp_start $&ramp_current ]
let ramp_stop = 9.5u + 400f * v(vdd)[0] / ramp_current
tran 20n $&ramp_stop 0 20n
let top = $open_level - 0.03
let bottom = 0.33
let spacing = (top - bottom) / 8
let number = 0
repeat 9
  let level = top - number * spacing
  let crossing = -1
  meas tran crossing when v(vd)=$&level fall=1 from=9.01u
  echo "ramp_level_$&number = $&level"
  echo "ramp_time_$&number = $&crossing"
  let number = number + 1
end
.endc
.end
