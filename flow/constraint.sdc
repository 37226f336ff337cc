# ------------------------------------------------------------------
# constraint.sdc  clock, ports and derates of cal_sar
# ------------------------------------------------------------------

current_design cal_sar

set clk_period 1000
set clk_io_pct 0.2

# clock
# Every flop takes the falling edge of P2 on port clk.
create_clock -name p2 -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks p2]
set_clock_uncertainty -hold  0.1 [get_clocks p2]

# ports
# Inputs and outputs are timed from the falling edge that the flops use.
set inputs [all_inputs -no_clocks]
set io_delay [expr {$clk_period * $clk_io_pct}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

set_input_delay  $io_delay -clock p2 -clock_fall $inputs
set_output_delay $io_delay -clock p2 -clock_fall [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
