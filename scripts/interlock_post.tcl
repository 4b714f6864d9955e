# Gate timing about rst_n and a short low on en in a P quarter, from the interlock bench
source [file join [file dirname [info script]] measure.tcl]

# both switches on, as in burst_post.tcl
set margin 1.0
set quarter [expr {1.0 / 3.928e6}]

# The trim's step may be 35% short of 12.7 ns, so code 7 holds P for at
# least 58 ns. A shorter hold means that the code never reached the trim and
# the case proves nothing.
set hold_floor 50e-9

if {$argc == 2} {
    lassign $argv reset_path enable_path
} elseif {$argc == 0} {
    set reset_path [file join $env(SIGNOFF_DIR) interlock_reset.dat]
    set enable_path [file join $env(SIGNOFF_DIR) interlock_enable.dat]
} else {
    error "usage: tclsh interlock_post.tcl ?reset.dat enable.dat?"
}

# Event of one case: the first fall of column name after the enable.
# Returns {time start}.
proc event_time {table name start} {
    set times [measure::column $table time]
    set values [measure::column $table $name]
    set level [expr {0.5 * [measure::peak $values]}]
    set event [lindex [measure::crossings $times $values $level fall $start] 0]
    if {$event eq ""} {
        error "$name never falls after the enable"
    }
    return $event
}

# P's gate turning off for the last time, and N's gate turning on for the
# first time, within a quarter after the event. The last turn-off counts
# because the drivers' own enable can drop P for a moment before the trim
# lets it go.
proc gate_edges {table event window margin} {
    set times [measure::column $table time]
    set gp [measure::column $table gp]
    set gn [measure::column $table gn]
    set supply [measure::column $table vhv]
    set drive [lmap g $gp s $supply {expr {$s - $g}}]
    set end [expr {min($event + $window, [lindex $times end])}]
    set p_off [lindex [measure::crossings $times $drive $margin fall $event $end] end]
    set n_on [lindex [measure::crossings $times $gn $margin rise $event $end] 0]
    if {$p_off eq ""} {
        error "P's gate does not turn off within a quarter of the event"
    }
    if {$n_on eq ""} {
        error "N's gate does not turn on within a quarter of the event"
    }
    return [list $p_off $n_on]
}

set overlaps {}
foreach case {reset enable} path [list $reset_path $enable_path] column {rst en} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set start [measure::first_rise $table en]
    set event [event_time $table $column $start]

    # The event must come inside a P quarter, with P's gate on and N's off,
    # after at least one whole carrier cycle.
    set phase [measure::column $table phase]
    set level [expr {0.5 * [measure::peak $phase]}]
    set rises [measure::crossings $times $phase $level rise $start $event]
    if {[llength $rises] == 0 || [measure::value_at $times $phase $event] < $level} {
        error "the $case case's event does not come inside a P quarter"
    }
    set position [expr {($event - [lindex $rises end]) / $quarter}]
    set drive [expr {[measure::value_at $times [measure::column $table vhv] $event]
        - [measure::value_at $times [measure::column $table gp] $event]}]
    if {$drive <= $margin || [measure::value_at $times [measure::column $table gn] $event] >= $margin} {
        error "P's gate is not on alone at the $case case's event"
    }
    set cycles [llength [measure::cycles [measure::turn_on_events $table $margin $start $event]]]
    if {$cycles < 1} {
        error "no whole carrier cycle before the $case case's event"
    }

    lassign [gate_edges $table $event $quarter $margin] p_off n_on
    set hold [expr {$p_off - $event}]
    if {$hold < $hold_floor} {
        error "P's gate turns off [format %.1f [expr {1e9 * $hold}]] ns after the $case case's event, too soon for the code-7 hold"
    }
    set overlap [measure::overlap_time $table $margin $start]
    lappend overlaps $overlap

    measure::report ${case}_quarter_pct [expr {100.0 * $position}]
    measure::report cycles_before_$case $cycles %d
    measure::report p_hold_${case}_ns [expr {1e9 * $hold}]
    measure::report gap_${case}_ns [expr {1e9 * ($n_on - $p_off)}]
    measure::report overlap_${case}_ns [expr {1e9 * $overlap}]
}

measure::report overlap_ns [expr {1e9 * [measure::worst $overlaps max]}]
