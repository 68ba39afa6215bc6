Tomtick auto-zero power-down current, latch held clear and held crossed, at dark
.include ../cells/channel_az.spice
.include photodiode.spice
.include bias_sink.spice

* Supplies
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* Reset, auto-zero, step and power-down drive
* Each state runs the auto-zero order: az falls 0.5 us after the gate and ref
* 1 us after it.
* clear state: flush at 0, reset from 2 us, gate falls at 8 us, ref at 9 us, pd rises at 10 us
* crossed state: flush at 30 us, reset from 32 us, gate falls at 38 us, ref at 39 us, pd rises at 48 us
vgate_drive gate_drive 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 30u 0 30.001u {vdd} 38u {vdd} 38.001u 0)
vdrain_drive drain_drive 0 pwl(0 0 2u 0 2.001u {vdd} 30u {vdd} 30.001u 0 32u 0 32.001u {vdd})
vaz_drive az_drive 0 pwl(0 {vdd} 8.5u {vdd} 8.501u 0 30u 0 30.001u {vdd} 38.5u {vdd} 38.501u 0)
vref_drive ref_drive 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 30u 0 30.001u {vdd} 39u {vdd} 39.001u 0)
vpd_drive pd_drive 0 pwl(0 0 10u 0 10.001u {vdd} 30u {vdd} 30.001u 0 48u 0 48.001u {vdd})
xgate_buffer gate_drive 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
xdrain_buffer drain_drive 0 0 vlogic vlogic vrst sky130_fd_sc_hd__buf_2
xaz_buffer az_drive 0 0 vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_drive 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
xpd_buffer pd_drive 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* Light
* 100 klux (100 nA) for the crossed frame takes vd 0.6 V below its sample
* within about 2 us of the step, well before pd rises. The light goes dark 1 us
* after pd.
vlight light 0 pwl(0 0 30u 0 30.001u 100k 49u 100k 49.001u 0)

* Reference, bias and photodiode
vref vref_source 0 0.6
rref vref_source vref 10k
xbias nbias 0 bias_reference
xphotodiode vd 0 light photodiode

* Channel
xdut vdd 0 vrst rst pd vref nbias az ref vd cross channel_az
xcross_load cross 0 0 vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

.save i(vdd) v(cross) v(xdut.ibias)
.tran 10n 67u

* Windows start 3 us after pd rises. Take averages, never samples, because the
* trapezoidal rule leaves i(vdd) ringing by a few hundred nA from step to step.
.meas tran ipd_clear_na avg par('-1e9 * i(vdd)') from=13u to=28u
.meas tran ipd_crossed_na avg par('-1e9 * i(vdd)') from=52u to=67u
.meas tran ipd_na param='max(ipd_clear_na, ipd_crossed_na)'
.meas tran v_ibias avg v(xdut.ibias) from=13u to=28u

* Worst cross level over each window, so a latch that drifts shows
.meas tran cross_clear_v max v(cross) from=13u to=28u
.meas tran cross_crossed_v min v(cross) from=52u to=67u
.end
