Tomtick comparator response on a 2 mV/us falling ramp from its own threshold
.include ../cells/comparator.spice
.include bias_sink.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 pwl(0 0 0.5u 0 0.51u {vdd} 1.5u {vdd} 1.51u 0)
rin in inp 10k
vref vrefsrc 0 0.3
rref vrefsrc inn 10k
xsink ibias 0 bias_sink
xdut vdd 0 inp inn ibias pd rst cross comparator
xload cross 0 0 vdd vdd loadout sky130_fd_sc_hd__buf_2

* threshold sweep, then a ramp that starts 25 mV above this sample's own
* threshold and is rewritten once the sweep has found it
vin in 0 dc 0.32 pwl(0 0.325 3u 0.325 18u 0.295)

.save v(inp) v(cross) v(vdd)
.control
dc vin 0.32 0.28 -0.1m
let half = v(vdd)[0] / 2
meas dc vtrip find v(inp) when v(cross)=$&half cross=1
set threshold = $&vtrip
let ramp_top = vtrip + 0.025
let ramp_end = vtrip - 0.005
alter @vin[pwl] = [ 0 $&ramp_top 3u $&ramp_top 18u $&ramp_end ]
tran 2n 18u 0 5n
let top = 0.9 * v(vdd)[0]
meas tran t_threshold when v(inp)=$threshold fall=1
meas tran t_full when v(cross)=$&top rise=1
let delay_ns = (t_full - t_threshold) * 1e9
let threshold_mv = ($threshold - 0.3) * 1e3
print delay_ns threshold_mv
.endc
.end
