* Tomtick comparator bias mirror
.subckt bias_mirror vdd ibias pd vbp vss
* reference diode, one unit of the tail and load mirrors
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass to the bench sink while awake; every switch here at L = 0.35 um for
* low leakage at ff, 85 C
xpass vbp pdb ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down: sink parked on vss, vbp to vdd
xpark ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* local pd inverter
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias_mirror
