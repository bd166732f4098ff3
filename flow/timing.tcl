read_db $::env(FLOW_ODB)
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if { ![[$instance getMaster] isFiller] } {
    incr cells
  }
}
set die [$block getDieArea]

puts "timing corner = $::env(FLOW_CORNER)"
puts "timing cells = $cells"
puts "timing die_um = [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
puts "timing check_setup = [check_setup -verbose]"
puts "timing setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "timing hold_slack_ns = [format %.4f [worst_slack -min]]"

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
