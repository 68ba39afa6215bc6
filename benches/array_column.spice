* Tomtick column array: a channel of each mode with its own control, for the
* array benches. The decks that include it set vdd and the library copies.

* Control with its own logic library
* As control_az in control.spice, with two changes for an array. ngspice
* crashes when two d_cosim instances share an irreversible place, and the
* Verilator shim keeps one output history for all the instances that load the
* same library, so each instance gets its own place and its own copy of the
* library. The clock, start and reset lines are buffered once for the whole
* array, which takes a third off the run time.
.subckt array_control clk start rst_n cross az_mode vlogic vss reset_gate reset_drain pd done
+ az ref params: place=1 library="tomtick_cosim.so"
xcross_buffer cross vss vss vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2

ainputs [az_mode rst_n start cross_buffered clk]
+ [az_mode_logic rst_n_logic start_logic cross_logic clk_logic] analog_to_logic
alogic [az_mode_logic rst_n_logic start_logic cross_logic clk_logic]
+ [ref_logic az_logic done_logic pd_logic reset_drain_logic reset_gate_logic
+ code7_logic code6_logic code5_logic code4_logic
+ code3_logic code2_logic code1_logic code0_logic] tomtick_logic
aoutputs [reset_gate_logic reset_drain_logic pd_logic az_logic ref_logic done_logic]
+ [reset_gate_bridged reset_drain_bridged pd_bridged az_bridged ref_bridged done]
+ logic_to_analog

xreset_gate_buffer reset_gate_bridged vss vss vlogic vlogic reset_gate sky130_fd_sc_hd__buf_2
xreset_drain_buffer reset_drain_bridged vss vss vlogic vlogic reset_drain sky130_fd_sc_hd__buf_2
xpd_buffer pd_bridged vss vss vlogic vlogic pd sky130_fd_sc_hd__buf_2
xaz_buffer az_bridged vss vss vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_bridged vss vss vlogic vlogic ref sky130_fd_sc_hd__buf_2

.model analog_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p
.model logic_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.model tomtick_logic d_cosim simulation={library} delay=300p irreversible={place}
.ends array_control

* Columns
* The channel, its photodiode and its bias sink return to the column ground,
* while the reference, the supplies and the control stay on the bench ground.
.subckt spec_column vdd vlogic column_ground vref_source light clk start rst_n
+ params: place=1 library="tomtick_cosim.so"
rref vref_source vref 10k
xchannel vdd column_ground reset_drain reset_gate pd vref ibias vd cross channel
xsink ibias column_ground bias_sink
xphotodiode vd column_ground light photodiode
xcontrol clk start rst_n cross 0 vlogic 0 reset_gate reset_drain pd done az ref
+ array_control place={place} library={library}
.ends spec_column

.subckt az_column vdd vlogic column_ground vref_source light clk start rst_n
+ params: place=1 library="tomtick_cosim.so"
rref vref_source vref 10k
xchannel vdd column_ground reset_drain reset_gate pd vref nbias az ref vd cross channel_az
xbias nbias column_ground bias_reference
xphotodiode vd column_ground light photodiode
xcontrol clk start rst_n cross vlogic vlogic 0 reset_gate reset_drain pd done az ref
+ array_control place={place} library={library}
.ends az_column
