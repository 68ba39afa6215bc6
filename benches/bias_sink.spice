* Bench bias sink: kit NMOS mirror pulling the reference current out of ibias
.subckt bias_sink out vss
iref vss nref 0.5u
xref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout out nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_sink

* Bench bias reference for the auto-zero channel, whose sink is its own
.subckt bias_reference nbias vss
iref vss nbias 0.5u
xref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_reference
