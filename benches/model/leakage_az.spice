Tomtick model block run: leakage of the auto-zero channel's integration node
* The runner puts the kit header, the cells, the auto-zero channel, the
* photodiode and the bias reference ahead of this text, with the params
* level_high and level_low (V). vd is held by a source through a sample and a
* step, then the reset switch is open and the comparator integrates.

xdut vdd 0 vrst rst pd vref nbias az ref vd cross channel_az
xbias nbias 0 bias_reference

vdd vdd 0 {vdd}
vpd pd 0 0
vgate rst 0 0
vdrain vrst 0 {vdd}
vaz az 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vstep ref 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vref vref_source 0 0.6
rref vref_source vref 10k
vhold vd 0 {level_high}

* The photodiode on its own source, for its dark current apart
vlight light 0 0
vhold_photodiode anode 0 {level_high}
xphotodiode anode 0 light photodiode

.control
tran 10n 5u
meas tran node_high avg i(vhold) from=4u to=5u
meas tran dark_high avg i(vhold_photodiode) from=4u to=5u
echo "node_high_a = $&node_high"
echo "dark_high_a = $&dark_high"
alter vhold dc = $&level_low
alter vhold_photodiode dc = $&level_low
tran 10n 5u
meas tran node_low avg i(vhold) from=4u to=5u
meas tran dark_low avg i(vhold_photodiode) from=4u to=5u
echo "node_low_a = $&node_low"
echo "dark_low_a = $&dark_low"
.endc
.end
