# DESIGN AT ONE CORNER
read_liberty $::env(SANDERLING_LIBERTY)
read_db $::env(SANDERLING_RESULTS)/6_final.odb
read_sdc $::env(SANDERLING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SANDERLING_RESULTS)/6_final.spef

# PARASITICS
# The tree's dummy loads drive no net and are reported as unannotated, so
# every output pin without a net is listed for the reader to leave out.
puts "begin annotation"
report_parasitic_annotation -report_unannotated
puts "end annotation"
foreach pin [get_pins -quiet -filter "direction == output" */*] {
  if { [$pin net] eq "NULL" } {
    puts "floating driver [get_full_name $pin]"
  }
}

# CONSTRAINTS
# Ports without an input or output delay are left out, because the SDC bounds
# them by set_max_delay.
puts "begin constraints"
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks
puts "end constraints"

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format end -digits 4
report_checks -path_delay min -group_path_count 1 -format end -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
