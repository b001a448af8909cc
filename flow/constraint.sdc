# Sequencer constraints
current_design sequencer

set clk_period 6.4
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n, en and bias_ok reach only the reset synchroniser's clear pins, whose release its two
# flip-flops take, so the three inputs are not timed against the clock. The synchroniser's
# output clears every other flip-flop and keeps its recovery and removal checks.
set_false_path -from [get_ports {rst_n en bias_ok}]

# Budget the outputs a fifth of the period
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {bias_en tap_en ready}]
set_load 0.01 [get_ports {bias_en tap_en ready}]
