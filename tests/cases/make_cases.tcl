# Writes the synthetic waveform files (*.dat, not committed) in this folder:
# tclsh make_cases.tcl
#
# Each file has the columns of an ngspice wrdata table, so the measurement
# scripts read them exactly as they read a bench's output.

cd [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]
set supply 3.0
set resistance 31.88
set period [expr {4.0 / 3.928e6}]
set omega [expr {2.0 * $pi / $period}]

source write_table.tcl

# Ideal class DE switch node, angle zero at the P switch's turn-on.
proc node {theta} {
    global pi supply
    set theta [expr {fmod($theta, 2 * $pi)}]
    if {$theta < 0} {
        set theta [expr {$theta + 2 * $pi}]
    }
    if {$theta < $pi / 2} {
        return $supply
    } elseif {$theta < $pi} {
        return [expr {$supply * (1 + cos($theta))}]
    } elseif {$theta < 1.5 * $pi} {
        return 0.0
    }
    return [expr {$supply * cos($theta)}]
}

# Gate and phase waveforms: level high between on and off, 2 ns ramps.
proc pulse {t on off level period} {
    set t [expr {fmod($t, $period)}]
    if {$t < 0} {
        set t [expr {$t + $period}]
    }
    set ramp 2e-9
    foreach {a b} [list $on $off] {}
    set inside {}
    foreach shift [list 0 $period [expr {-$period}]] {
        set a1 [expr {$a + $shift}]
        set b1 [expr {$b + $shift}]
        if {$t >= $a1 && $t < $a1 + $ramp} {
            return [expr {$level * ($t - $a1) / $ramp}]
        }
        if {$t >= $a1 + $ramp && $t < $b1} {
            return $level
        }
        if {$t >= $b1 && $t < $b1 + $ramp} {
            return [expr {$level * (1 - ($t - $b1) / $ramp)}]
        }
    }
    return 0.0
}

# Power bench cases
#
# power_ideal: lossless switches turning on exactly at zero voltage, the
# supplies delivering the fundamental power over 0.9, phase sources 20 ns ahead
# of both gates.
# power_offset: the P gate reaches 0.5 V where the node is 10% short of the
# supply and the N gate where it is 5% above ground, on-resistances of 2 ohm
# (P) and 1.5 ohm (N), phase sources 25 ns ahead of the P gate and 20 ns ahead
# of the N gate.
proc power_case {name pangle nangle pdelay ndelay pron nron {sag 0}} {
    global pi supply resistance period omega
    set current [expr {$supply / ($pi * $resistance)}]
    set pout [expr {0.5 * $current * $current * $resistance}]
    set ramp 2e-9
    set crossing [expr {$ramp * 0.5 / $supply}]
    set pon [expr {$pangle / $omega - $crossing}]
    set non [expr {$nangle / $omega - $crossing}]
    set quarter [expr {$period / 4}]
    set rows {}
    set steps 2000
    for {set index 0} {$index <= 6 * $steps} {incr index} {
        set t [expr {$index * $period / $steps}]
        set theta [expr {$omega * $t}]
        set i [expr {$current * sin($theta)}]
        set v [expr {[node $theta] * (1 - $sag * floor($t / $period))}]
        if {$i > 0 && $v >= $supply} {
            set v [expr {$v - $pron * $i}]
        } elseif {$i < 0 && $v <= 0} {
            set v [expr {$v - $nron * $i}]
        }
        set gp [expr {$supply - [pulse $t $pon [expr {$pon + $quarter}] $supply $period]}]
        set gn [pulse $t $non [expr {$non + $quarter}] $supply $period]
        set phase_p [pulse $t [expr {$pon - $pdelay}] [expr {$pon - $pdelay + $quarter}] 1.2 $period]
        set phase_n [pulse $t [expr {$non - $ndelay}] [expr {$non - $ndelay + $quarter}] 1.2 $period]
        lappend rows [list $t $phase_p $phase_n $v $gp $gn $supply [expr {$pout / 0.9}] \
            [expr {$resistance * $i}] $i $i]
    }
    write_table $name {time phase_p phase_n out gp gn vhv psupply vrm irm iload} $rows
}

power_case power_ideal.dat 0 $pi 20e-9 20e-9 0 0
power_case power_offset.dat [expr {-acos(0.9)}] [expr {acos(-0.95)}] 25e-9 20e-9 2.0 1.5

# power_drift: the ideal case with the node's swing shrinking by 1% a cycle,
# a run that has not settled.
power_case power_drift.dat 0 $pi 20e-9 20e-9 0 0 0.01

