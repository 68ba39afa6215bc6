* Tomtick auto-zero preamplifier: AC-coupled PMOS pair with its auto-zero level
.subckt preamp_az vdd vss inp inn vbp az out
* tail, four units of the bias diode for 2 uA, as in the specified preamp
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling capacitors, matched kit MIM, top plates on the gates
* With a grounded MIM on each gate k is near 0.63, so the gates fall about
* 0.38 V to the trip and stay near or above 0 V at ss, -20 C, where a gate
* below 0 V would open its auto-zero switch. The grounds are the channel's
* own vss, so a move of it after the sample reaches both gates alike.
xc1 g1 inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2 g2 inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* input pair, 20 um2 a side as two units, wells on the tail
xinp1 inp_drain g1 tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinp2 inp_drain g1 tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinn1 inn_drain g2 tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xinn2 inn_drain g2 tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16

* diode loads on both drains
* A drain that swung with the output would pull its floating gate through
* the pair's gate-drain overlap, so neither drain carries the output. Low
* VT keeps 0.1 V across the pair at the trip at ss, -20 C.
xdiode_inp inp_drain inp_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_inn inn_drain inn_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output branch, each side's current mirrored 1:1
* out is pulled up by the inp side's current and down by the inn side's, as
* the specified preamp's output.
xsink_inp turn inp_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_inn out inn_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn turn turn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource out held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* offset store
* While az is high the source is diode-connected onto out, so it carries the
* inn side's current and held stores its gate with every offset of the pair
* and the mirrors. Once az falls held follows turn through the MIM, so the
* source mirrors changes of the inp side's current, and out trips where both
* sides' currents are back at their auto-zeroed values.
xc_held held turn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* store switch, a T whose middle is pulled to vdd while open
* The open switch then sees its gate far below both sides, so held does not
* leak towards out, which sits near vss before the trip.
xstore1 held az store_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore2 store_mid az out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstore_park store_mid az vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero switches, a matched pair onto the common level
* Both gates see one level, so their own charge injection is common mode.
* L = 0.35 um for leakage at ff, 85 C. Once az is low each gate stays near
* or above the switch's gate (0 V), so the off switch's VGS is at most a few
* tens of mV.
xaz1 g1 az vaz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz2 g2 az vaz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero level
* vdd less the tail's margin less a replica of the pair's VGS, so the tail
* stays saturated while the gates follow the supply and the corner. The
* replica runs at the pair's current density (0.5 uA in one unit) and the
* margin is that current through the resistor. It is on only while az is
* high.
xmargin vdd replica vss sky130_fd_pr__res_high_po_0p35 l=450
xreplica vaz vaz replica replica sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlevel_sink vaz vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn_source bn_feed vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn_on vbn az_b bn_feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn_off vbn az_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz_invp az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaz_invn az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends preamp_az
