* Tomtick conversion control, co-simulated through d_cosim
* control is the specified mode, with az_mode tied low and az and ref left open.
.subckt control clk start rst_n cross vlogic vss reset_gate reset_drain pd done
+ code0 code1 code2 code3 code4 code5 code6 code7
xcontrol_az clk start rst_n cross vss vlogic vss reset_gate reset_drain pd done az ref
+ code0 code1 code2 code3 code4 code5 code6 code7 control_az
.ends control

.subckt control_az clk start rst_n cross az_mode vlogic vss reset_gate reset_drain pd done
+ az ref code0 code1 code2 code3 code4 code5 code6 code7

* Input buffers
xclk_buffer clk vss vss vlogic vlogic clk_buffered sky130_fd_sc_hd__buf_2
xstart_buffer start vss vss vlogic vlogic start_buffered sky130_fd_sc_hd__buf_2
xrst_buffer rst_n vss vss vlogic vlogic rst_n_buffered sky130_fd_sc_hd__buf_2
xcross_buffer cross vss vss vlogic vlogic cross_buffered sky130_fd_sc_hd__buf_2
xaz_mode_buffer az_mode vss vss vlogic vlogic az_mode_buffered sky130_fd_sc_hd__buf_2

ainputs [az_mode_buffered rst_n_buffered start_buffered cross_buffered clk_buffered]
+ [az_mode_logic rst_n_logic start_logic cross_logic clk_logic] analog_to_logic

* Logic
* d_cosim maps the first node of each list to the top bit of its vector
* (din[4] and dout[13]), so both lists are written most significant bit first.
alogic [az_mode_logic rst_n_logic start_logic cross_logic clk_logic]
+ [ref_logic az_logic done_logic pd_logic reset_drain_logic reset_gate_logic
+ code7_logic code6_logic code5_logic code4_logic
+ code3_logic code2_logic code1_logic code0_logic] tomtick_logic

* Outputs
aoutputs [reset_gate_logic reset_drain_logic pd_logic az_logic ref_logic done_logic
+ code0_logic code1_logic code2_logic code3_logic
+ code4_logic code5_logic code6_logic code7_logic]
+ [reset_gate_bridged reset_drain_bridged pd_bridged az_bridged ref_bridged done
+ code0 code1 code2 code3 code4 code5 code6 code7] logic_to_analog

xreset_gate_buffer reset_gate_bridged vss vss vlogic vlogic reset_gate sky130_fd_sc_hd__buf_2
xreset_drain_buffer reset_drain_bridged vss vss vlogic vlogic reset_drain sky130_fd_sc_hd__buf_2
xpd_buffer pd_bridged vss vss vlogic vlogic pd sky130_fd_sc_hd__buf_2
xaz_buffer az_bridged vss vss vlogic vlogic az sky130_fd_sc_hd__buf_2
xref_buffer ref_bridged vss vss vlogic vlogic ref sky130_fd_sc_hd__buf_2

* Bridges and logic
* The bridges switch in 100 ps rather than the XSPICE default of 1 ns. The
* logic output delay is 300 ps because at 100 ps the kit buffers' timesteps land
* short of the co-simulation time and d_cosim warns on every clock edge.
.model analog_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p
.model logic_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.model tomtick_logic d_cosim simulation="$ROOT/build/cosim/tomtick_cosim.so" delay=300p
.ends control_az
