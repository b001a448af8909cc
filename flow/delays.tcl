# Sequencer gate delays
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design sequencer

# Write the delays, clear arcs included
# The flip-flops' clear arcs get no delay unless they are enabled, and the glitch run needs them.
set sta_preset_clear_arcs_enabled 1
write_sdf -divider . -include_typ -digits 4 $::env(SDF)