# power_diode: a node that swings past each rail in the dead quarter and is
# held there by the body diode, 7% of the supply above vhv before the P
# turn-on and 4% below ground before the N turn-on. Each switch then pulls
# the node back to its rail in 2 ns, with a spike of three times the
# motional peak in the load current, and conducts with on-resistances of
# 2 ohm (P) and 1.5 ohm (N).
proc power_diode_case {name over under pron nron} {
    global pi supply resistance period omega
    set current [expr {$supply / ($pi * $resistance)}]
    set pout [expr {0.5 * $current * $current * $resistance}]
    set ramp 2e-9
    set crossing [expr {$ramp * 0.5 / $supply}]
    set quarter [expr {$period / 4}]
    set high [expr {$supply * (1 + $over)}]
    set low [expr {-$supply * $under}]
    set rows {}
    set steps 2000
    for {set index 0} {$index <= 6 * $steps} {incr index} {
        set t [expr {$index * $period / $steps}]
        set phase [expr {fmod($t, $period) / $period}]
        set i [expr {$current * sin($omega * $t)}]
        set spike 0.0
        if {$phase < 0.25} {
            set v [expr {$supply - $pron * $i}]
            set pull [expr {$phase * $period}]
            if {$pull < $ramp} {
                set v [expr {$high + ($v - $high) * $pull / $ramp}]
                set spike [expr {3.0 * $current}]
            }
        } elseif {$phase < 0.5} {
            set x [expr {($phase - 0.25) / 0.2}]
            set v [expr {$supply + ($low - $supply) * min($x, 1.0)}]
        } elseif {$phase < 0.75} {
            set v [expr {-$nron * $i}]
            set pull [expr {($phase - 0.5) * $period}]
            if {$pull < $ramp} {
                set v [expr {$low + ($v - $low) * $pull / $ramp}]
                set spike [expr {-3.0 * $current}]
            }
        } else {
            set x [expr {($phase - 0.75) / 0.2}]
            set v [expr {$low + ($high - $low) * min($x, 1.0)}]
        }
        set gp [expr {$supply - [pulse $t [expr {-$crossing}] [expr {$quarter - $crossing}] $supply $period]}]
        set gn [pulse $t [expr {$period / 2 - $crossing}] [expr {$period / 2 + $quarter - $crossing}] $supply $period]
        set phase_p [pulse $t [expr {-$crossing - 20e-9}] [expr {$quarter - $crossing - 20e-9}] 1.2 $period]
        set phase_n [pulse $t [expr {$period / 2 - $crossing - 20e-9}] [expr {$period / 2 + $quarter - $crossing - 20e-9}] 1.2 $period]
        lappend rows [list $t $phase_p $phase_n $v $gp $gn $supply [expr {$pout / 0.9}] \
            [expr {$resistance * $i}] $i [expr {$i + $spike}]]
    }
    write_table $name {time phase_p phase_n out gp gn vhv psupply vrm irm iload} $rows
}

power_diode_case power_diode.dat 0.07 0.04 2.0 1.5

