# Seacap sequencer constraints

set clk_period 7812.5

# Clock
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# Drive and load
# Every input is driven as by a minimum inverter, because the clock generator drives CLK and PD
# with small inverters of its own.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Static COUNT
set_input_delay -max [expr 0.2 * $clk_period] -clock clk [get_ports {COUNT[*]}]
set_input_delay -min 0 -clock clk [get_ports {COUNT[*]}]

# Asynchronous power-down
# PD has no timing relation to CLK, so no path from it is timed.
set_false_path -from [get_ports PD]

# Outputs
# HOLD must settle before CLK falls, because the clock generator ends PH1 there.
set_output_delay -max [expr $clk_period / 2] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
