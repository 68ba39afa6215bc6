Tomtick model block run: auto-zero channel's reset, sample, kick, clamp and charge ramp
* The runner puts the kit header, the cells, the auto-zero channel, the
* photodiode and the bias reference ahead of this text, with the params
* light_low, light_high, light_bright and ramp_current. The channel is the
* first instance and its bias the second in every auto-zero block run and in
* the whole-channel frame, so a mismatch sample draws the same devices in all.

* Channel
xdut vdd 0 vrst rst pd vref nbias az ref vd cross channel_az
xbias nbias 0 bias_reference

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Controls as the control drives them
* flush from 1 us, soft reset from 3 us, gate falls at 9 us, az at 9.5 us
* and ref at 10 us
vgate_drive gate_drive 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
vdrain_drive drain_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
vaz_drive az_drive 0 pwl(0 0 1u 0 1.001u {vdd} 9.5u {vdd} 9.501u 0)
vref_drive ref_drive 0 pwl(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)
vpd_drive pd_drive 0 0
xgate_buffer gate_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xdrain_buffer drain_drive 0 0 vlogic vlogic vrst sky130_fd_sc_hd__buf_2
xaz_buffer az_drive 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_drive 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
xpd_buffer pd_drive 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2
xcross_load cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

* Reference and photodiode
* The photodiode stays dark and a bench current source carries the
* photocurrent, as in the specified mode's runs.
vref vref_source 0 0.6
rref vref_source vref 10k
vlight light 0 0
xphotodiode vd 0 light photodiode
iphoto vd 0 dc 0 pwl(0 0 1 0)

.control
save vd vdd

* Dark reset, sample and kick
* The kick is vd's move across the ref fall, which in the dark is all kick.
tran 20n 10.3u 0 20n
meas tran end_dark find v(vd) at=8.99u
meas tran open_dark find v(vd) at=9.05u
meas tran sampled_dark find v(vd) at=9.52u
meas tran before_step find v(vd) at=9.98u
meas tran after_step find v(vd) at=10.25u
let kick = after_step - before_step
echo "end_dark_v = $&end_dark"
echo "open_dark_v = $&open_dark"
echo "sampled_dark_v = $&sampled_dark"
echo "kick_v = $&kick"
set open_level = $&after_step

* Soft reset at two photocurrents
alter @iphoto[pwl] = [ 0 $&light_low 1 $&light_low ]
tran 20n 9.1u 0 20n
meas tran end_low find v(vd) at=8.99u
echo "end_low_v = $&end_low"
alter @iphoto[pwl] = [ 0 $&light_high 1 $&light_high ]
tran 20n 9.1u 0 20n
meas tran end_high find v(vd) at=8.99u
echo "end_high_v = $&end_high"

* Anti-eclipse clamp
* A pixel far brighter than full scale falls onto the clamp before the step.
alter @iphoto[pwl] = [ 0 $&light_bright 1 $&light_bright ]
tran 20n 9.99u 0 20n
meas tran clamp find v(vd) at=9.98u
echo "clamp_v = $&clamp"

* Charge ramp
* A dark frame to after the step, then a large current. The time between
* levels times the current is the charge that CD holds between them, with
* the comparator loading the node as it integrates.
let ramp_start = 10.302u
alter @iphoto[pwl] = [ 0 0 10.3u 0 $&ramp_start $&ramp_current ]
let ramp_stop = 10.5u + 500f * 0.75 / ramp_current
tran 20n $&ramp_stop 0 20n
let top = $open_level - 0.02
let bottom = top - 0.68
let spacing = (top - bottom) / 8
let number = 0
repeat 9
  let level = top - number * spacing
  let crossing = -1
  meas tran crossing when v(vd)=$&level fall=1 from=10.31u
  echo "ramp_level_$&number = $&level"
  echo "ramp_time_$&number = $&crossing"
  let number = number + 1
end
.endc
.end
