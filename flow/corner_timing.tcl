# one corner a session, so clock latencies are never mixed across corners
foreach name {RAJTIK_CORNER RAJTIK_LIBERTY RAJTIK_ODB RAJTIK_SPEF RAJTIK_SDC RAJTIK_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

foreach liberty $::env(RAJTIK_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RAJTIK_ODB)
read_spef $::env(RAJTIK_SPEF)

set ::clock_tree_built 1
source $::env(RAJTIK_SDC)
set_propagated_clock [all_clocks]

set report $::env(RAJTIK_REPORT)
report_checks -path_delay max -group_path_count 5 -digits 4 > $report.paths
report_checks -path_delay min -group_path_count 5 -digits 4 >> $report.paths
check_setup -verbose >> $report.paths

set channel [open $report w]
puts $channel "corner $::env(RAJTIK_CORNER)"
puts $channel "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $channel "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $channel "end"
close $channel
