read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FLOW_SPEF)

# driven nets that the extraction left out
# The tree builder's dummy loads and the tie cell's unused output drive no pin,
# so only a driver with a load counts.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  set pin [get_pins -quiet $name]
  if { $pin == "" } {
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net == "" } {
    continue
  }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set ports [get_ports -quiet -of_objects $net -filter "direction == output"]
  if { [llength $loads] + [llength $ports] > 0 } {
    puts "unannotated driver with loads: $name"
    incr unannotated
  }
}
puts "unannotated_loaded_drivers = $unannotated"

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
