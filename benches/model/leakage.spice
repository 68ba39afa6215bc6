Tomtick model block run: leakage of the integration node
* The runner puts the kit header, the cells, the channel, the photodiode and the
* bias sink ahead of this text, with the params level_high and level_low (V).
* vd is held by a source with the reset switch open and the comparator awake.

vdd vdd 0 {vdd}
vpd pd 0 0
vgate rst 0 0
vdrain vrst 0 {vdd}
vref vref_source 0 0.3
rref vref_source vref 10k
xsink ibias 0 bias_sink
xdut vdd 0 vrst rst pd vref ibias vd cross channel
vhold vd 0 {level_high}

* The photodiode on its own source, for its dark current apart
vlight light 0 0
vhold_photodiode anode 0 {level_high}
xphotodiode anode 0 light photodiode

.control
tran 10n 3u
meas tran node_high avg i(vhold) from=2u to=3u
meas tran dark_high avg i(vhold_photodiode) from=2u to=3u
echo "node_high_a = $&node_high"
echo "dark_high_a = $&dark_high"
alter vhold dc = $&level_low
alter vhold_photodiode dc = $&level_low
tran 10n 3u
meas tran node_low avg i(vhold) from=2u to=3u
meas tran dark_low avg i(vhold_photodiode) from=2u to=3u
echo "node_low_a = $&node_low"
echo "dark_low_a = $&dark_low"
.endc
.end
