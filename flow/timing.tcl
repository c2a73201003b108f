foreach name {FLOW_RESULTS TIMING_CORNER TIMING_LIBERTY} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)

# one corner
read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(TIMING_CORNER)"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"
