# State bench: the routed sequencer and the power switch on the recorded internal supply, at one corner
source [file join [file dirname [info script]] bench_deck.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root benches state.sp]
set record [file join $root tests cases internal_supply.txt]
set netlist [file join $root build sequencer dashu_sequencer.spice]

# record's corner and clock
set header [dict create]
foreach line [split [bench_deck::read_text $record] \n] {
    if {![string match #* $line]} {
        break
    }
    if {[regexp {^# corner (\S+),} $line -> corner]} {
        dict set header corner $corner
    }
    if {[regexp {^# (\w+) = (\S+)$} $line -> key value]} {
        dict set header $key $value
    }
}
foreach key {corner release_s clock_edge_s} {
    if {![dict exists $header $key]} {
        error "$record gives no $key"
    }
}
foreach variable {SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($variable)]} {
        error "$variable is not set; the bench runs under signoff"
    }
}
if {$env(SIGNOFF_CORNER) ne [dict get $header corner]} {
    error "$record was recorded at [dict get $header corner], not at $env(SIGNOFF_CORNER); make supply-record CORNER=$env(SIGNOFF_CORNER)"
}

# The clean run's rails are the corner's vdd and 0 V, so the record must
# start from the same vdd.
foreach line [split [bench_deck::read_text $record] \n] {
    if {[scan $line "%g %g %g" time inside ground] == 3} {
        break
    }
}
if {![info exists inside] || abs($inside - $ground - $env(SIGNOFF_VDD)) > 1e-3} {
    error "$record does not start at the corner's vdd of $env(SIGNOFF_VDD) V"
}

# Every flop of the routed netlist must have its column in the deck, each
# read at its Q net, because the deck names them by hand.
set columns [dict create]
foreach {line name q} [regexp -all -inline -line {^\s*let (\w+) = v\(xsequencer\.(\w+)\) - vss$} [bench_deck::read_text $deck]] {
    dict set columns $name $q
}
set missing {}
set flops 0
foreach {line instance q} [regexp -all -inline -line {^(x\S+)\s+(\S+)\s.*\ssg13g2_(?:df|sdf|dl[hl])\w*\s*$} [bench_deck::read_text $netlist]] {
    incr flops
    if {![regexp {^x_?(.+?)_+D[A-Z0-9_]*_$} $instance -> name] || ![dict exists $columns $name]
            || [dict get $columns $name] ne $q} {
        lappend missing "$instance (Q $q)"
    }
}
if {$flops == 0} {
    error "$netlist holds no flops"
}
if {[llength $missing]} {
    error "benches/state.sp does not read these flops at their Q: [join $missing {, }]"
}

# The record's points inside the run's window, in bench time
set start 0.50e-6
set period [expr {1.0 / 3.928e6}]
set stop [expr {[dict get $header clock_edge_s] + 5.5 * $period - $start}]
set marks {}
foreach line [split [bench_deck::read_text $record] \n] {
    if {[scan $line "%g %g %g" time inside ground] == 3} {
        set time [expr {$time - $start}]
        if {$time > 0 && $time < $stop && ($marks eq "" || $time > [lindex $marks end] + 1e-12)} {
            lappend marks $time
        }
    }
}

proc place {record edge marks lines} {
    set result {}
    set placed 0
    foreach line $lines {
        if {[regsub {^\.param clock_edge=\S+$} $line ".param clock_edge=$edge" line]} {
            incr placed
        }
        if {[regsub {file="[^"]*internal_supply.txt"} $line "file=\"$record\"" line]} {
            incr placed
        }
        if {[string match {.param record_start=*} $line] && $line ne ".param record_start=0.50u"} {
            error "benches/state.sp starts at another time in the record than this script"
        }
        lappend result $line
        if {[string match {arecord *} $line]} {
            lappend result "vmark mark 0 pwl(0 0"
            foreach time $marks {
                lappend result "+ [format %.6e $time] 0"
            }
            lappend result "+ )"
        }
    }
    if {$placed != 2} {
        error "benches/state.sp: the clock edge and the record's path were not both found"
    }
    return $result
}

set folder [bench_deck::run $deck state [list place $record [dict get $header clock_edge_s] $marks]]
puts [exec tclsh [file join $root scripts state_post.tcl] \
    [file join $folder state_recorded.dat] [file join $folder state_clean.dat] 2>@ stderr]