# Burst bench case
#
# The enable rises at 0.3 us. Twelve cycles start at 1 us; each is listed by
# the node's distance from the rail, in percent of the supply, at the P and
# the N turn-on. Cycle 4 is the first with both at or under 10%, and the last
# eight hold one cycle (the tenth) at 11%, so seven count.
set percents {{40 35} {25 18} {12 9} {8 6} {5 4} {3 2} {2 2} {2 1} {1 1} {11 1} {1 1} {1 1}}
set points {}
set gates {}
set ramp 2e-9
set crossing [expr {$ramp * 0.5 / $supply}]
set t0 1e-6
set index 0
foreach pair $percents {
    lassign $pair pp np
    set pt [expr {$t0 + $index * $period}]
    set nt [expr {$pt + $period / 2}]
    lappend points [list [expr {$pt + $crossing}] [expr {$supply * (1 - $pp / 100.0)}]]
    lappend points [list [expr {$pt + $crossing + 20e-9}] $supply]
    lappend points [list [expr {$nt + $crossing}] [expr {$supply * $np / 100.0}]]
    lappend points [list [expr {$nt + $crossing + 20e-9}] 0.0]
    lappend gates [list $pt $nt]
    incr index
}
set rows {}
set step 1e-9
set last [expr {$t0 + 12 * $period + 100e-9}]
set position 0
for {set t 0.0} {$t <= $last} {set t [expr {$t + $step}]} {
    set en [expr {$t < 0.3e-6 ? 0.0 : ($t < 0.302e-6 ? 1.2 * ($t - 0.3e-6) / 2e-9 : 1.2)}]
    if {$t < [lindex $points 0 0]} {
        set v 0.0
    } else {
        while {$position < [llength $points] - 2 && $t >= [lindex $points [expr {$position + 1}] 0]} {
            incr position
        }
        lassign [lindex $points $position] ta va
        lassign [lindex $points [expr {$position + 1}] 0] tb
        set vb [lindex $points [expr {$position + 1}] 1]
        set v [expr {$t >= $tb ? $vb : $va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
    }
    set gp $supply
    set gn 0.0
    foreach pair $gates {
        lassign $pair pt nt
        set quarter [expr {$period / 4}]
        if {$t >= $pt && $t < $pt + $quarter + $ramp} {
            set gp [expr {$supply - [pulse [expr {$t - $pt}] 0 $quarter $supply 1.0]}]
        }
        if {$t >= $nt && $t < $nt + $quarter + $ramp} {
            set gn [pulse [expr {$t - $nt}] 0 $quarter $supply 1.0]
        }
    }
    lappend rows [list $t $en $v $gp $gn $supply]
}
write_table burst_late.dat {time en out gp gn vhv} $rows

# Wake bench cases
#
# wake_slow: reference time constant 200 ns, node falls through half the
# supply at 1.2 us, a 5 mA vhv spike at 0.8 us before the P quarter at 1.3 us.
# wake_late: time constant 100 ns, node rises at 1.5 us, a 2 mA spike before
# the P quarter at 1.4 us and 700 mA after it. Enable at 100 ns in both, so
# the worst settling and pre-P current come from the first file and the worst
# edge and peak current from the second.
proc wake_case {name tau edge falling pstart spikes} {
    global supply
    set rows {}
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index * 1e-9}]
        set en [expr {$t < 100e-9 ? 0.0 : 1.2}]
        set phase [expr {$t < $pstart ? 0.0 : 1.2}]
        set iref [expr {$t < 100e-9 ? 0.0 : 5e-6 * (1 - exp(-($t - 100e-9) / $tau))}]
        set x [expr {($t - $edge) / 10e-9}]
        set step [expr {$x < -0.5 ? 0.0 : ($x > 0.5 ? 1.0 : $x + 0.5)}]
        set out [expr {$falling ? $supply * (1 - $step) : $supply * $step}]
        set ihv 1e-6
        foreach {at amount} $spikes {
            if {abs($t - $at) < 0.5e-9} {
                set ihv $amount
            }
        }
        lappend rows [list $t $en $phase $out $iref $supply 0.0 $supply $ihv]
    }
    write_table $name {time en phase_p out iref gp gn vhv ihv} $rows
}
wake_case wake_slow.dat 200e-9 1.2e-6 1 1.3e-6 {0.8e-6 5e-3 1.35e-6 0.3}
wake_case wake_late.dat 100e-9 1.5e-6 0 1.4e-6 {0.9e-6 2e-3 1.45e-6 0.7}

# wake_dead: the reference never starts (2 nA of leakage) and the node stays
# at the supply. wake_ringing: the reference rings by 20% around 5 uA to the
# end of the run and the node falls at 1.2 us. Enable at 100 ns and a 3 us
# run as above, so each unsettled figure is the whole run after the enable.
proc wake_unsettled {name shape} {
    global supply pi
    set rows {}
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index * 1e-9}]
        set en [expr {$t < 100e-9 ? 0.0 : 1.2}]
        set phase [expr {$t < 1.3e-6 ? 0.0 : 1.2}]
        if {$shape eq "dead"} {
            set iref [expr {$t < 100e-9 ? 0.0 : 2e-9}]
            set out $supply
        } else {
            set iref [expr {$t < 100e-9 ? 0.0 : 5e-6 * (1 + 0.2 * sin(2 * $pi * ($t - 100e-9) / 200e-9))}]
            set out [expr {$t < 1.2e-6 ? $supply : 0.0}]
        }
        lappend rows [list $t $en $phase $out $iref $supply 0.0 $supply 1e-6]
    }
    write_table $name {time en phase_p out iref gp gn vhv ihv} $rows
}
wake_unsettled wake_dead.dat dead
wake_unsettled wake_ringing.dat ringing

