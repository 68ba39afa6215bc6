Tomtick model block run: auto-zero comparator's trip against its sampled level, delay, coupling and drift
* The runner puts the kit header, the cells, the auto-zero channel and the
* bias reference ahead of this text, with the params start (vd's level
* before its fall, V) and slope (the fall of vd at mid-scale, V/s). The
* channel's vd is driven through 10 kOhm with its reset switch off, so the
* comparator sees the channel's own node capacitances but not the kick.

* Channel
xdut vdd 0 vrst rst pd vref nbias az ref vd cross channel_az
xbias nbias 0 bias_reference

* ngspice puts gmin across every junction, which on a floating gate is a
* leak as large as the drift measured here, so it is set 1000 times lower.
.option gmin=1e-15

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Sample and step
* az falls at 1.5 us and ref at 2 us through kit buffers. The reset gate
* stays low, so the latch is held clear by ref alone.
vaz_drive az_drive 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vref_drive ref_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xaz_buffer az_drive 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_drive 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
xcross_load cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2
vrst rst 0 0
vpd pd 0 0
vdrain vrst 0 {vdd}

* Input
* vd falls at the param slope from 1 us, through the sample and the step,
* to past the trip, as a pixel's node does in a frame.
vin in 0 pwl(0 {start} 1u {start} 200u {start - slope * 199u})
rin in vd 10k

vref vref_source 0 0.6
rref vref_source vref 10k

.control
save v(vdd) v(vd) v(cross) v(az) v(ref) v(xdut.xcomp.@preamp@g1) v(xdut.xcomp.@preamp@g2)

* Trip at the mid-scale slope, and the couplings
let t_stop = 1u + 0.72 / slope
tran 10n $&t_stop 0 50n
let half = v(vdd)[0] / 2
let t_az = -1
let t_ref = -1
let t_trip = -1
meas tran t_az when v(az)=$&half fall=1
meas tran t_ref when v(ref)=$&half fall=1
meas tran t_trip when v(cross)=$&half rise=1 from=3u
meas tran vd_sampled find v(vd) at=$&t_az
meas tran vd_trip find v(vd) at=$&t_trip
let trip_seconds = t_trip - t_ref
echo "sampled_v = $&vd_sampled"
echo "trip_v = $&vd_trip"
echo "trip_seconds = $&trip_seconds"

* k1 is g1's follow of vd once the step has settled, and k2 is g2's fall
* over the step of p2 from vref to vss. g1's own move across the step, less
* its follow of vd, is the tail's kick onto it.
let t_follow_start = t_ref + 2u
let t_follow_end = t_ref + 20u
meas tran g1_early find v(xdut.xcomp.@preamp@g1) at=$&t_follow_start
meas tran g1_late find v(xdut.xcomp.@preamp@g1) at=$&t_follow_end
meas tran vd_early find v(vd) at=$&t_follow_start
meas tran vd_late find v(vd) at=$&t_follow_end
let coupling_input = (g1_early - g1_late) / (vd_early - vd_late)
echo "coupling_input = $&coupling_input"
let t_step_before = t_ref - 20n
let t_step_after = t_ref + 300n
meas tran g1_before find v(xdut.xcomp.@preamp@g1) at=$&t_step_before
meas tran g1_after find v(xdut.xcomp.@preamp@g1) at=$&t_step_after
meas tran g2_before find v(xdut.xcomp.@preamp@g2) at=$&t_step_before
meas tran g2_after find v(xdut.xcomp.@preamp@g2) at=$&t_step_after
meas tran vd_before find v(vd) at=$&t_step_before
meas tran vd_after find v(vd) at=$&t_step_after
let coupling_reference = (g2_before - g2_after) / 0.6
let gate_kick = (g1_after - g1_before) - coupling_input * (vd_after - vd_before)
echo "coupling_reference = $&coupling_reference"
echo "gate_kick_v = $&gate_kick"

* Trip at twice the slope
* The two trips part the static threshold from the delay.
let fast_end = start - 2 * slope * 199u
alter @vin[pwl] = [ 0 $&start 1u $&start 200u $&fast_end ]
let t_stop = 1u + 0.36 / slope
tran 10n $&t_stop 0 50n
let half = v(vdd)[0] / 2
let t_az = -1
let t_ref = -1
let t_trip = -1
meas tran t_az when v(az)=$&half fall=1
meas tran t_ref when v(ref)=$&half fall=1
meas tran t_trip when v(cross)=$&half rise=1 from=3u
meas tran vd_sampled_fast find v(vd) at=$&t_az
echo "sampled_fast_v = $&vd_sampled_fast"
meas tran vd_trip_fast find v(vd) at=$&t_trip
let trip_seconds_fast = t_trip - t_ref
echo "trip_fast_v = $&vd_trip_fast"
echo "trip_seconds_fast = $&trip_seconds_fast"

* Drift of the gates
* vd holds at its sampled level, so the preamplifier stays clipped as in a
* dark frame. The gates settle for tens of microseconds after the step,
* which the trips above hold, so the drift is read from 55 us to 250 us
* after it.
alter @vin[pwl] = [ 0 $&start 255u $&start ]
tran 20n 255u 0 200n
meas tran g1_start find v(xdut.xcomp.@preamp@g1) at=57u
meas tran g2_start find v(xdut.xcomp.@preamp@g2) at=57u
meas tran g1_end find v(xdut.xcomp.@preamp@g1) at=252u
meas tran g2_end find v(xdut.xcomp.@preamp@g2) at=252u
let drift = ((g1_end - g2_end) - (g1_start - g2_start)) / 195u
echo "gate_drift_v_per_s = $&drift"
.endc
.end
