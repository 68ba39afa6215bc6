Tomtick model block run: auto-zero channel on its own ground, held and stepped
* The runner puts the kit header, the cells, the auto-zero channel, the
* photodiode and the bias reference ahead of this text, with the params
* photocurrent (A), ground_offset (V) and step_time (s).

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Channel ground against the bench ground
vground column_ground 0 dc 0 pwl(0 0 1 0)

* Controls as the control gives them, on the bench ground
* idle to 1 us, flush from 1 us, soft reset from 3 us, gate falls at 9 us,
* az at 9.5 us, ref at 10 us, pd rises at 209 us
vgate_drive gate_drive 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
vdrain_drive drain_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
vaz_drive az_drive 0 pwl(0 0 1.5u 0 1.501u {vdd} 9.5u {vdd} 9.501u 0)
vref_drive ref_drive 0 pwl(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)
vpd_drive pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 209u 0 209.001u {vdd})
xgate_buffer gate_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xdrain_buffer drain_drive 0 0 vlogic vlogic vrst sky130_fd_sc_hd__buf_2
xaz_buffer az_drive 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_drive 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
xpd_buffer pd_drive 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* Reference on the bench ground
vref vref_source 0 0.6
rref vref_source vref 10k

* Bias, photodiode and photocurrent on the channel's ground
vlight light 0 0
xbias nbias column_ground bias_reference
xphotodiode vd column_ground light photodiode
iphoto vd column_ground dc {photocurrent}

* Channel
xdut vdd column_ground vrst rst pd vref nbias az ref vd cross channel_az
xcross_load cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

* At the default reltol the latch's edge falls between two 20 ns steps, so
* a crossing is known only to 10 ns, a quarter of the auto-zero mode's move
* on a ground step. 1e-4 resolves it to about a nanosecond at no cost in time.
.option reltol=1e-4

.control
save v(vdd) v(rst) v(cross) i(vground)

* Ground at the bench's
* The crossing is the first rise later than 0.25 us after the ref fall,
* because cross can pulse just after the step while the latch is released.
* Figures go out through print, since echo keeps six digits, a nanosecond of
* a crossing. i(vground) is positive for current that the channel returns.
tran 20n 219u 0 20n
let half = v(vdd)[0] / 2
let t_zero = -1
let t_gate = -1
meas tran t_zero when v(cross)=$&half rise=1 from=10.25u
meas tran t_gate when v(rst)=$&half fall=1
if t_zero gt 10.25u and t_zero lt 207u and t_gate gt 0
  let t_awake_end = t_zero - 2u
  meas tran current_reset avg i(vground) from=3u to=9u
  meas tran current_awake avg i(vground) from=12u to=$&t_awake_end
  meas tran current_asleep avg i(vground) from=214u to=219u
  let t_zero_s = t_zero
  let gate_fall_s = t_gate
  let current_reset_a = current_reset
  let current_awake_a = current_awake
  let current_asleep_a = current_asleep
  print t_zero_s gate_fall_s current_reset_a current_awake_a current_asleep_a
end
let t_stop = t_zero + 20u
set half_level = $&half
set stop_time = $&t_stop

* Ground held from time zero
alter @vground[dc] = $&ground_offset
alter @vground[pwl] = [ 0 $&ground_offset 1 $&ground_offset ]
tran 20n $stop_time 0 20n
let t_held = -1
meas tran t_held when v(cross)=$half_level rise=1 from=10.25u
if t_held gt 10.25u
  let t_held_s = t_held
  print t_held_s
end

* Ground held, then stepped to the bench's over 0.2 us
let step_end = step_time + 0.2u
alter @vground[pwl] = [ 0 $&ground_offset $&step_time $&ground_offset $&step_end 0 ]
tran 20n $stop_time 0 20n
let t_step = -1
meas tran t_step when v(cross)=$half_level rise=1 from=10.25u
if t_step gt 10.25u
  let t_step_s = t_step
  print t_step_s
end
.endc
.end
