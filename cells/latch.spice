* Tomtick comparator output latch
.subckt latch vdd vss in pd rst cross
* Every device here is at L = 0.35 um or longer, because at 0.15 um one off PMOS
* leaks tens of nA at ff, 85 C.

* input enable, low in power-down and while cleared
xenp1 enable_p pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenp2 enable rst enable_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn1 enable pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenn2 enable rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisp disable enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdisn disable enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input parked on vss in power-down, since the gain stage leaves it floating
xpark in pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gated input inverter
xinvp1 inv_p in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xinvp2 state disable inv_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xinvn2 state enable inv_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn1 inv_n in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* positive feedback: full inverter forward, long weak keeper back so the
* input inverter always wins at ss, -20 C
xfwdp back state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfwdn back state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepp state back vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepn state back vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear to not crossed
xclear state rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output driver
xoutp cross back vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1
xoutn cross back vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends latch
