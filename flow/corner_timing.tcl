# one corner a session, so clock latencies are never mixed across corners
foreach name {RAJTIK_CORNER RAJTIK_LIBERTY RAJTIK_ODB RAJTIK_SPEF RAJTIK_SDC RAJTIK_REPORT RAJTIK_CHECKS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

proc append_lines {file text} {
  set channel [open $file a]
  puts $channel $text
  close $channel
}

foreach liberty $::env(RAJTIK_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RAJTIK_ODB)
read_spef $::env(RAJTIK_SPEF)

set report $::env(RAJTIK_REPORT)
set checks $::env(RAJTIK_CHECKS)
set channel [open $checks w]
puts $channel "corner $::env(RAJTIK_CORNER)"
close $channel

# constraints, with every message they raise (a port not found) kept for the
# checks report as well as the log
set ::clock_tree_built 1
utl::teeStringBegin
set failed [catch {
  source $::env(RAJTIK_SDC)
  set_propagated_clock [all_clocks]
} message options]
set messages [utl::teeStringEnd]
if {$failed} {
  return -options $options $message
}
append_lines $checks "section constraints\n[string trimright $messages]"

# slack
report_checks -path_delay max -group_path_count 5 -digits 4 > $report.paths
report_checks -path_delay min -group_path_count 5 -digits 4 >> $report.paths

set channel [open $report w]
puts $channel "corner $::env(RAJTIK_CORNER)"
puts $channel "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $channel "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $channel "end"
close $channel

# unclocked and unconstrained pins
append_lines $checks "section check_setup"
check_setup -verbose >> $checks

# electrical limits, each headed by its worst slack and the limit there, in
# user units. sta::max_fanout_violation_count crashes this openroad, so the
# violators are counted from the listing
foreach check {max_slew max_capacitance max_fanout} {
  append_lines $checks "section $check [sta::${check}_check_slack] [sta::${check}_check_limit]"
  report_check_types -$check -violators -no_line_splits >> $checks
}

# antennas, headed by the count of nets in violation
utl::redirectStringBegin
set nets [check_antennas -report_file $report.antenna]
set messages [utl::redirectStringEnd]
append_lines $checks "section antenna $nets\n[string trimright $messages]"
append_lines $checks "end"
