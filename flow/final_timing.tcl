read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
}

# one section for each corner, read by tools/flow_report.py
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "== corner $corner"
  puts "setup_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
  puts "hold_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
}

puts "== antenna"
puts "antenna_violations [check_antennas]"
