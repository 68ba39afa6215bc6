* Tomtick conversion channel
.include reset_switch.spice
.include integration_cap.spice
.include comparator.spice

.subckt channel vdd vss vrst rst pd vref ibias vd cross
xreset vrst rst vd vss reset_switch
xcap vd vss integration_cap
xcomp vdd vss vd vref ibias pd rst cross comparator
* estimated wire load of the integration node
cwire_vd vd vss 3f
.ends channel
