set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# ROUTED BLOCK, ONE LIBERTY
read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# SLACK
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]

# OpenSTA reports an unconstrained design with a huge slack, never a miss.
foreach {name value} [list setup $setup hold $hold] {
  if {abs($value) > 1e-6} {
    puts stderr "no $name path timed at $corner"
    exit 1
  }
}

# worst_slack_cmd returns seconds
puts [format "%s_setup_slack_ns = %.4f" $corner [expr {$setup * 1e9}]]
puts [format "%s_hold_slack_ns = %.4f" $corner [expr {$hold * 1e9}]]

# COMPARATOR TO CODE
# A path end's slack property is in the Liberty's unit, ns.
set ends [find_timing_paths -from [get_ports cmp] -to [get_ports {code[*]}] -path_delay max]
if {[llength $ends] != 1} {
  puts stderr "no path from cmp to the code timed at $corner"
  exit 1
}
puts [format "%s_cmp_code_slack_ns = %.4f" $corner [get_property [lindex $ends 0] slack]]
