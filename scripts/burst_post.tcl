# Zero-voltage cycles of the burst bench from burst.dat
source [file join [file dirname [info script]] measure.tcl]

set path [expr {$argc ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) burst.dat]}]
set table [measure::read_table $path]
set times [measure::column $table time]
set start [measure::first_rise $table en]

# A carrier cycle counts as zero-voltage when both of its turn-on edges see
# at most 10% of the supply.
set limit 10.0
set cycles [measure::cycles [measure::turn_on_events $table 0.5 $start]]
if {[llength $cycles] < 8} {
    error "only [llength $cycles] whole carrier cycles after the enable; eight are needed"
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
