* Tomtick comparator gain stage
.subckt gain_stage vdd vss in vbp out
* 1 uA load, two units of the bias diode
xload1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common source at the mirror diode's current density, so it trips near the
* balanced preamp output; small, since its gate loads the preamp output
xamp out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gain_stage
