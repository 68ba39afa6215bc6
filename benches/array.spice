Tomtick column array, droop of a shared ground return in both modes
.include ../cells/channel.spice
.include ../cells/channel_az.spice
.include photodiode.spice
.include bias_sink.spice
.include frame_source.spice
.include array_column.spice

* Photocurrents
* The mid-scale channel takes the current of code 128 in its own mode, and a
* bright neighbour that of code 8. qfs_az is our estimate for this bench, CD
* times the 0.6 V step less the column ground at the sample, which puts the
* mid-scale decision about 127 cycles after the gate fall at tt.
.param qfs_spec=280f qfs_az=190f
.param fclk=1meg light_sensitivity=1p
.param light_spec_mid={qfs_spec * fclk / 128 / light_sensitivity}
.param light_spec_bright={qfs_spec * fclk / 8 / light_sensitivity}
.param light_az_mid={qfs_az * fclk / 128 / light_sensitivity}
.param light_az_bright={qfs_az * fclk / 8 / light_sensitivity}
.csparam supply={vdd}
.csparam clock_rate={fclk}

* Shared ground return
* One high-resistance poly resistor for each group of three channels, about
* 8.9 kOhm at tt (1 kOhm for each um of length and 1 kOhm of heads). A channel
* draws 2.4 uA awake (2.8 uA in auto-zero mode), so the column ground moves by
* 65 mV between all awake and all asleep, and by more than 50 mV with the
* resistor at its low corner.
.param ground_length=8

* XSPICE cuts trtol to 1 when A devices are present, which doubles the run
* time here. We set it back to 7, because the droop is a difference within
* one run, and it moved by 0.03 LSB between the two settings.
.option xtrtol=7

* Supplies, references and light
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vref_spec vref_spec 0 0.3
vref_az vref_az 0 0.6
vdark dark 0 0
vspec_mid spec_mid 0 {light_spec_mid}
vspec_bright spec_bright 0 {light_spec_bright}
vaz_mid az_mid 0 {light_az_mid}
vaz_bright az_bright 0 {light_az_bright}

* Frame timing, one frame, and the array's control lines
xsource clk_source rst_n_source start_source 0 unused_light vlogic 0 frame_source
xclk_buffer clk_source 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2
xstart_buffer start_source 0 0 vlogic vlogic start sky130_fd_sc_hd__buf_2
xrst_buffer rst_n_source 0 0 vlogic vlogic rst_n sky130_fd_sc_hd__buf_2

* Specified mode, neighbours dark
xground_spec_dark ground_spec_dark 0 0 sky130_fd_pr__res_high_po_0p35 l={ground_length}
xspec_dark_left vdd vlogic ground_spec_dark vref_spec dark clk start rst_n spec_column
+ place=1 library="./array_control_1.so"
xspec_dark_mid vdd vlogic ground_spec_dark vref_spec spec_mid clk start rst_n spec_column
+ place=2 library="./array_control_2.so"
xspec_dark_right vdd vlogic ground_spec_dark vref_spec dark clk start rst_n spec_column
+ place=3 library="./array_control_3.so"

* Specified mode, neighbours bright
xground_spec_bright ground_spec_bright 0 0 sky130_fd_pr__res_high_po_0p35 l={ground_length}
xspec_bright_left vdd vlogic ground_spec_bright vref_spec spec_bright clk start rst_n spec_column
+ place=4 library="./array_control_4.so"
xspec_bright_mid vdd vlogic ground_spec_bright vref_spec spec_mid clk start rst_n spec_column
+ place=5 library="./array_control_5.so"
xspec_bright_right vdd vlogic ground_spec_bright vref_spec spec_bright clk start rst_n spec_column
+ place=6 library="./array_control_6.so"

* Auto-zero mode, neighbours dark
xground_az_dark ground_az_dark 0 0 sky130_fd_pr__res_high_po_0p35 l={ground_length}
xaz_dark_left vdd vlogic ground_az_dark vref_az dark clk start rst_n az_column
+ place=7 library="./array_control_7.so"
xaz_dark_mid vdd vlogic ground_az_dark vref_az az_mid clk start rst_n az_column
+ place=8 library="./array_control_8.so"
xaz_dark_right vdd vlogic ground_az_dark vref_az dark clk start rst_n az_column
+ place=9 library="./array_control_9.so"

