Tomtick auto-zero comparator response on a 2 mV/us ramp from its own threshold
.include ../cells/comparator_az.spice
.include bias_sink.spice

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Sample and step, as in the offset bench
vrst_drive rst_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vaz_drive az_drive 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vref_drive ref_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
xrst_buffer rst_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xaz_buffer az_drive 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_drive 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
vpd pd 0 0

* Input
* The ramp runs from 20 mV above the nominal trip; the holds below rewrite
* the source to step to one level after the sample and stay there.
vin in 0 pwl(0 1.0 2u 1.0 4u 0.42 34u 0.36)
rin in inp 10k

* Reference and bias
vref vref_source 0 0.6
rref vref_source vref 10k
xsink ibias 0 bias_sink

xdut vdd 0 inp vref ibias pd rst az ref cross comparator_az
xload cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(inp) v(cross)
tran 5n 34u 0 10n
let supply = v(vdd)[0]
let half = supply / 2
let top = 0.9 * supply
let t_full = -1
let t_ramp = 4u
meas tran cross_at_ramp_v find v(cross) at=$&t_ramp
meas tran t_full when v(cross)=$&top rise=1 from=$&t_ramp
meas tran vd_full find v(inp) at=$&t_full
set ramp_ok = 0
set half_supply = "$&half"
set ramp_full = "$&t_full"
if t_full gt 0 and cross_at_ramp_v lt half
  set ramp_ok = 1
end

* Threshold by bisection on held levels
* A level is below the threshold when cross reaches half the supply within
* 10 us of holding it. The bracket starts at the ramp's trip, which lies
* below the threshold by the delay, and 4 mV above it. Each hold is a new
* plot, so the bracket is kept in variables.
set below = "$&vd_full"
let above = vd_full + 4m
set above = "$&above"
foreach hold 1 2 3 4 5 6 7 8 9
  let level = ($below + $above) / 2
  set level = "$&level"
  alter @vin[pwl] = [ 0 1.0 2u 1.0 4u $level 14u $level ]
  tran 5n 14u 0 20n
  let crossed = -1
  meas tran crossed max v(cross) from=4u to=14u
  if crossed gt $half_supply
    set below = "$level"
  else
    set above = "$level"
  end
end

* Ramp crossing of that threshold
if $ramp_ok eq 1
  let threshold = ($below + $above) / 2
  let t_threshold = 4u + (0.42 - threshold) / 2e3
  let delay_ns = ($ramp_full - t_threshold) * 1e9
  let threshold_mv = (threshold - 0.4) * 1e3
  echo "delay_ns = $&delay_ns"
  echo "threshold_mv = $&threshold_mv"
end
.endc
.end
