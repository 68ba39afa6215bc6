* Tomtick reset switch
.subckt reset_switch vrst rst vd vss
* lvt for swing at ss, -20 C, 1.62 V; 4 um2 keeps its VT mismatch near 0.2 % FPN
* W/L of 0.044 ends the soft reset about 0.1 V lower than a square device, and
* further at 85 C, so the full scale at 1.98 V, 85 C, MIM high fits 255 cycles
xreset vrst rst vd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=9.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends reset_switch
