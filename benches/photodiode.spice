* Photodiode bench model: kit n+/p-well junction with dark current and photocurrent
.subckt photodiode vd vss light
.param idark27=10f sensitivity=1p
* 4 x 4 um junction for its capacitance and its forward clamp below 0 V. The
* sidewall is left out because the kit's sidewall charge steps at 0.1 V of
* forward bias, where ngspice stalls on every bright frame's clamp.
xjunction vss vd sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=0
* light is the illumination in lux, as a voltage; dark current doubles every 8 C
bphoto vd vss i = idark27 * pow(2, (temper - 27) / 8) + sensitivity * v(light)
.ends photodiode
