current_design $::env(DESIGN_NAME)

set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# INPUTS
# cmp comes from the comparator's SR latch, which changes only after clk_cmp has
# risen, so it arrives late in the period but never right at the edge. rst_n is
# released by the system clock domain and is timed like cmp, and so are the
# trim code inputs of the 10-bit control, which the host holds across reset.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] $inputs
set_input_delay -clock clk -min 1.0 $inputs

# OUTPUTS
# Every output drives one sg13g2_buf_1 and its wire to the analog side.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
