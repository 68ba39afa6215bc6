* Tomtick comparator preamplifier
.subckt preamp vdd vss inp inn vbp out
* tail, four units of the bias diode for 2 uA: the pair's gm sets the
* response on a slow ramp, where the output node starts clipped
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 20 um2 a side as two units for the ABBA layout; wells on the tail
* Each unit is drawn as two 5 um fingers around one drain, which halves the
* drain junction on the output node, and its areas here are the drawn ones.
xinp1 out inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinp2 out inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinn1 mirror inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinn2 mirror inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16

* mirror load, 10 um2 a side, long for a low gm3/gm1
xdiode1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload1 out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends preamp
