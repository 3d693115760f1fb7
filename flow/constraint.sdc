# Seacap sequencer constraints

set clk_period 7812.5

# Clock
create_clock -name clk -period $clk_period [get_ports CLK]

# Apply the uncertainty to setup only. Hold is checked on the propagated clock, whose skew is
# already in the tree and whose variation the 5 % derate covers.
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# Drive and load
# Every input is driven as by a minimum inverter, because the clock generator drives CLK and PD
# with small inverters of its own.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Static COUNT
set_input_delay -max [expr 0.2 * $clk_period] -clock clk [get_ports {COUNT[*]}]
set_input_delay -min 0 -clock clk [get_ports {COUNT[*]}]

# COUNT is static configuration, written only while PD holds the sequencer in reset, or else
# at the cost of spoiled samples until READY, so no hold path from it is timed.
set_false_path -hold -from [get_ports {COUNT[*]}]

# Asynchronous power-down
# PD has no timing relation to CLK, so no path from it is timed. Recovery and removal cannot
# corrupt the state, because at the first CLK rise after the release only the D input of edges[0]
# differs from its reset value. This holds only while HOLD lasts two clocks or more.
set_false_path -from [get_ports PD]

# Outputs
# HOLD must settle before CLK falls, because the clock generator ends PH1 there.
set_output_delay -max [expr $clk_period / 2] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# READY feeds only the asynchronous READY clamp gate in the clock generator, so no hold path to
# it is timed.
set_false_path -hold -to [get_ports READY]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
