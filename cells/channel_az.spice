* Tomtick auto-zero conversion channel
.include reset_switch.spice
.include integration_cap.spice
.include az_clamp.spice
.include comparator_az.spice

.subckt channel_az vdd vss vrst rst pd vref ibias az ref vd cross
xreset vrst rst vd vss reset_switch
xcap vd vss integration_cap
xclamp vdd vss vrst ref vd az_clamp
xcomp vdd vss vd vref ibias pd rst az ref cross comparator_az
* estimated wire load of the integration node
cwire_vd vd vss 3f
.ends channel_az