* Auto-zero mode, neighbours bright
xground_az_bright ground_az_bright 0 0 sky130_fd_pr__res_high_po_0p35 l={ground_length}
xaz_bright_left vdd vlogic ground_az_bright vref_az az_bright clk start rst_n az_column
+ place=10 library="./array_control_10.so"
xaz_bright_mid vdd vlogic ground_az_bright vref_az az_mid clk start rst_n az_column
+ place=11 library="./array_control_11.so"
xaz_bright_right vdd vlogic ground_az_bright vref_az az_bright clk start rst_n az_column
+ place=12 library="./array_control_12.so"

* Starting state
* The control holds az low at time zero, so the two gates of every auto-zero
* pair float at one level and the operating point fails gmin and source
* stepping; ngspice's transient fallback finds it, as the run log shows. The
* flush sets both gates, and the sequence checks below show every channel in
* step. The gates carry no .ic, because the extracted comparator names them
* otherwise and an .ic on a missing node voids the run.

* Run monitor, high once every mid-scale channel holds its code
bfinished finished 0 v = {vdd}
+ * u(v(xspec_dark_mid.done) - {vdd / 2}) * u(v(xspec_bright_mid.done) - {vdd / 2})
+ * u(v(xaz_dark_mid.done) - {vdd / 2}) * u(v(xaz_bright_mid.done) - {vdd / 2})

.control
* Logic libraries
* d_cosim loads its library when the transient starts, so copies made here
* are in time.
foreach place 1 2 3 4 5 6 7 8 9 10 11 12
  shell cp $ROOT/build/cosim/tomtick_cosim.so array_control_{$place}.so
end

save finished ground_spec_dark ground_spec_bright ground_az_dark ground_az_bright
foreach group spec_dark spec_bright az_dark az_bright
  foreach side left mid right
    save x{$group}_{$side}.reset_gate x{$group}_{$side}.cross x{$group}_{$side}.pd
  end
end
foreach group az_dark az_bright
  foreach side left mid right
    save x{$group}_{$side}.az x{$group}_{$side}.ref
  end
end

let half = supply / 2
let period = 1 / clock_rate

* Run to two cycles after the last mid-scale code is held
* The stop time only bounds a channel that never decides.
stop when v(finished) gt $&half
tran 20n 200u 0 200n
let t_end = time[length(time) - 1] + 2 * period
delete all
stop when time gt $&t_end
resume
let t_stop = time[length(time) - 1]

* Control sequence of every channel
* Every meas starts from -1, so a failed one shows. reset_gate falls once in
* the frame, at E0, and it must fall on the same edge in every channel. In
* auto-zero mode az falls half a cycle later and ref one cycle later.
let faults = 0
let e0 = -1
meas tran e0 when v(xspec_dark_mid.reset_gate)=$&half fall=last
foreach group spec_dark spec_bright az_dark az_bright
  foreach side left mid right
    let t_gate_low = -1
    meas tran t_gate_low when v(x{$group}_{$side}.reset_gate)=$&half fall=last
    if abs(t_gate_low - e0) gt period / 20 or e0 lt 0
      let faults = faults + 1
    end
  end
end
foreach group az_dark az_bright
  foreach side left mid right
    let t_az_low = -1
    let t_ref_low = -1
    meas tran t_az_low when v(x{$group}_{$side}.az)=$&half fall=last
    meas tran t_ref_low when v(x{$group}_{$side}.ref)=$&half fall=last
    if abs(t_az_low - e0 - period / 2) gt period / 20 or abs(t_ref_low - e0 - period) gt period / 20
      let faults = faults + 1
    end
  end
end

* Decisions
* cross is held clear up to E0 (up to the step in auto-zero mode), so its
* first rise after E0 is the decision. On the shared ground a comparator can
* chatter for a while after that, because its own current steps when it
* trips. pd must rise on the second clock edge after the first edge that
* finds cross high, two to three cycles after that rise.
* Only lit channels are measured here, since signoff voids a run on a meas
* that finds nothing.
foreach channel spec_dark_mid spec_bright_mid az_dark_mid az_bright_mid
+ spec_bright_left spec_bright_right az_bright_left az_bright_right
  let t_first = -1
  let t_last = -1
  let t_sleep = -1
  meas tran t_first when v(x{$channel}.cross)=$&half rise=1 from=$&e0
  meas tran t_sleep when v(x{$channel}.pd)=$&half rise=1 from=$&e0
  if t_first gt e0 and t_sleep gt t_first
    meas tran t_last when v(x{$channel}.cross)=$&half rise=last to=$&t_sleep
  end
  * When cross has fallen again across that edge the control acts on a
  * later rise, so pd must rise at least 1.9 cycles after the first rise and
  * at most 3.2 after the last. The last rise can be measured 0.1 ps before
  * the first.
  if t_last gt t_first - 1e-9 and t_first gt e0
    let lag_first = (t_sleep - t_first) / period
    let lag_last = (t_sleep - t_last) / period
    if lag_first lt 1.9 or lag_last gt 3.2
      let faults = faults + 1
    end
  else
    let faults = faults + 1
  end
  let first_{$channel} = t_first
  let settle_{$channel} = t_last - t_first
  let sleep_{$channel} = t_sleep
