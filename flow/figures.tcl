#!/usr/bin/env tclsh
# Slack and violations of the routed sequencer, from the stock flow's reports
# in build/flow (make flow)
package require json

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_json {path} {
  if {![file exists $path]} { fail "missing report $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  if {[catch {json::json2dict $text} metrics]} { fail "unparsed report $path" }
  return $metrics
}

proc metric {metrics key path} {
  if {![dict exists $metrics $key]} { fail "no $key in $path" }
  set value [dict get $metrics $key]
  if {![string is double -strict $value]} { fail "$key in $path is not a number: $value" }
  return $value
}

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set tail ihp-sg13g2/dashu_sequencer/base
set logs [file join $work logs $tail]
set results [file join $work results $tail]

# A netlist older than its sources is another design's.
set netlist [file join $results 6_final.v]
if {![file exists $netlist]} { fail "missing routed netlist $netlist, run make flow" }
foreach source [concat [file join $root ip dashu_sequencer.sv] [glob -directory [file join $root flow] *.mk *.sdc *.tcl]] {
  if {[file mtime $source] > [file mtime $netlist]} { fail "$source is newer than the routed netlist, run make flow" }
}

# The final report must have timed both corners.
set report_log [file join $logs 6_report.log]
if {![file exists $report_log]} { fail "missing log $report_log" }
set channel [open $report_log]
set text [read $channel]
close $channel
foreach corner {slow fast} {
  if {![regexp "read_liberty -corner $corner " $text]} { fail "final report did not load the $corner corner" }
}

# worst slack over both corners
set path [file join $logs 6_report.json]
set final [read_json $path]
set setup [metric $final finish__timing__setup__ws $path]
set hold [metric $final finish__timing__hold__ws $path]

# routing DRC and antennas
set path [file join $logs 5_2_route.json]
set route [read_json $path]
set violations [expr {
  [metric $route detailedroute__route__drc_errors $path] +
  [metric $route detailedroute__antenna__violating__nets $path]
}]

# derates as the flow wrote them back into its final SDC
set path [file join $results 6_final.sdc]
if {![file exists $path]} { fail "missing constraints $path" }
set channel [open $path]
set derates {}
foreach line [split [read $channel] \n] {
  if {![regexp {^set_timing_derate\s+(.*\S)\s+([0-9.]+)$} $line -> options factor]} { continue }
  set kinds {}
  foreach kind {cell_delay net_delay} {
    if {[string first "-$kind" $options] >= 0} { lappend kinds $kind }
  }
  if {$kinds eq {} && ![string match *-cell_check* $options]} { set kinds {cell_delay net_delay} }
  foreach edge {early late} {
    if {[string first "-$edge" $options] < 0} { continue }
    set pct [expr {$edge eq "early" ? (1.0 - $factor) * 100 : ($factor - 1.0) * 100}]
    foreach kind $kinds { dict lappend derates $edge/$kind $pct }
  }
}
close $channel
set derate {}
foreach edge {early late} {
  foreach kind {cell_delay net_delay} {
    if {![dict exists $derates $edge/$kind]} { fail "no $edge derate on $kind in $path" }
    lappend derate {*}[dict get $derates $edge/$kind]
  }
}
set derate [tcl::mathfunc::min {*}$derate]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = $violations"
puts [format "derate_pct = %.2f" $derate]
