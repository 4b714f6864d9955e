# Wake bench: its four cases, one ngspice run each, then the worst of them
#
# One process a case, because each case's bonds ring at their own instants
# and in one matrix every case would take the others' time steps. The deck
# as written is high_after; the other cases change three of its lines.
source [file join [file dirname [info script]] bench_deck.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root benches wake.sp]

# case, switch node held low, clock model
set cases {
    high_after 0 ring_after
    high_before 0 ring_before
    low_after 1 ring_after
    low_before 1 ring_before
}

proc wake_case {root name outlow clock lines} {
    set swaps [list \
        {.param outlow=0} ".param outlow=$outlow" \
        {aring [release_d ring] ring ring_after} "aring \[release_d ring\] ring $clock" \
        {wrdata wake_high_after.dat } "wrdata wake_$name.dat "]
    set result {}
    set found {}
    foreach line $lines {
        foreach {from to} $swaps {
            if {[string first $from $line] == 0} {
                set line $to[string range $line [string length $from] end]
                lappend found $from
            }
        }
        lappend result [string map [list {$ROOT} $root] $line]
    }
    foreach {from to} $swaps {
        if {[llength [lsearch -all -exact $found $from]] != 1} {
            error "the wake deck has no single line starting '$from'"
        }
    }
    return $result
}

set files {}
foreach {name outlow clock} $cases {
    set folder [bench_deck::run $deck $name [list wake_case $root $name $outlow $clock]]
    set path [file join $folder wake_$name.dat]
    if {![file exists $path]} {
        error "the case $name wrote no wake_$name.dat"
    }
    lappend files $path
}
puts [exec tclsh [file join $root scripts wake_post.tcl] {*}$files]
