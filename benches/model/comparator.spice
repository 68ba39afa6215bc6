Tomtick model block run: comparator threshold and its delay at the mid-scale slope
* The runner puts the kit header, the cells and the bias sink ahead of this
* text, with the param slope (V/s, the fall of vd at mid-scale).

vdd vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 pwl(0 0 0.5u 0 0.51u {vdd} 1.5u {vdd} 1.51u 0)
rin in inp 10k
vref vrefsrc 0 0.3
rref vrefsrc inn 10k
xsink ibias 0 bias_sink
xdut vdd 0 inp inn ibias pd rst cross comparator
xload cross 0 0 vdd vdd loadout sky130_fd_sc_hd__buf_2
vin in 0 dc 0.32 pwl(0 0.325 3u 0.325 18u 0.295)

.control
save v(inp) v(cross) v(vdd)

* Threshold, falling DC sweeps
* Each sweep finds the threshold within its step and the next one resolves it
* there. A comparator tens of millivolts off is measured as well as a good
* one, in a third of the points of one fine sweep.
dc vin 0.42 0.18 -4m
let half = v(vdd)[0] / 2
meas dc coarse find v(inp) when v(cross)=$&half cross=1
let medium_top = coarse + 5m
let medium_bottom = coarse - 5m
dc vin $&medium_top $&medium_bottom -0.5m
let half = v(vdd)[0] / 2
meas dc medium find v(inp) when v(cross)=$&half cross=1
let fine_top = medium + 0.75m
let fine_bottom = medium - 0.75m
dc vin $&fine_top $&fine_bottom -0.05m
let half = v(vdd)[0] / 2
meas dc trip find v(inp) when v(cross)=$&half cross=1
let vtrip = trip
echo "threshold_v = $&vtrip"
set threshold = $&vtrip
let ramp_top = vtrip + 0.025
set top_level = $&ramp_top

* Delay on a ramp from 25 mV above the threshold
* The ramp runs 25 mV to the threshold and then long enough past it for the
* slowest expected response of a few hundred ns.
let t_cross = 3u + 0.025 / slope
let t_end = t_cross + 2u
let ramp_end = $top_level - slope * (t_end - 3u)
alter @vin[pwl] = [ 0 $top_level 3u $top_level $&t_end $&ramp_end ]
tran 2n $&t_end 0 5n
* The control's input bridge switches at half the supply, so the delay that
* counts is to there, not to the full level of the response row.
let half = v(vdd)[0] / 2
meas tran t_threshold when v(inp)=$threshold fall=1
meas tran t_seen when v(cross)=$&half rise=1
let delay_s = t_seen - t_threshold
echo "delay_s = $&delay_s"
.endc
.end
