* Tomtick reset switch
.subckt reset_switch vrst rst vd vss
* lvt for swing at ss, -20 C, 1.62 V; 4 um2 keeps its VT mismatch near 0.2 % FPN
xreset vrst rst vd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends reset_switch
