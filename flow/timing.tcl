# Sequencer timing at each corner
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Print the worst slack of each corner
foreach corner {slow fast} {
  foreach {check kind} {setup max hold min} {
    puts "slack $corner $check [format %.4f [sta::worst_slack -corner $corner -$kind]]"
  }
}

# Print the worst recovery and removal slack of the released reset
# A reset that is not timed prints nothing, which fails the flow report.
foreach corner {slow fast} {
  foreach {check kind} {recovery max removal min} {
    set ends [find_timing_paths -corner $corner -path_delay $kind -to [get_pins -hierarchical */RESET_B]]
    if {[llength $ends] > 0} {
      puts "slack $corner $check [format %.4f [get_property [lindex $ends 0] slack]]"
    }
  }
}