# Powerdown cases: case a 3 uA from vhv and 0.5 uA from vdd, case b 1 uA
# and 4 uA, so the worst core case is b's 5 uA with the vdd part larger.
proc powerdown_case {name high low} {
    global supply
    set rows {}
    for {set index 0} {$index <= 1500} {incr index} {
        lappend rows [list [expr {$index * 1e-9}] $high $low $supply 0.0 $supply]
    }
    write_table $name {time ihv ivdd gp gn vhv} $rows
}
powerdown_case powerdown_a.dat 3e-6 0.5e-6
powerdown_case powerdown_b.dat 1e-6 4e-6

# Sequencer cases, with the core at 0.1 uA from each supply. The clocked one
# draws 10 uA for the first tenth of every clock period, so 1 uA over whole
# periods, and ends halfway through a pulse, where a 500 ns window would read
# 0.76 uA. The static one draws 0.3 uA.
proc sequencer_clocked {name} {
    global supply
    set clock [expr {1.0 / 3.928e6}]
    set rows {}
    for {set cycle 0} {$cycle <= 8} {incr cycle} {
        set start [expr {$cycle * $clock}]
        set stop [expr {$start + 0.1 * $clock}]
        lappend rows [list $start 1e-7 1e-7 0 $supply 0.0 $supply]
        lappend rows [list [expr {$start + 1e-15}] 1e-7 1e-7 10e-6 $supply 0.0 $supply]
        if {$cycle == 8} {
            lappend rows [list [expr {$start + 0.05 * $clock}] 1e-7 1e-7 10e-6 $supply 0.0 $supply]
            break
        }
        lappend rows [list $stop 1e-7 1e-7 10e-6 $supply 0.0 $supply]
        lappend rows [list [expr {$stop + 1e-15}] 1e-7 1e-7 0 $supply 0.0 $supply]
    }
    write_table $name {time ihv ivdd iseq gp gn vhv} $rows
}
sequencer_clocked sequencer_running_pulses.dat

set rows {}
for {set index 0} {$index <= 1500} {incr index} {
    lappend rows [list [expr {$index * 1e-9}] 1e-7 1e-7 3e-7 $supply 0.0 $supply]
}
write_table sequencer_stopped_static.dat {time ihv ivdd iseq gp gn vhv} $rows

# A sequencer case written without its own supply's current
set rows {}
for {set index 0} {$index <= 1500} {incr index} {
    lappend rows [list [expr {$index * 1e-9}] 1e-7 1e-7 $supply 0.0 $supply]
}
write_table sequencer_running_no_share.dat {time ihv ivdd gp gn vhv} $rows

# Wake cases with the power switch's release
#
# The enable crosses half supply at 99.5 ns. wake_release_a: vdd_seq ramps
# from 110 to 150 ns, so it is within 10% of 1.2 V at 146 ns, and rst_seq_n
# rises through half supply at 148.5 ns, with vdd_seq at 96.25%.
# wake_release_b: the ramp ends at 130 ns (within 10% at 128 ns) and the
# release is at 180.5 ns. So the worst supply delay (46.5 ns) and level come
# from a, the worst release (81 ns) from b.
proc release_rows {ramp_end release} {
    global supply
    set rows {}
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index * 1e-9}]
        set en [expr {$t < 100e-9 ? 0.0 : 1.2}]
        set phase [expr {$t < 1.3e-6 ? 0.0 : 1.2}]
        set iref [expr {$t < 100e-9 ? 0.0 : 5e-6 * (1 - exp(-($t - 100e-9) / 100e-9))}]
        set out [expr {$t < 1.2e-6 ? $supply : 0.0}]
        set seq [expr {$t < 110e-9 ? 0.0 : ($t > $ramp_end ? 1.2 : 1.2 * ($t - 110e-9) / ($ramp_end - 110e-9))}]
        set x [expr {($t - $release) / 1e-9}]
        set up [expr {$x < -0.5 ? 0.0 : ($x > 0.5 ? 1.2 : 1.2 * ($x + 0.5))}]
        lappend rows [list $t $en $phase $out $iref $supply 0.0 $supply 1e-6 $up $seq 1.2]
    }
    return $rows
}

# A table with only the named columns, or all of them
proc write_columns {name header rows columns} {
    if {[llength $columns]} {
        set keep [lmap column $columns {lsearch $header $column}]
        set header $columns
        set rows [lmap row $rows {lmap index $keep {lindex $row $index}}]
    }
    write_table $name $header $rows
}

proc wake_release_case {name ramp_end release {columns {}}} {
    write_columns $name {time en phase_p out iref gp gn vhv ihv release vdd_seq supply} \
        [release_rows $ramp_end $release] $columns
}
wake_release_case wake_release_a.dat 150e-9 148.5e-9
wake_release_case wake_release_b.dat 130e-9 180.5e-9
wake_release_case wake_release_no_supply.dat 150e-9 148.5e-9 \
    {time en phase_p out iref gp gn vhv ihv release supply}
