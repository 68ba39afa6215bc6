Tomtick model block run: noise of the auto-zero channel's stored levels at the sample
* The runner puts the kit header, the cells, the auto-zero channel, the
* photodiode and the bias reference ahead of this text, with the params
* vd_level (V, vd at the sample), k1 and k2 (the gates' share of a move of vd
* and of p2) and held_gain (the move of the crossing on vd for a volt on the
* stored gate).

* Supplies
vdd vdd 0 {vdd}

* Controls held as they stand when az falls
* The reset gate is already low and ref still high.
vdrain vrst 0 {vdd}
vgate rst 0 0
vaz az 0 {vdd}
vref_control ref 0 {vdd}
vpd pd 0 0

* Reference, bias and photodiode
vref vref_source 0 0.6
rref vref_source vref 10k
vlight light 0 0
xbias nbias 0 bias_reference
xphotodiode vd 0 light photodiode

* Channel
xdut vdd 0 vrst rst pd vref nbias az ref vd cross channel_az
xcross_load cross 0 0 vdd vdd cross_buffered sky130_fd_sc_hd__buf_2

* vd floating above a fraction of a hertz
* The tie is an inductor, so it sets the sampled level at DC, adds no noise,
* and resonates with the node far below the band.
vsample vd_tie 0 dc {vd_level} ac 1
ltie vd_tie vd 1e15

* Levels that the crossing sees from the sample
* p2 goes from vref to vss at the step, so its own level at the sample is
* stored on g2 with the weight k2. The noise of vd at the sample is not
* stored, because the trip follows the fall of vd from its sampled level.
bgates gates 0 v = v(xdut.xcomp.@preamp@g1) - v(xdut.xcomp.@preamp@g2) + {k2} * v(xdut.xcomp.p2)
bsampled sampled 0 v = v(gates) / {k1} + {held_gain} * v(xdut.xcomp.@preamp@held)

* Test currents for the nodes' capacitance
iprobe_g1 0 xdut.xcomp.@preamp@g1 dc 0 ac 0
iprobe_g2 0 xdut.xcomp.@preamp@g2 dc 0 ac 0
iprobe_p2 0 xdut.xcomp.p2 dc 0 ac 0
iprobe_held 0 xdut.xcomp.@preamp@held dc 0 ac 0

.control
* KLU breaks .noise, so the noise runs on the sparse solver.
option sparse
op

* Sampled noise, over a band that holds the switches' whole bandwidth
* Each noise run leaves its totals in the second of its two plots.
noise v(xdut.xcomp.@preamp@g1, xdut.xcomp.@preamp@g2) vsample dec 20 1 100g
setplot noise2
let noise_pair_v = onoise_total
print noise_pair_v
noise v(xdut.xcomp.p2) vsample dec 20 1 100g
setplot noise4
let noise_p2_v = onoise_total
print noise_p2_v
noise v(xdut.xcomp.@preamp@held) vsample dec 20 1 100g
setplot noise6
let noise_held_v = onoise_total
print noise_held_v
noise v(gates) vsample dec 20 1 100g
setplot noise8
let noise_gates_v = onoise_total
print noise_gates_v
noise v(sampled) vsample dec 20 1 100g
setplot noise10
let noise_sampled_v = onoise_total
print noise_sampled_v

* Capacitance of each node at 1 GHz
* There every switch's resistance is far above the reactance of its node.
alter @vsample[acmag] = 0
alter @iprobe_g1[acmag] = 1
ac lin 1 1g 1g
let c_g1_f = real(imag(1 / v(xdut.xcomp.@preamp@g1)) / (2 * pi * frequency))
print c_g1_f
alter @iprobe_g1[acmag] = 0
alter @iprobe_g2[acmag] = 1
ac lin 1 1g 1g
let c_g2_f = real(imag(1 / v(xdut.xcomp.@preamp@g2)) / (2 * pi * frequency))
print c_g2_f
alter @iprobe_g2[acmag] = 0
alter @iprobe_p2[acmag] = 1
ac lin 1 1g 1g
let c_p2_f = real(imag(1 / v(xdut.xcomp.p2)) / (2 * pi * frequency))
print c_p2_f
alter @iprobe_p2[acmag] = 0
alter @iprobe_held[acmag] = 1
ac lin 1 1g 1g
let c_held_f = real(imag(1 / v(xdut.xcomp.@preamp@held)) / (2 * pi * frequency))
print c_held_f
.endc
.end
