# Powerdown bench: the core's cases, the sequencer's share and the header's drop, at one corner
#
# The sequencer's transistors cost about a minute a simulated microsecond
# while powered, so it runs only in its own short decks and the core's long
# cases run without it.
source [file join [file dirname [info script]] bench_deck.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set core [bench_deck::run [file join $root benches powerdown.sp] core]
set sequencer [bench_deck::run [file join $root benches powerdown_sequencer.sp] sequencer]
set header [bench_deck::run [file join $root benches powerdown_header.sp] header]

if {![file exists [file join $header header.dat]]} {
    error "the header deck wrote no header.dat"
}
set files [concat \
    [lsort [glob -nocomplain -directory $core powerdown_*.dat]] \
    [lsort [glob -nocomplain -directory $sequencer sequencer_*.dat]] \
    [list [file join $header header.dat]]]
puts [exec tclsh [file join $root scripts powerdown_post.tcl] {*}$files]
