# DESIGN AT THE TYPICAL CORNER
read_liberty $::env(SANDERLING_LIBERTY)
read_db $::env(SANDERLING_RESULTS)/6_final.odb
read_spef $::env(SANDERLING_RESULTS)/6_final.spef

# TRACKING
# The search's clock is stopped after DONE, so rcclk is the only clock.
create_clock -name rcclk -period $::env(SANDERLING_RCCLK_PERIOD) [get_ports rcclk]
set_propagated_clock [all_clocks]

# ACTIVITY
# Every input is still but the count, whose lowest bit toggles once for each
# divided cycle while the gate is open. Each bit above toggles half as often.
set_power_activity -input -activity 0
set toggles $::env(SANDERLING_COUNT_TOGGLES)
for {set bit 0} {$bit < 8} {incr bit} {
  set_power_activity -input_ports [get_ports "count\[$bit\]"] -activity [expr {$toggles / 2.0 ** $bit}]
}

puts "begin power"
report_power -digits 6
puts "end power"
