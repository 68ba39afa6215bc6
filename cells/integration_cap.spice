* Tomtick integration capacitor
.subckt integration_cap vd vss
* 10 x 10 um MIM, about 200 fF, top plate on vd
xcap vd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends integration_cap
