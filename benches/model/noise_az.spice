Tomtick model block run: auto-zero comparator noise at its trip
* The runner puts the kit header, the cells and the bias sink ahead of this
* text, with the params vd_level (V, vd at the crossing) and gate_level (V,
* both gates after the step). inp is driven straight from the source, so the
* noise is the comparator's own.

vdd vdd 0 {vdd}
vpd pd 0 0
vrst rst 0 0
vaz az 0 0
vref_control ref 0 0
vin inp 0 dc {vd_level} ac 1
vref vref_source 0 0.6
rref vref_source vref 10k
xsink ibias 0 bias_sink
xdut vdd 0 inp vref ibias pd rst az ref cross comparator_az
xload cross 0 0 vdd vdd loadout sky130_fd_sc_hd__buf_2

* Stored levels
* With az low the gates and the stored gate float. Inductors hold them at the
* levels of the trip at DC, the gates on the level after the step and the
* stored gate on the preamplifier's output as while auto-zeroed, and they add
* no noise and resonate far below the band.
vgate gate_tie 0 {gate_level}
ltie_g1 gate_tie xdut.@preamp@g1 1e15
ltie_g2 gate_tie xdut.@preamp@g2 1e15
ltie_held xdut.pre xdut.@preamp@held 1e15

.control
* KLU breaks .noise, so the noise runs on the sparse solver.
option sparse
op
noise v(xdut.pre) vin dec 20 1 10meg
setplot noise2
let input_noise_v = inoise_total
let output_noise_v = onoise_total
print input_noise_v output_noise_v
.endc
.end
