Tomtick model block run: comparator noise at its threshold
* The runner puts the kit header, the cells and the bias sink ahead of this
* text, with the param threshold (V). Both inputs are driven straight from the
* sources, so the noise is the comparator's own.

vdd vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 0
vin inp 0 dc {threshold} ac 1
vref inn 0 0.3
xsink ibias 0 bias_sink
xdut vdd 0 inp inn ibias pd rst cross comparator
xload cross 0 0 vdd vdd loadout sky130_fd_sc_hd__buf_2

.control
* KLU breaks .noise, so the noise runs on the sparse solver.
option sparse
op
noise v(xdut.pre) vin dec 20 1 10meg
setplot noise2
echo "input_noise_v = $&inoise_total"
echo "output_noise_v = $&onoise_total"
.endc
.end
