# Powerdown bench: the core's cases and the sequencer's idle share, at one corner
#
# The sequencer's transistors cost about a minute a microsecond, so it runs
# only in its own short deck and the core's long cases run without it.
source [file join [file dirname [info script]] bench_deck.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set core [bench_deck::run [file join $root benches powerdown.sp] core]
set sequencer [bench_deck::run [file join $root benches powerdown_sequencer.sp] sequencer]

set files [concat \
    [lsort [glob -nocomplain -directory $core powerdown_*.dat]] \
    [lsort [glob -nocomplain -directory $sequencer sequencer_*.dat]]]
puts [exec tclsh [file join $root scripts powerdown_post.tcl] {*}$files]
