* Tomtick comparator: bias mirror, preamplifier, gain stage and latch
.include bias_mirror.spice
.include preamp.spice
.include gain_stage.spice
.include latch.spice

.subckt comparator vdd vss inp inn ibias pd rst cross
xbias vdd ibias pd vbp vss bias_mirror
xpre vdd vss inp inn vbp pre preamp
xgain vdd vss pre vbp gain gain_stage
xlatch vdd vss gain pd rst cross latch
.ends comparator