wake_release_case wake_release_never.dat 150e-9 5e-6

# Wake cases through the package: the release case a, with vss inside,
# vdd less vss inside, both board supplies and vhv less vss inside. Each
# disturbance lasts 1 ns. wake_package_a: vss inside at -0.2 V at 1.6 us,
# vdd less vss inside 0.96 V (80% of the board's 1.2 V) at 1.7 us, vhv
# inside 3.3 V (10% high) at 1.8 us. wake_package_b: +0.1 V, 1.08 V, 2.85 V,
# and the switch node rings to 3.5 V at 2.5 us and the N gate to 3.4 V at
# 2.6 us. So the worst supply figures come from a and the device voltages
# from b. wake_package_no_board is a without the board's vhv.
proc wake_package_case {name bounce dip high ring gate {columns {}}} {
    global supply
    set rows {}
    set index 0
    foreach row [release_rows 150e-9 148.5e-9] {
        if {$index == 2500} {
            lset row 3 $ring
        }
        lset row 6 [expr {$index == 2600 ? $gate : 0.0}]
        lset row 7 [expr {$index == 1800 ? $high : $supply}]
        lset row 11 [expr {$index == 1700 ? $dip : 1.2}]
        lappend row [expr {$index == 1600 ? $bounce : 0.0}] 1.2 $supply
        lappend rows $row
        incr index
    }
    write_columns $name {time en phase_p out iref gp gn vhv ihv release vdd_seq supply vss_in vdd_board vhv_board} \
        $rows $columns
}
wake_package_case wake_package_a.dat -0.2 0.96 3.3 0.0 0.0
wake_package_case wake_package_b.dat 0.1 1.08 2.85 3.5 3.4
wake_package_case wake_package_no_board.dat -0.2 0.96 3.3 0.0 0.0 \
    {time en phase_p out iref gp gn vhv ihv release vdd_seq supply vss_in vdd_board}

# Burst cases with rst_n pulsed in a P quarter
#
# The burst of burst_late.dat, with the reset at 80% of the P quarter of the
# twelfth cycle, so eleven whole cycles come before it and seven of the last
# eight count, the first at cycle 4 as before. At the reset the N gate rises
# at once and the P gate returns to vhv 4 ns later (2 ns ramps on both), so
# both switches are on for 4.667 ns. The node then rises past vhv and later falls
# past 0 V, by 0.2 and 0.45 V in burst_reset_low.dat and by 0.45 and 0.2 V in
# burst_reset_high.dat, and not at all in burst_reset_within.dat.
# burst_reset_outside.dat pulses rst_n in a dead quarter and
# burst_reset_none.dat never pulses it.

