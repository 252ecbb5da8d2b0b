# Trim register: serial clock from the tester, port budgets at a quarter period
set period 50.0
set budget [expr {$period / 4}]

create_clock -name clk -period $period [get_ports clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs
set_input_delay -clock clk -max $budget [get_ports {rst_n sdi le}]
set_input_delay -clock clk -min $budget [get_ports {rst_n le}]

# sdi is the previous channel's sdo. Take its earliest arrival at the edge itself, so that
# the hold check does not count on the half period that the upstream falling-edge flop gives.
set_input_delay -clock clk -min 0 [get_ports sdi]

# Outputs
set_output_delay -clock clk -max $budget [get_ports {trim[*]}]
set_output_delay -clock clk -min 0 [get_ports {trim[*]}]

# sdo is launched on the falling edge and caught by the next channel on the rising edge, so
# its output delay stays on the rising edge. Setup is then checked half a period after launch
# (less the budget) and hold half a period before it, which is the chain's margin for clock
# skew between channels. A -clock_fall reference would check hold at the launching edge itself
# and setup a whole period later, and neither is the edge that the next channel uses.
set_output_delay -clock clk -max $budget [get_ports sdo]
set_output_delay -clock clk -min 0 [get_ports sdo]

# On-chip variation at both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
