Tomtick comparator offset, falling DC sweep of inp about inn = 0.3 V
.include ../cells/comparator.spice
.include bias_sink.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 0
vin in 0 0.32
rin in inp 10k
vref vrefsrc 0 0.3
rref vrefsrc inn 10k
xsink ibias 0 bias_sink
xdut vdd 0 inp inn ibias pd rst cross comparator
xload cross 0 0 vdd vdd loadout sky130_fd_sc_hd__buf_2

.dc vin 0.32 0.28 -0.1m
.meas dc vtrip find v(inp) when v(cross)={vdd/2} cross=1
.meas dc vos_mv param='(vtrip-0.3)*1000'
.end
