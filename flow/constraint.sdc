source /opt/signoff/sdc.tcl

create_clock -name clk -period 10 [get_ports clk]

# on-chip variation
set derate_pct 5
set_timing_derate -early [expr {1 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1 + $derate_pct / 100.0}]

# macro side of the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
set outside [at_mean_arrival clk]

# start and rst settle within 2 ns of the rising edge, and dout only at the macro's access time, which the
# specification allows up to 5 ns
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -max 5.0 [get_ports {dout[*]}]
set_input_delay {*}$outside -min 0.0 $inputs

# the macro samples the outputs on the rising edge: valid 2 ns before it, and held until 1 ns after it,
# since its registers let their inputs move from then on
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min -1.0 [all_outputs]
