# Power-down current, worst over the cases of the powerdown bench
source [file join [file dirname [info script]] measure.tcl]

set paths [measure::case_files $argv powerdown_*.dat]

# Idle current is the mean over the last four clock periods of each case,
# from a transient, because an operating point can leave a latch metastable.
# Whole periods matter: the synchroniser still switches with the clock.
set window [expr {4.0 / 3.928e6}]

set totals {}
set sequencer {}
set gates {}
set worst_case {}
set worst_total -Inf
foreach path $paths {
    set case [file rootname [file tail $path]]
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set end [lindex $times end]
    set from [expr {$end - $window}]
    if {$from < [lindex $times 0]} {
        error "$case: the run is shorter than the averaging window"
    }
    set high [measure::mean $times [measure::column $table ihv] $from $end]
    set low [measure::mean $times [measure::column $table ivdd] $from $end]
    set logic [measure::mean $times [measure::column $table iseq] $from $end]
    set total [expr {$high + $low + $logic}]
    set supply [measure::value_at $times [measure::column $table vhv] $end]
    set gp [measure::value_at $times [measure::column $table gp] $end]
    set gn [measure::value_at $times [measure::column $table gn] $end]
    measure::report ${case}_idd_ua [expr {1e6 * $total}]
    measure::report ${case}_hv_ua [expr {1e6 * $high}]
    measure::report ${case}_vdd_ua [expr {1e6 * $low}]
    measure::report ${case}_sequencer_ua [expr {1e6 * $logic}]
    lappend totals $total
    lappend sequencer $logic
    lappend gates [expr {$supply - $gp}] $gn
    if {$total > $worst_total} {
        set worst_total $total
        set worst_case [list $high $low $logic]
    }
}

measure::report idd_ua [expr {1e6 * [measure::worst $totals max]}]
measure::report idd_hv_ua [expr {1e6 * [lindex $worst_case 0]}]
measure::report idd_vdd_ua [expr {1e6 * [lindex $worst_case 1]}]
measure::report idd_sequencer_ua [expr {1e6 * [lindex $worst_case 2]}]
measure::report sequencer_ua [expr {1e6 * [measure::worst $sequencer max]}]
measure::report gate_on_v [measure::worst $gates max]