# Linear interpolation in a list of {time value} points, held past the last.
proc interpolate {points t} {
    lassign [lindex $points 0] ta va
    foreach point [lrange $points 1 end] {
        lassign $point tb vb
        if {$t < $tb} {
            return [expr {$t <= $ta ? $va : $va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
        lassign $point ta va
    }
    return $va
}

proc burst_reset_case {name where beyond_low beyond_high} {
    global supply period
    set quarter [expr {$period / 4}]
    set ramp 2e-9
    set crossing [expr {$ramp * 0.5 / $supply}]
    set percents {{40 35} {25 18} {12 9} {8 6} {5 4} {3 2} {2 2} {2 1} {1 1} {11 1} {1 1} {1 1}}
    set t0 1e-6
    set last_p [expr {$t0 + 11 * $period}]
    if {$where eq "p"} {
        set reset [expr {$last_p + 0.8 * $quarter}]
    } elseif {$where eq "dead"} {
        set reset [expr {$last_p + 1.5 * $quarter}]
    } else {
        set reset Inf
    }
    set stop [expr {$last_p + $period}]
    set points [list {0 0.0}]
    for {set index 0} {$index < 12} {incr index} {
        lassign [lindex $percents $index] pp np
        set pt [expr {$t0 + $index * $period}]
        set nt [expr {$pt + $period / 2}]
        lappend points [list [expr {$pt + $crossing}] [expr {$supply * (1 - $pp / 100.0)}]] \
            [list [expr {$pt + $crossing + 20e-9}] $supply] [list [expr {$pt + $quarter}] $supply]
        if {$nt < $reset} {
            lappend points [list [expr {$nt + $crossing}] [expr {$supply * $np / 100.0}]] \
                [list [expr {$nt + $crossing + 20e-9}] 0.0] [list [expr {$nt + $quarter}] 0.0]
        }
    }
    set rows {}
    set t 0.0
    while {$t <= $stop} {
        set fine [expr {abs($t - $reset) < 30e-9}]
        set en [expr {$t < 0.3e-6 ? 0.0 : ($t < 0.302e-6 ? 1.2 * ($t - 0.3e-6) / 2e-9 : 1.2)}]
        set rst [expr {$t >= $reset && $t < $reset + 50e-9 ? 0.0 : 1.2}]

        # node: straight lines through the turn-on values of burst_late.dat,
        # 20 ns from each turn-on to its rail
        set v [interpolate $points $t]
        set gp $supply
        set gn 0.0
        set phase 0.0
        for {set index 0} {$index < 12} {incr index} {
            set pt [expr {$t0 + $index * $period}]
            set nt [expr {$pt + $period / 2}]
            set poff [expr {min($pt + $quarter, $reset + 4e-9)}]
            if {$t >= $pt && $t < $poff + $ramp} {
                set gp [expr {$supply - [pulse [expr {$t - $pt}] 0 [expr {$poff - $pt}] $supply 1.0]}]
            }
            if {$nt < $reset && $t >= $nt && $t < $nt + $quarter + $ramp} {
                set gn [pulse [expr {$t - $nt}] 0 $quarter $supply 1.0]
            }
            if {$t >= $pt - 3e-9 && $t < $pt - 3e-9 + $quarter && $t < $reset} {
                set phase 1.2
            }
        }
        if {$t >= $reset} {
            set gn [expr {$t < $reset + $ramp ? $supply * ($t - $reset) / $ramp : $supply}]
            set x [expr {($t - $reset - 5e-9) / 100e-9}]
            set pi [expr {acos(-1)}]
            if {$x < 0} {
                set v $supply
            } elseif {$x < 0.5} {
                set v [expr {$supply + $beyond_high * sin(2 * $pi * $x)}]
            } elseif {$x < 0.6} {
                set v [expr {$supply * (0.6 - $x) / 0.1}]
            } elseif {$x < 1.1} {
                set v [expr {-$beyond_low * sin(2 * $pi * ($x - 0.6))}]
            } else {
                set v 0.0
            }
        }
        lappend rows [list $t $en $v $gp $gn $supply $rst $phase]
        set t [expr {$t + ($fine ? 0.05e-9 : 1e-9)}]
    }
    write_table $name {time en out gp gn vhv rst phase} $rows
}
burst_reset_case burst_reset_low.dat p 0.45 0.2
burst_reset_case burst_reset_high.dat p 0.2 0.45
burst_reset_case burst_reset_outside.dat dead 0.45 0.2
burst_reset_case burst_reset_none.dat none 0.45 0.2
burst_reset_case burst_reset_within.dat p 0 0

# Sequencer cases with the clock and count pins. The clock source gives
# 50 uA for 0.2 ns at each rising edge and takes it back at each falling
# edge, so its positive part averages 39.28 nA and its plain mean nothing.
# The switch draws 0.2 uA and the count inputs 5 nA, so the share is
# 0.2443 uA with the clock running and 0.205 uA with it stopped.
proc sequencer_pins {name running} {
    global supply
    set clock [expr {1.0 / 3.928e6}]
    set rows {}
    set pulse 0.2e-9
    for {set cycle 0} {$cycle < 9} {incr cycle} {
        set start [expr {$cycle * $clock}]
        set fall [expr {$start + $clock / 2}]
        foreach {t i} [list $start 0 [expr {$start + 1e-15}] 50e-6 [expr {$start + $pulse}] 50e-6 \
                [expr {$start + $pulse + 1e-15}] 0 $fall 0 [expr {$fall + 1e-15}] -50e-6 \
                [expr {$fall + $pulse}] -50e-6 [expr {$fall + $pulse + 1e-15}] 0] {
            lappend rows [list $t 1e-7 1e-7 2e-7 [expr {$running * $i}] 5e-9 $supply 0.0 $supply]
        }
    }
    lappend rows [list [expr {8.9 * $clock}] 1e-7 1e-7 2e-7 0 5e-9 $supply 0.0 $supply]
    write_table $name {time ihv ivdd iseq iclk iinput gp gn vhv} $rows
}
sequencer_pins sequencer_running_pins.dat 1
sequencer_pins sequencer_stopped_pins.dat 0

# Header cases: the enable at 100 ns, vdd_seq ramping from 101 to 131 ns into
# 1.5 pF (60 uA) with 1 uA of leakage from 101 ns, rst_seq_n up at 140 ns, the
# clock from 250 ns and a P quarter from 1.5 us. vdd_seq dips by 30 mV with
# 2 mA and by 12 mV with 1.2 mA, at 500 and 800 ns in header_a.dat and the
# other way round in header_b.dat.
proc header_case {name first second {release 140e-9} {phase_at 1.5e-6} {columns {}}} {
    set clock [expr {1.0 / 3.928e6}]
    set rows {}
    for {set index 0} {$index <= 3600} {incr index} {
        set t [expr {$index * 0.5e-9}]
        set en [expr {$t < 100e-9 ? 0.0 : 1.2}]
        set seq [expr {$t < 101e-9 ? 0.0 : ($t < 131e-9 ? 1.2 * ($t - 101e-9) / 30e-9 : 1.2)}]
        set i [expr {$t < 101e-9 ? 0.0 : ($t < 131e-9 ? 61e-6 : 1e-6)}]
        foreach {at dip peak} [list 500e-9 {*}$first 800e-9 {*}$second] {
            if {abs($t - $at) < 0.25e-9} {
                set seq [expr {1.2 - $dip}]
                set i $peak
            }
        }
        set up [expr {$t < $release ? 0.0 : 1.2}]
        set clk [expr {$t >= 250e-9 && fmod($t - 250e-9, $clock) < $clock / 2 ? 1.2 : 0.0}]
        set phase [expr {$t < $phase_at ? 0.0 : 1.2}]
        lappend rows [list $t $en $clk $up $phase 1.2 $seq $i]
    }
    set header {time en clk release phase supply vdd_seq iblock}
    if {[llength $columns]} {
        set keep [lmap column $columns {lsearch $header $column}]
        set header $columns
        set rows [lmap row $rows {lmap index $keep {lindex $row $index}}]
    }
    write_table $name $header $rows
}
header_case header_a.dat {0.030 2e-3} {0.012 1.2e-3}
header_case header_b.dat {0.012 1.2e-3} {0.030 2e-3}
header_case header_late_release.dat {0.030 2e-3} {0.012 1.2e-3} 300e-9
header_case header_no_p.dat {0.030 2e-3} {0.012 1.2e-3} 140e-9 5e-6
header_case header_no_supply.dat {0.030 2e-3} {0.012 1.2e-3} 140e-9 1.5e-6 \
    {time en clk release phase supply iblock}

# Interlock bench cases
#
# The enable rises at 0.1 us and the bridge runs from 1 us, each P quarter's
# phase rising through half its level 3 ns ahead of its gate and every gate
# edge a 2 ns ramp. The event (rst or en low) comes in the P quarter of
# cycle `cycle`, `position` quarters after its start. From the event, P's
# gate starts to turn off after hold ns and N's gate starts to turn on after
# n_on ns and stays on. With glitch, P's gate is also off from 10 to 30 ns,
# as the drivers' own enable drops it. A gate counts as on past 1 V of drive
# on 3 V, which is 0.667 ns into a turn-on ramp and 1.333 ns into a turn-off
# ramp, so the known answers are:
#   p_hold = hold + 1.333 ns, gap = n_on - hold - 0.667 ns, and
#   overlap = hold - n_on + 0.667 ns where N comes first.
# The node sits at half the supply in the dead quarters, which no figure reads.

# Share of a 2 ns ramp up from a and down from b at t, 0 to 1.
proc interlock_on {t a b} {
    set ramp 2e-9
    if {$t < $a || $t >= $b + $ramp} {
        return 0.0
    }
    if {$t < $a + $ramp} {
        return [expr {($t - $a) / $ramp}]
    }
    if {$t < $b} {
        return 1.0
    }
    return [expr {1.0 - ($t - $b) / $ramp}]
}

proc interlock_case {name event cycle position hold n_on {glitch 0} {columns {}}} {
    global supply period
    set quarter [expr {$period / 4}]
    set t0 1e-6
    set at [expr {$t0 + $cycle * $period + $position * $quarter}]
    set width [expr {$event eq "rst" ? 50e-9 : 10e-9}]

    # on intervals of each gate and of the phase
    set p_intervals {}
    set n_intervals {}
    set phases {}
    for {set index 0} {$index <= $cycle} {incr index} {
        set pt [expr {$t0 + $index * $period}]
        set nt [expr {$pt + $period / 2}]
        if {$pt + $quarter <= $at} {
            lappend p_intervals [list $pt [expr {$pt + $quarter}]]
            lappend phases [list [expr {$pt - 4e-9}] [expr {$pt - 4e-9 + $quarter}]]
        } elseif {$glitch} {
            lappend p_intervals [list $pt [expr {$at + 10e-9}]] [list [expr {$at + 30e-9}] [expr {$at + $hold}]]
            lappend phases [list [expr {$pt - 4e-9}] [expr {$at + 2e-9}]]
        } else {
            lappend p_intervals [list $pt [expr {$at + $hold}]]
            lappend phases [list [expr {$pt - 4e-9}] [expr {$at + 2e-9}]]
        }
        if {$nt + $quarter <= $at} {
            lappend n_intervals [list $nt [expr {$nt + $quarter}]]
        } elseif {$nt <= $at} {
            lappend n_intervals [list $nt Inf]
        }
    }
    if {$n_on ne ""} {
        lappend n_intervals [list [expr {$at + $n_on}] Inf]
    }

    # 1 ns steps, and 0.1 ns steps aligned on the event about it
    set times {}
    for {set t 0.0} {$t < $at - 2e-9} {set t [expr {$t + 1e-9}]} {
        lappend times $t
    }
    for {set step -20} {$step <= 1500} {incr step} {
        lappend times [expr {$at + $step * 0.1e-9}]
    }
    for {set t [expr {$at + 151e-9}]} {$t <= $at + 250e-9} {set t [expr {$t + 1e-9}]} {
        lappend times $t
    }

    set rows {}
    foreach t $times {
        set en [expr {$t < 0.1e-6 ? 0.0 : ($t < 0.102e-6 ? 1.2 * ($t - 0.1e-6) / 2e-9 : 1.2)}]
        set low [expr {1.2 * [interlock_on $t [expr {$at - 1e-9}] [expr {$at - 1e-9 + $width}]]}]
        set rst 1.2
        if {$event eq "rst"} {
            set rst [expr {1.2 - $low}]
        } else {
            set en [expr {$en - $low}]
        }
        set p 0.0
        foreach interval $p_intervals {
            set p [expr {max($p, [interlock_on $t {*}$interval])}]
        }
        set n 0.0
        foreach interval $n_intervals {
            set n [expr {max($n, [interlock_on $t {*}$interval])}]
        }
        set phase 0.0
        foreach interval $phases {
            set phase [expr {max($phase, 1.2 * [interlock_on $t {*}$interval])}]
        }
        set out [expr {$supply * (0.5 + 0.5 * ($p - $n))}]
        lappend rows [list $t $en $rst $phase $out [expr {$supply * (1 - $p)}] [expr {$supply * $n}] $supply]
    }
    set header {time en rst phase out gp gn vhv}
    if {[llength $columns]} {
        set keep [lmap column $columns {lsearch $header $column}]
        set header $columns
        set rows [lmap row $rows {lmap index $keep {lindex $row $index}}]
    }
    write_table $name $header $rows
}

# held: the interlock at work, N on 2.333 ns (reset) and 11.333 ns (enable)
# after P's last turn-off. overlap: N on 40.667 ns (reset), 80.667 ns
# (reset, long) and 60.667 ns (enable, N coming after the glitch) before it.
interlock_case interlock_reset_held.dat rst 1 0.8 90e-9 93e-9
interlock_case interlock_enable_held.dat en 1 0.5 92e-9 104e-9 1
interlock_case interlock_reset_overlap.dat rst 1 0.8 90e-9 50e-9
interlock_case interlock_reset_overlap_long.dat rst 1 0.8 90e-9 10e-9
interlock_case interlock_enable_overlap.dat en 1 0.5 92e-9 32e-9 1

# cases that must fail: rst_n in the dead quarter after P, en in the N
# quarter, rst_n in the first P quarter with no whole cycle before it, a P
# hold of 3 ns (the code never reached the trim), N never turning on, and a
# reset case without the phase column
interlock_case interlock_reset_dead.dat rst 1 1.5 90e-9 93e-9
interlock_case interlock_enable_n_quarter.dat en 1 2.5 92e-9 104e-9
interlock_case interlock_reset_first.dat rst 0 0.8 90e-9 93e-9
interlock_case interlock_reset_short.dat rst 1 0.8 3e-9 6e-9
interlock_case interlock_reset_no_n.dat rst 1 0.8 90e-9 {}
interlock_case interlock_reset_no_phase.dat rst 1 0.8 90e-9 93e-9 0 {time en rst out gp gn vhv}
