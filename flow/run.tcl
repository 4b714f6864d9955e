#!/usr/bin/env tclsh
# Sequencer through the stock OpenROAD flow, from scratch, into build/flow

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
# the machine image's flow, unless FLOW_HOME names another
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
  set env(FLOW_HOME) /opt/orfs/flow
}
if {![file exists [file join $env(FLOW_HOME) Makefile]]} {
  fail "no stock flow at $env(FLOW_HOME)"
}
set work [file join $root build flow]

# stock flow, from scratch
file delete -force $work
file mkdir $work
set env(QT_QPA_PLATFORM) offscreen
set start [clock seconds]
set status [catch {
  exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    FLOW_HOME=$env(FLOW_HOME) WORK_HOME=$work NUM_CORES=2 >& [file join $work make.log]
}]
set minutes [format %.1f [expr {([clock seconds] - $start) / 60.0}]]
if {$status} { fail "stock flow failed after $minutes min, see build/flow/make.log" }
puts "flow: stock flow took $minutes min"
