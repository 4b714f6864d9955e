# Power-down current, worst over the cases of the powerdown bench
#
# The macro's figure is the core's worst case plus the sequencer's worst idle
# share, from its cases with the clock running and stopped. The two draw from their own supplies and the sequencer's outputs are
# static in power-down, so the sum can only overstate the macro: in the cases
# that lose vdd the sequencer has no supply at all.
source [file join [file dirname [info script]] measure.tcl]

set paths [measure::case_files $argv {[ps][oe]*_*.dat}]

# Idle current is the mean over the last four clock periods of each case,
# from a transient, because an operating point can leave a latch metastable.
# Whole periods matter: the synchroniser still switches with the clock.
set window [expr {4.0 / 3.928e6}]

set cores {}
set shares {}
set running {}
set stopped {}
set gates {}
set worst_core {}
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
    set total [expr {$high + $low}]
    measure::report ${case}_core_ua [expr {1e6 * $total}]
    measure::report ${case}_hv_ua [expr {1e6 * $high}]
    measure::report ${case}_vdd_ua [expr {1e6 * $low}]
    if {[string match sequencer_* $case]} {
        set share [measure::mean $times [measure::column $table iseq] $from $end]
        measure::report ${case}_sequencer_ua [expr {1e6 * $share}]
        lappend shares $share
        if {[string match sequencer_running* $case]} {
            lappend running $share
        } elseif {[string match sequencer_stopped* $case]} {
            lappend stopped $share
        }
    }
    set supply [measure::value_at $times [measure::column $table vhv] $end]
    set gp [measure::value_at $times [measure::column $table gp] $end]
    set gn [measure::value_at $times [measure::column $table gn] $end]
    lappend cores $total
    lappend gates [expr {$supply - $gp}] $gn
    if {$total > $worst_total} {
        set worst_total $total
        set worst_core [list $high $low]
    }
}
if {[llength $running] == 0 || [llength $stopped] == 0} {
    error "the sequencer needs a case with the clock running and one with it stopped"
}

set core [measure::worst $cores max]
set share [measure::worst $shares max]
measure::report idd_ua [expr {1e6 * ($core + $share)}]
measure::report idd_hv_ua [expr {1e6 * [lindex $worst_core 0]}]
measure::report idd_vdd_ua [expr {1e6 * [lindex $worst_core 1]}]
measure::report sequencer_ua [expr {1e6 * $share}]

# The clock's part of the share: what the clock adds to the leakage while the
# sequencer waits in its reset state, the current that the clock gate is for.
set clocked [expr {[measure::worst $running max] - [measure::worst $stopped min]}]
measure::report sequencer_clock_ua [expr {1e6 * $clocked}]
measure::report gate_on_v [measure::worst $gates max]
