current_design gomra_seq

# CLOCK
set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]

# INPUTS AND OUTPUTS
# The chip launches the inputs and the analog core takes A_Q and D_Q with a
# fifth of the cycle each, as for any block port.
set io_delay [expr {0.2 * $clock_period}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [get_ports {a_q[*] d_q[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.025 [all_outputs]

# PHASE LATCHES
# The enables leave the latches while CLK is low and meet CLK in the output
# gates, so those gates get a clock-gating check.
set_clock_gating_check -setup 0.1 -hold 0.1
