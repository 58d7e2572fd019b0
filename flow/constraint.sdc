current_design decim

# CLOCK
# The 1.2 V copy of CLK at 5.12 MHz.
set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# BITSTREAM INPUT
# The comparator decides at the falling edge of CLK and BS is valid 30 ns later. BS is therefore
# launched from the falling edge and captured at the next rising edge, which leaves
# 97.66 - 30 = 67.66 ns. It cannot change before the falling edge, hence the minimum of 0.
set_input_delay -clock clk -clock_fall -max 30 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0 [get_ports bs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bs rst_n}]

# ASYNCHRONOUS RESET
# rst_n only reaches the two synchroniser registers, whose release is timed from their output.
set_false_path -from [get_ports rst_n]

# WORD OUTPUTS
# The receiver is assumed to capture dout and dvalid at the next rising edge of CLK, and half
# the period is left to the wiring and to its setup time.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] dvalid}]
set_load 0.01 [get_ports {dout[*] dvalid}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
