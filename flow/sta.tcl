read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_NETLIST)
link_design $env(FLOW_DESIGN)

# The SDC sets its loads before the SPEF is read, so they are timed with it.
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ANNOTATION
# Only drivers that reach no load may lack parasitics. OpenSTA returns the
# string NULL for a pin left unconnected.
set unloaded 0
foreach pin [get_pins -hierarchical -filter "direction == output" *] {
  set net [get_nets -quiet -of_objects $pin]
  if { $net eq "" || $net eq "NULL" } {
    incr unloaded
    continue
  }
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
    [get_ports -quiet -of_objects $net]]
  if { $loads eq "" } {
    incr unloaded
  }
}
puts "unloaded drivers $unloaded"
report_parasitic_annotation

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACKS
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
