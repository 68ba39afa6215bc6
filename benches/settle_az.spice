Tomtick auto-zero settling, headroom while auto-zeroed, and gate drift over a dark frame
.include ../cells/comparator_az.spice
.include bias_sink.spice

* ngspice puts gmin across every junction, which on a floating gate is a leak
* of about 1 pA per volt, as large as the drift this bench measures, so it is
* set 1000 times lower here.
.option gmin=1e-15

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Wake-up and auto-zero as the control drives them
* The operating point is powered down. pd falls and ref rises at 1 us, az
* rises at 1.5 us, rst falls at 9 us, az at 9.5 us and ref at 10 us, then
* vd holds still for a dark frame with the preamplifier output clipped.
vpd_drive pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrst_drive rst_drive 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
vaz_drive az_drive 0 pwl(0 0 1.5u 0 1.501u {vdd} 9.5u {vdd} 9.501u 0)
vref_drive ref_drive 0 pwl(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)
xpd_buffer pd_drive 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2
xrst_buffer rst_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xaz_buffer az_drive 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_drive 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2

* Input, reference and bias
vin in 0 1.0
rin in inp 10k
vref vref_source 0 0.6
rref vref_source vref 10k
xsink ibias 0 bias_sink

xdut vdd 0 inp vref ibias pd rst az ref cross comparator_az
xload cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

* Tail probe
* A copy of one tail unit at the tail's own gate and drain, through
* unloading sources, since the extracted comparator's devices carry no names
* to probe. The rows that use it run without mismatch.
eprobe_gate probe_gate 0 xdut.vbp 0 1
eprobe_drain probe_drain 0 xdut.xpre.tail 0 1
xprobe probe_drain probe_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vdd) v(az) v(cross) v(xdut.xpre.g1) v(xdut.xpre.g2) v(xdut.xpre.tail) v(xdut.xpre.held)
+ @m.xprobe.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe.msky130_fd_pr__pfet_01v8[id]
tran 10n 275u 0 50n

let supply = v(vdd)[0]
let half = supply / 2
let t_az = -1
let t_az_rise = -1
meas tran t_az_rise when v(az)=$&half rise=1
meas tran t_az when v(az)=$&half fall=1

if t_az gt t_az_rise and t_az_rise gt 0
  * Settling over the last microsecond before the sample
  let t_final = t_az - 20n
  let t_last = t_az - 1u
  meas tran g1_final find v(xdut.xpre.g1) at=$&t_final
  meas tran g2_final find v(xdut.xpre.g2) at=$&t_final
  meas tran g1_high max v(xdut.xpre.g1) from=$&t_last to=$&t_final
  meas tran g1_low min v(xdut.xpre.g1) from=$&t_last to=$&t_final
  meas tran g2_high max v(xdut.xpre.g2) from=$&t_last to=$&t_final
  meas tran g2_low min v(xdut.xpre.g2) from=$&t_last to=$&t_final
  let settle = max(max(g1_high - g1_final, g1_final - g1_low), max(g2_high - g2_final, g2_final - g2_low))
  let settle_mv = settle * 1e3
  echo "settle_mv = $&settle_mv"

  * Reversals about the final level
  * A gate that approaches from one side crosses only that side's 0.1 mV
  * band edge. Crossing both edges is a reversal.
  let t_from = t_az_rise + 100n
  let window = (time gt t_from) * (time lt t_final)
  let deviation1 = v(xdut.xpre.g1) - g1_final
  let deviation2 = v(xdut.xpre.g2) - g2_final
  let above1 = (deviation1 gt 0.1m) * window
  let below1 = (deviation1 lt -0.1m) * window
  let above2 = (deviation2 gt 0.1m) * window
  let below2 = (deviation2 lt -0.1m) * window
  let points = length(above1)
  let edges = vector(4) * 0
  let index = 1
  while index lt points
    let edges[0] = edges[0] + abs(above1[index] - above1[index - 1])
    let edges[1] = edges[1] + abs(below1[index] - below1[index - 1])
    let edges[2] = edges[2] + abs(above2[index] - above2[index - 1])
    let edges[3] = edges[3] + abs(below2[index] - below2[index - 1])
    let index = index + 1
  end
  let reversals = floor(min(edges[0], edges[1]) / 2 + 0.5) + floor(min(edges[2], edges[3]) / 2 + 0.5)
  echo "reversals = $&reversals"

  * Headroom while auto-zeroed, against the integrating tail
  meas tran tail_az find v(xdut.xpre.tail) at=$&t_final
  meas tran vdsat_az find @m.xprobe.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_final
  let tail_margin_v = supply - tail_az - abs(vdsat_az)
  echo "tail_margin_v = $&tail_margin_v"
  let tail_current = 4 * @m.xprobe.msky130_fd_pr__pfet_01v8[id]
  let t_integrating = t_az + 20u
  meas tran current_az find tail_current at=$&t_final
  meas tran current_integrating find tail_current at=$&t_integrating
  let pair_current_error_pct = 100 * abs(current_az - current_integrating) / abs(current_integrating)
  echo "pair_current_error_pct = $&pair_current_error_pct"

  * Drift of g1 - g2 over a dark frame, preamplifier output clipped
  let t_start = t_az + 10u
  let t_end = t_start + 255u
  meas tran g1_start find v(xdut.xpre.g1) at=$&t_start
  meas tran g2_start find v(xdut.xpre.g2) at=$&t_start
  meas tran g1_end find v(xdut.xpre.g1) at=$&t_end
  meas tran g2_end find v(xdut.xpre.g2) at=$&t_end
  meas tran cross_dark_v max v(cross) from=$&t_start to=$&t_end
  let drift_mv = abs((g1_end - g2_end) - (g1_start - g2_start)) * 1e3
  let g1_drift_mv = (g1_end - g1_start) * 1e3
  echo "drift_mv = $&drift_mv"
  echo "g1_drift_mv = $&g1_drift_mv"
end
.endc
.end
