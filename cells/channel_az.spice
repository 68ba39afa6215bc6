* Tomtick auto-zero conversion channel
.include reset_switch.spice
.include integration_cap.spice
.include az_clamp.spice
.include comparator_az.spice

.subckt channel_az vdd vss vrst rst pd vref nbias az ref vd cross
xreset vrst rst vd vss reset_switch
xcap vd vss integration_cap
xclamp vdd vss vrst ref vd az_clamp
xcomp vdd vss vd vref ibias pd rst az ref cross comparator_az

* bias sink, one a channel on the shared gate line nbias
* A current line shared by abutted channels would be parked on vss by the
* first channel to sleep, so the line carries the sink's gate and each channel
* parks only its own ibias.
xsink ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends channel_az
