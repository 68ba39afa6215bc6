Tomtick integration swing, flushed reset at dark with the comparator awake
.include ../cells/channel.spice
.include photodiode.spice
.include bias_sink.spice

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Reset and power-down drive
* flush from 1 us, soft reset from 3 us, gate falls at 9 us
vgate_drive gate_drive 0 pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0)
vdrain_drive drain_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
vpd_drive pd_drive 0 pwl(0 0 10u 0)
xgate_buffer gate_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xdrain_buffer drain_drive 0 0 vlogic vlogic vrst sky130_fd_sc_hd__buf_2
xpd_buffer pd_drive 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* Reference, bias and photodiode
vref vref_source 0 0.3
rref vref_source vref 10k
xsink ibias 0 bias_sink
vlight light 0 0
xphotodiode vd 0 light photodiode

* Channel
xdut vdd 0 vrst rst pd vref ibias vd cross channel
xcross_load cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

.save v(vd)
.tran 10n 10u

* VD0 one microsecond after the gate falls
.meas tran vd0_v find v(vd) at=10u
.meas tran vdr_v find par('v(vd) - 0.3') at=10u
.end
