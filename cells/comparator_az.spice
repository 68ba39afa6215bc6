* Tomtick auto-zero comparator: bias mirror, AC-coupled preamplifier,
* reference step, gain stage and latch
.include bias_mirror.spice
.include preamp_az.spice
.include reference_step.spice
.include gain_stage.spice
.include latch.spice

.subckt comparator_az vdd vss inp vref ibias pd rst az ref cross
xbias vdd ibias pd vbp vss bias_mirror
xstep vdd vss vref ref p2 reference_step
xpre vdd vss inp p2 vbp az pre preamp_az
xgain vdd vss pre vbp gain gain_stage
xlatch vdd vss gain pd clear cross latch

* latch clear while rst or ref is high, released late
* Between the sample and the step the pair is balanced, so a released
* latch would decide on the switches' charge or on a falling vd. At the step
* the output still sits at its auto-zeroed level, above the gain stage's
* threshold, for the few tens of ns that the step takes to reach it, so the
* release is slowed by long NOR pull-ups into a gate capacitor (80 to 180 ns
* over the corners). The control ignores crossings that early anyway.
xclear_norp1 clear_nor_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_norp2 clear_b ref clear_nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_norn1 clear_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_norn2 clear_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_delay vss clear_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear_invp clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclear_invn clear clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_az
