# Sequencer constraints
current_design sequencer

set clk_period 6.4
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and bias_ok reach only the synchronisers' clear pins, and rst_n's release leaves every
# register but the synchronisers' first stages at its reset value for two more cycles, so none
# of the three inputs is timed against the clock.
set_false_path -from [get_ports {rst_n en bias_ok}]

# Budget the outputs a fifth of the period
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {bias_en tap_en ready}]
set_load 0.01 [get_ports {bias_en tap_en ready}]
