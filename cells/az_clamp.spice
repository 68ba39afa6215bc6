* Tomtick anti-eclipse clamp: holds vd up while ref is high
.subckt az_clamp vdd vss vrst ref vd
* Junction areas are the drawn ones. A stripe shared by two neighbours
* counts half to each.
* clamp, from the reset drain line like the reset switch, so a bright
* pixel's current stays out of vdd
xclamp vrst clamp_gate vd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp gate, two diodes above vss while ref is high
* The clamp sits one VGS below the stack, 0.62 to 0.71 V over the corners at
* 6 uA, which is below every sampled level of a pixel in range and leaves the
* brightest pixel a trip level above the reset switch's own clamp below 0 V.
xdiode_top clamp_gate clamp_gate stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.061 as=0.061 pd=0.71 ps=0.71
xdiode_bottom stack stack vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.061 as=0.122 pd=0.71 ps=1.42
xfeed feed ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71
xfeed_resistor clamp_gate vss feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.061 pd=1.42 ps=0.71
xrelease clamp_gate ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71

* ref inverter
xinvp ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.061 pd=1.42 ps=0.71
xinvn ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.061 pd=1.42 ps=0.71
.ends az_clamp
