# Controller timing

current_design controller

# Bench clock, 10.4 MHz
set clk_period 96.15
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Derate every cell and net by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs and outputs at a fifth of the period
set inputs [get_ports {pd cmp chk}]
set outputs [all_outputs]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# CMP, CHK and PD are asynchronous to CLK and enter through synchroniser flops,
# so their hold checks are removed while the setup bound above is kept
set_false_path -hold -from $inputs
