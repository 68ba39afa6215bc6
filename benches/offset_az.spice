Tomtick auto-zero comparator, trip against the sampled level at 2 mV/us
.include ../cells/comparator_az.spice
.include bias_sink.spice

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Sample and step
* The operating point is taken auto-zeroed. rst falls at 1 us, az at 1.5 us
* and ref at 2 us, each through a kit buffer as the control drives them.
vrst_drive rst_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vaz_drive az_drive 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vref_drive ref_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xrst_buffer rst_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xaz_buffer az_drive 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_drive 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
vpd pd 0 0

* Input
* vd falls at 20 mV/us through the sample and up to the step, so the pair
* passes its balance while the latch must still be held clear. After the
* step it runs fast to 20 mV above the nominal trip and then at 2 mV/us.
.param start=1.0 slope=20m step_time=2u
.param sampled={start - slope * 0.5}
.param approach={sampled - 0.58}
.param finish={sampled - 0.64}
vin in 0 pwl(0 {start} 1u {start} 2u {sampled - slope * 0.5}
+ 4u {approach} 34u {finish})
rin in inp 10k

* Reference and bias
vref vref_source 0 0.6
rref vref_source vref 10k
xsink ibias 0 bias_sink

xdut vdd 0 inp vref ibias pd rst az ref cross comparator_az
xload cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(inp) v(cross) v(az) v(ref) v(rst) v(xdut.clear) v(xdut.xpre.g1) v(xdut.xpre.g2)
+ v(xdut.xpre.tail) v(xdut.xpre.inp_drain) v(xdut.xpre.inn_drain)
tran 5n 34u 0 20n

let half = v(vdd)[0] / 2

* Sampled level and latch before the step
let t_az = -1
let t_ref = -1
meas tran t_az when v(az)=$&half fall=1
meas tran t_ref when v(ref)=$&half fall=1
meas tran vd_sampled find v(inp) at=$&t_az
meas tran cross_before_step_v max v(cross) from=0.5u to=$&t_ref
let t_settled = t_ref + 1u
let t_release = -1
meas tran t_release when v(xdut.clear)=$&half fall=1
let release_ns = (t_release - t_ref) * 1e9
echo "release_ns = $&release_ns"
meas tran cross_after_step_v max v(cross) from=$&t_ref to=$&t_settled

* Trip
let t_ramp = 4u
meas tran cross_at_ramp_v find v(cross) at=$&t_ramp
let t_trip = -1
meas tran t_trip when v(cross)=$&half rise=1 from=$&t_ramp
if t_trip gt 0 and t_az gt 0 and t_ref gt t_az and cross_at_ramp_v lt half
  meas tran vd_trip find v(inp) at=$&t_trip
  meas tran g1_trip find v(xdut.xpre.g1) at=$&t_trip
  meas tran g2_trip find v(xdut.xpre.g2) at=$&t_trip
  meas tran tail_trip find v(xdut.xpre.tail) at=$&t_trip
  meas tran inp_drain_trip find v(xdut.xpre.inp_drain) at=$&t_trip
  meas tran inn_drain_trip find v(xdut.xpre.inn_drain) at=$&t_trip
  let vdr_v = vd_sampled - vd_trip
  let vos_mv = (vdr_v - 0.6) * 1e3
  let gate_trip_v = min(g1_trip, g2_trip)
  let pair_vsd_trip_v = tail_trip - max(inp_drain_trip, inn_drain_trip)
  echo "vdr_v = $&vdr_v"
  echo "vos_mv = $&vos_mv"
  echo "gate_trip_v = $&gate_trip_v"
  echo "pair_vsd_trip_v = $&pair_vsd_trip_v"
end
echo "cross_before_step_v = $&cross_before_step_v"
echo "cross_after_step_v = $&cross_after_step_v"
.endc
.end
