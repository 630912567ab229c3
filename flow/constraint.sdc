current_design rx_ctrl

create_clock -name clk -period 100 [get_ports clk]

set macro_inputs [get_ports {up dn}]
set host_inputs [get_ports {sleep rst_n}]
set macro_outputs [get_ports {pd fast preset}]
set host_outputs [get_ports {data valid ready err}]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# up and dn are valid at most 8 ns after the rising edge, and the tree's latches
# hold them until the next one, so they change no earlier than a rising edge.
# rx_ctrl samples them on the falling edge
set_input_delay {*}$outside -max 8 $macro_inputs
set_input_delay {*}$outside -min 0 $macro_inputs

# sleep and rst_n leave the host's rising-edge registers. The 40 ns budget keeps
# their release 10 ns clear of the falling edge, where the receive flops come out
# of reset, and a host register may sit right at the port
set_input_delay {*}$outside -max 40 $host_inputs
set_input_delay {*}$outside -min 0 $host_inputs

# preset must let the pads float before the sensor edge, 25 ns after the falling
# edge that clears it, so it must settle 30 ns ahead of the next rising edge.
# pd and fast act on the ladders at once and share its budget
set_output_delay {*}$outside -max 30 $macro_outputs

# the host samples data, valid, ready and err on the rising edge and keeps 20 ns
# of the cycle for its own wiring and logic
set_output_delay {*}$outside -max 20 $host_outputs

# neither the slices nor the host's registers need an output held past the edge
set_output_delay {*}$outside -min 0 [all_outputs]
