Tomtick model block run: auto-zero channel's mid-scale swing and the gains of its stored levels
* The runner puts the kit header, the cells, the auto-zero channel, the
* photodiode and the bias reference ahead of this text, with the param
* photocurrent (A).

.csparam supply={vdd}

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Controls as the control gives them
* idle to 1 us, flush from 1 us, soft reset from 3 us, gate falls at 9 us,
* az at 9.5 us, ref at 10 us
vgate_drive gate_drive 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
vdrain_drive drain_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
vaz_drive az_drive 0 pwl(0 0 1.5u 0 1.501u {vdd} 9.5u {vdd} 9.501u 0)
vref_drive ref_drive 0 pwl(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)
vpd_drive pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xgate_buffer gate_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xdrain_buffer drain_drive 0 0 vlogic vlogic vrst sky130_fd_sc_hd__buf_2
xaz_buffer az_drive 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_drive 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
xpd_buffer pd_drive 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* Reference, bias, photodiode and photocurrent
vref vref_source 0 0.6
rref vref_source vref 10k
vlight light 0 0
xbias nbias 0 bias_reference
xphotodiode vd 0 light photodiode
iphoto vd 0 dc {photocurrent}

* Channel
xdut vdd 0 vrst rst pd vref nbias az ref vd cross channel_az
xcross_load cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

* Charge pulses, 2 fC at 30 us into vd or into the stored gate
* Both stay at zero in the first run, so the later runs differ from it by
* their pulse alone.
ivd_pulse 0 vd dc 0 pwl(0 0 1 0)
iheld_pulse 0 xdut.xcomp.@preamp@held dc 0 pwl(0 0 1 0)

* At the default reltol the latch's edge falls between two 20 ns steps, so
* a crossing is known only to 10 ns, a few percent of a pulse's move. 1e-4
* resolves it to about a nanosecond at no cost in time.
.option reltol=1e-4

.control
save v(rst) v(az) v(ref) v(cross) v(vd) v(xdut.xcomp.p2)
+ v(xdut.xcomp.@preamp@g1) v(xdut.xcomp.@preamp@g2) v(xdut.xcomp.@preamp@held)

* Mid-scale frame
* Each run stops once cross has risen, later than 0.25 us after the ref
* fall, because cross can pulse just after the step while the latch is
* released. Figures go out through print, for its ten digits.
let half = supply / 2
set half_level = $&half
stop when time > 10.25u when v(cross) > $half_level
tran 20n 240u 0 20n
let t_gate = -1
let t_az = -1
let t_ref = -1
let t_cross = -1
meas tran t_gate when v(rst)=$half_level fall=1
meas tran t_az when v(az)=$half_level fall=1
meas tran t_ref when v(ref)=$half_level fall=1
meas tran t_cross when v(cross)=$half_level rise=1 from=10.25u
if t_gate gt 0 and t_az gt t_gate and t_ref gt t_az and t_cross gt t_ref + 0.25u
  let t_before = t_ref - 50n
  let t_after = t_ref + 2u
  let t_slope = t_cross - 2u
  meas tran vd_sampled find v(vd) at=$&t_az
  meas tran vd_crossed find v(vd) when v(cross)=$half_level rise=1 from=10.25u
  meas tran vd_early find v(vd) at=$&t_slope
  meas tran p2_before find v(xdut.xcomp.p2) at=$&t_before
  meas tran p2_after find v(xdut.xcomp.p2) at=$&t_after
  meas tran g2_before find v(xdut.xcomp.@preamp@g2) at=$&t_before
  meas tran g2_after find v(xdut.xcomp.@preamp@g2) at=$&t_after
  meas tran vd_probe find v(vd) at=31.5u
  meas tran g1_probe find v(xdut.xcomp.@preamp@g1) at=31.5u
  meas tran held_probe find v(xdut.xcomp.@preamp@held) at=31.5u
  let gate_fall_s = t_gate
  let az_fall_s = t_az
  let ref_fall_s = t_ref
  let cross_s = t_cross
  let vd_sampled_v = vd_sampled
  let vd_crossed_v = vd_crossed
  let vd_slope_v_per_s = (vd_early - vd_crossed) / 2u
  let p2_before_v = p2_before
  let p2_after_v = p2_after
  let g2_before_v = g2_before
  let g2_after_v = g2_after
  let vd_probe_v = vd_probe
  let g1_probe_v = g1_probe
  let held_probe_v = held_probe
  print gate_fall_s az_fall_s ref_fall_s cross_s vd_sampled_v vd_crossed_v vd_slope_v_per_s
  print p2_before_v p2_after_v g2_before_v g2_after_v vd_probe_v g1_probe_v held_probe_v
end

* Charge into vd
alter @ivd_pulse[pwl] = [ 0 0 30u 0 30.001u 20n 30.1u 20n 30.101u 0 ]
tran 20n 240u 0 20n
let t_cross = -1
meas tran t_cross when v(cross)=$half_level rise=1 from=10.25u
if t_cross gt 10.25u
  meas tran vd_probe find v(vd) at=31.5u
  meas tran g1_probe find v(xdut.xcomp.@preamp@g1) at=31.5u
  let cross_vd_pulse_s = t_cross
  let vd_probe_vd_pulse_v = vd_probe
  let g1_probe_vd_pulse_v = g1_probe
  print cross_vd_pulse_s vd_probe_vd_pulse_v g1_probe_vd_pulse_v
end

* Charge into the stored gate
alter @ivd_pulse[pwl] = [ 0 0 1 0 ]
alter @iheld_pulse[pwl] = [ 0 0 30u 0 30.001u 20n 30.1u 20n 30.101u 0 ]
tran 20n 240u 0 20n
let t_cross = -1
meas tran t_cross when v(cross)=$half_level rise=1 from=10.25u
if t_cross gt 10.25u
  meas tran held_probe find v(xdut.xcomp.@preamp@held) at=31.5u
  let cross_held_pulse_s = t_cross
  let held_probe_held_pulse_v = held_probe
  print cross_held_pulse_s held_probe_held_pulse_v
end
.endc
.end
