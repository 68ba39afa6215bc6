* Tomtick comparator gain stage
.subckt gain_stage vdd vss in vbp out
* 1 uA load, two units of the bias diode
xload1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common source, twice the mirror diode's W/L so it trips near the balanced preamp output
xamp out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_out out vss 1f
.ends gain_stage