end

* Dark neighbours stay awake and undecided to the end of the run
foreach channel spec_dark_left spec_dark_right az_dark_left az_dark_right
  let cross_max = supply
  let pd_max = supply
  let t_from = e0 + period
  meas tran cross_max max v(x{$channel}.cross) from=$&t_from to=$&t_stop
  meas tran pd_max max v(x{$channel}.pd) from=$&t_from to=$&t_stop
  if cross_max gt half or pd_max gt half
    let faults = faults + 1
  end
end
echo "sequence_faults = $&faults"

* Ground levels
* All awake over the ten cycles before the mid-scale decision with the
* neighbours dark, all asleep after every channel has decided with the
* neighbours bright.
foreach mode spec az
  let ground_awake = -1
  let ground_asleep = -1
  let t_from = first_{$mode}_dark_mid - 10 * period
  let t_to = first_{$mode}_dark_mid - period
  if t_from gt e0
    meas tran ground_awake avg v(ground_{$mode}_dark) from=$&t_from to=$&t_to
  end
  let t_from = sleep_{$mode}_bright_mid + period / 2
  if t_from gt e0 and t_from lt t_stop
    meas tran ground_asleep avg v(ground_{$mode}_bright) from=$&t_from to=$&t_stop
  end
  let ground_awake_{$mode} = ground_awake
  let ground_asleep_{$mode} = ground_asleep
end

* Figures
* Crossing times are from the fall of reset_gate, in us, so in LSB as well.
if faults eq 0 and ground_awake_spec gt 0 and ground_awake_az gt 0
+ and ground_asleep_spec gt -1 and ground_asleep_az gt -1
  let cross_spec_dark_us = (first_spec_dark_mid - e0) * 1e6
  let cross_spec_bright_us = (first_spec_bright_mid - e0) * 1e6
  let cross_az_dark_us = (first_az_dark_mid - e0) * 1e6
  let cross_az_bright_us = (first_az_bright_mid - e0) * 1e6
  let droop_spec_lsb = abs(cross_spec_bright_us - cross_spec_dark_us) * 1e-6 / period
  let droop_az_lsb = abs(cross_az_bright_us - cross_az_dark_us) * 1e-6 / period
  let swing_spec_mv = (ground_awake_spec - ground_asleep_spec) * 1e3
  let swing_az_mv = (ground_awake_az - ground_asleep_az) * 1e3
  compose swings values $&swing_spec_mv $&swing_az_mv
  let ground_swing_mv = vecmin(swings)
  compose neighbours values $&first_spec_bright_left $&first_spec_bright_right
  let neighbour_spec_us = (vecmax(neighbours) - e0) * 1e6
  compose neighbours values $&first_az_bright_left $&first_az_bright_right
  let neighbour_az_us = (vecmax(neighbours) - e0) * 1e6
  compose settles values $&settle_spec_dark_mid $&settle_spec_bright_mid
  let chatter_spec_us = vecmax(settles) * 1e6
  compose settles values $&settle_az_dark_mid $&settle_az_bright_mid
  let chatter_az_us = vecmax(settles) * 1e6
  echo "cross_spec_dark_us = $&cross_spec_dark_us"
  echo "cross_spec_bright_us = $&cross_spec_bright_us"
  echo "cross_az_dark_us = $&cross_az_dark_us"
  echo "cross_az_bright_us = $&cross_az_bright_us"
  echo "neighbour_spec_us = $&neighbour_spec_us"
  echo "neighbour_az_us = $&neighbour_az_us"
  echo "chatter_spec_us = $&chatter_spec_us"
  echo "chatter_az_us = $&chatter_az_us"
  echo "swing_spec_mv = $&swing_spec_mv"
  echo "swing_az_mv = $&swing_az_mv"
  echo "ground_swing_mv = $&ground_swing_mv"
  echo "droop_spec_lsb = $&droop_spec_lsb"
  echo "droop_az_lsb = $&droop_az_lsb"
end
.endc
.end
