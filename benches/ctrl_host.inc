* rx_ctrl with its bridges and output buffers, around the d_cosim model ctrl of the deck
* Both adc_bridge thresholds sit at vdd/2. A window between them would hand Icarus an x on
* every clock edge, and 0 -> x -> 1 is two posedge events in Verilog.
.subckt rx_ctrl_host clk rst_n sleep up dn pd fast preset data valid ready err vdig
.model ctrl_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model ctrl_outputs dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
ain [clk rst_n sleep up dn] [clk_d rst_n_d sleep_d up_d dn_d] ctrl_inputs
actrl [clk_d rst_n_d sleep_d up_d dn_d] [pd_d fast_d preset_d data_d valid_d ready_d err_d] ctrl
aout [pd_d fast_d preset_d data_d valid_d ready_d err_d] [pd_a fast_a preset_a data_a valid_a ready_a err_a] ctrl_outputs
xpd pd_a 0 0 vdig vdig pd sky130_fd_sc_hd__buf_8
xfast fast_a 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2
xpreset preset_a 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
xdata data_a 0 0 vdig vdig data sky130_fd_sc_hd__buf_2
xvalid valid_a 0 0 vdig vdig valid sky130_fd_sc_hd__buf_2
xready ready_a 0 0 vdig vdig ready sky130_fd_sc_hd__buf_2
xerr err_a 0 0 vdig vdig err sky130_fd_sc_hd__buf_2
.ends
