# Steady-state figures of the power bench from power.dat
source [file join [file dirname [info script]] measure.tcl]

set path [expr {$argc ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) power.dat]}]
set table [measure::read_table $path]
set times [measure::column $table time]

# Measured window
#
# The last four whole carrier periods, each from one rising edge of the P
# phase source to the next.
set phase [measure::column $table phase_p]
set edges [measure::crossings $times $phase [expr {0.5 * [measure::peak $phase]}] rise]
if {[llength $edges] < 5} {
    error "only [llength $edges] P phase edges; four whole periods are needed"
}
set start [lindex $edges end-4]
set stop [lindex $edges end]
set period [expr {($stop - $start) / 4.0}]

# Power and spectrum
set out [measure::column $table out]
set pout [measure::fundamental_power $times [measure::column $table vrm] [measure::column $table irm] $start $period 4]
set psupply [measure::mean $times [measure::column $table psupply] $start $stop]
if {$psupply <= 0} {
    error "the supplies deliver no power"
}
set h3 [measure::harmonic_dbc $times $out $start $period 4 3]

# Turn-on voltage per edge, with the settling check
#
# The run fails itself if the last two cycles' turn-on voltages of either
# switch differ by more than 0.3 point: the state has not settled.
set events [measure::turn_on_events $table 0.5 $start $stop]
foreach side {p n} {
    set values($side) {}
    foreach event $events {
        if {[lindex $event 1] eq $side} {
            lappend values($side) [lindex $event 2]
        }
    }
    if {[llength $values($side)] < 2} {
        error "fewer than two turn-on edges of the $side switch in the window"
    }
    set drift [expr {abs([lindex $values($side) end] - [lindex $values($side) end-1])}]
    if {$drift > 0.3} {
        error "not settled: the $side switch's turn-on voltage moved [format %.2f $drift] points in the last cycle"
    }
}

# Delays from the phase sources and on-resistance
set supply [measure::column $table vhv]
set gp [measure::column $table gp]
set gn [measure::column $table gn]
set half [expr {0.5 * [measure::mean $times $supply $start $stop]}]
set pdelays {}
foreach edge [lrange $edges end-4 end-1] {
    set gate [lindex [measure::crossings $times $gp $half fall $edge $stop] 0]
    if {$gate eq ""} {
        error "no gp edge follows the P phase edge at $edge"
    }
    lappend pdelays [expr {$gate - $edge}]
}
set nphase [measure::column $table phase_n]
set ndelays {}
foreach edge [measure::crossings $times $nphase [expr {0.5 * [measure::peak $nphase]}] rise $start $stop] {
    set gate [lindex [measure::crossings $times $gn $half rise $edge $stop] 0]
    if {$gate ne ""} {
        lappend ndelays [expr {$gate - $edge}]
    }
}
if {[llength $ndelays] == 0} {
    error "no N phase edge in the window"
}
set pdelay [expr {[tcl::mathop::+ {*}$pdelays] / [llength $pdelays]}]
set ndelay [expr {[tcl::mathop::+ {*}$ndelays] / [llength $ndelays]}]

# On-resistance from the samples where a gate is fully on, the node has
# settled and the load current is above half its settled peak in that
# switch's direction. A switch that turns on while the body diode holds the
# node past its rail pulls the node back within a few nanoseconds, and the
# node capacitance's current then spikes far above the motional peak, so the
# node's slew (above 2 V/us, ten times the Ron drop's) marks those samples.
set load [measure::column $table iload]
set settled [measure::settled $times $out 2e6]
set on_p {}
set on_n {}
foreach t $times i $load s $supply p $gp n $gn still $settled {
    if {$t < $start || $t > $stop || !$still} {
        continue
    }
    if {$p < 0.1 * $s} {
        lappend on_p $i
    } elseif {$n > 0.9 * $s} {
        lappend on_n $i
    }
}
if {[llength $on_p] == 0 || [llength $on_n] == 0} {
    error "one of the switches is never fully on with the node settled"
}
set high [measure::worst $on_p max]
set low [measure::worst $on_n min]
set pdrop 0.0
set psquare 0.0
set ndrop 0.0
set nsquare 0.0
foreach t $times i $load v $out s $supply p $gp n $gn still $settled {
    if {$t < $start || $t > $stop || !$still} {
        continue
    }
    if {$p < 0.1 * $s && $i > 0.5 * $high} {
        set pdrop [expr {$pdrop + ($s - $v) * $i}]
        set psquare [expr {$psquare + $i * $i}]
    } elseif {$n > 0.9 * $s && $i < 0.5 * $low} {
        set ndrop [expr {$ndrop - $v * $i}]
        set nsquare [expr {$nsquare + $i * $i}]
    }
}
if {$psquare == 0 || $nsquare == 0} {
    error "the load current has no clear on-interval for one of the switches"
}

# Largest device voltages
#
# Every HV device sits between vhv and vss, so beyond the supply only the
# switch node's overshoot and the gates' swing can raise a device voltage.
set vds [list [measure::peak $supply] [measure::peak $out]]
foreach v $out s $supply {
    lappend vds [expr {$s - $v}]
}
set vgs [list [measure::peak $gn] [measure::peak $supply]]
foreach g $gp s $supply {
    lappend vgs [expr {$s - $g}]
}

measure::report efficiency_pct [expr {100.0 * $pout / $psupply}]
measure::report pout_mw [expr {1e3 * $pout}]
measure::report ptotal_mw [expr {1e3 * $psupply}]
measure::report h3_dbc $h3
measure::report vds_on_pct [measure::peak $values(p) $values(n)]
measure::report vds_on_p_pct [measure::peak $values(p)]
measure::report vds_on_n_pct [measure::peak $values(n)]
measure::report ron_p_ohm [expr {$pdrop / $psquare}]
measure::report ron_n_ohm [expr {$ndrop / $nsquare}]
measure::report delay_p_ns [expr {1e9 * $pdelay}]
measure::report delay_n_ns [expr {1e9 * $ndelay}]
measure::report skew_ns [expr {1e9 * ($pdelay - $ndelay)}]
measure::report vds_max_v [measure::peak $vds]
measure::report vgs_max_v [measure::peak $vgs]
measure::report carrier_mhz [expr {1e-6 / $period}]
