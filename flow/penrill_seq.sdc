current_design penrill_seq

# 10 MHz bench clock
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
# Every input, rst_n and en too, is taken as launched by a register of the same clock elsewhere
# in the chip, arriving within a fifth of the period. The clear pins' recovery and removal are
# then timed against clk, which is how a synchronised reset release and enable are meant to arrive.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs

# outputs feed up to 16 steering cells of about 5 fF behind a 30 fF route
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.11 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
