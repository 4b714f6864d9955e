# Zero-voltage cycles of the burst bench from burst.dat
source [file join [file dirname [info script]] measure.tcl]

set path [expr {$argc ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) burst.dat]}]
set table [measure::read_table $path]
set times [measure::column $table time]
set start [measure::first_rise $table en]
set end [lindex $times end]

# rst_n pulsed low after the measured cycles, which must come late in a P
# quarter. A run written without the rst column has no reset, and the whole
# run after the enable is measured.
set reset $end
if {[dict exists $table rst]} {
    set rst [measure::column $table rst]
    set reset [lindex [measure::crossings $times $rst [expr {0.5 * [measure::peak $rst]}] fall $start] 0]
    if {$reset eq ""} {
        error "rst_n is never pulsed low after the enable"
    }
    set phase [measure::column $table phase]
    set level [expr {0.5 * [measure::peak $phase]}]
    set rises [measure::crossings $times $phase $level rise $start $reset]
    if {[llength $rises] == 0 || [measure::value_at $times $phase $reset] < $level} {
        error "the reset does not come inside a P quarter"
    }
    set quarter_start [lindex $rises end]
}

# A carrier cycle counts as zero-voltage when both of its turn-on edges see
# at most 10% of the supply.
set limit 10.0
set cycles [measure::cycles [measure::turn_on_events $table 0.5 $start $reset]]
if {[llength $cycles] < 8} {
    error "only [llength $cycles] whole carrier cycles between the enable and the reset; eight are needed"
}
set first {}
foreach cycle $cycles {
    lassign $cycle pt pv nt nv
    if {$pv <= $limit && $nv <= $limit} {
        set first $nt
        break
    }
}
if {$first eq ""} {
    error "no zero-voltage cycle in [llength $cycles] cycles"
}
set count 0
set last {}
foreach cycle [lrange $cycles end-7 end] {
    lassign $cycle pt pv nt nv
    if {$pv <= $limit && $nv <= $limit} {
        incr count
    }
    lappend last $pv $nv
}

set supply [measure::column $table vhv]
set out [measure::column $table out]
set vds [list [measure::peak $supply] [measure::peak $out]]
foreach v $out s $supply {
    lappend vds [expr {$s - $v}]
}

measure::report zvs_cycles $count %d
measure::report first_zvs_us [expr {1e6 * ($first - $start)}]
measure::report cycles_run [llength $cycles] %d
measure::report vds_on_last_pct [measure::peak $last]
measure::report overlap_ns [expr {1e9 * [measure::overlap_time $table 1.0 $start]}]
measure::report vds_max_v [measure::peak $vds]

# After the reset: both switches on together, and the switch node beyond
# either rail (0 V when it stays within them)
if {$reset < $end} {
    set beyond {0.0}
    foreach t $times v $out s $supply {
        if {$t >= $reset} {
            lappend beyond [expr {-$v}] [expr {$v - $s}]
        }
    }
    measure::report reset_quarter_pct [expr {100.0 * ($reset - $quarter_start) * 3.928e6}]
    measure::report reset_overlap_ns [expr {1e9 * [measure::overlap_time $table 1.0 $reset]}]
    measure::report reset_excursion_v [measure::peak $beyond]
}
