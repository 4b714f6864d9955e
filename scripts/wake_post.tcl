# Wake-up figures, worst over the cases of the wake bench
source [file join [file dirname [info script]] measure.tcl]

set paths [measure::case_files $argv wake_*.dat]

set settles {}
set finals {}
set edges {}
set overlaps {}
set peaks {}
set parked {}
set releases {}
set supplies {}
set levels {}
set released 0
set bounces {}
set rails {}
set highs {}
set packaged 0
set drains {}
set gates {}
foreach path $paths {
    set case [file rootname [file tail $path]]
    set table [measure::read_table $path]
    set times [measure::column $table time]
    if {[catch {measure::first_rise $table en} start]} {
        error "$case: $start"
    }

    # Reference settling: the last time the current lies outside 5% of its
    # final value, taken as the mean of the last 100 ns. A reference that
    # never starts (under 1 uA at the end, a fifth of its design value) or
    # is still outside the band in the last 100 ns is given the whole run
    # after the enable, 2.49 us on the wake bench. That is above the row's
    # 2 us, so such a case fails by its figure instead of stopping the script.
    set current [measure::column $table iref]
    set end [lindex $times end]
    set final [measure::mean $times $current [expr {$end - 100e-9}] $end]
    set settled $end
    if {$final >= 1e-6} {
        set settled $start
        foreach t $times i $current {
            if {$t > $start && abs($i - $final) > 0.05 * $final} {
                set settled $t
            }
        }
        if {$settled > $end - 100e-9} {
            set settled $end
        }
    }

    # First switch-node edge, in either direction. A node that never
    # switches, as when the reference never starts, is given the whole run
    # after the enable in the same way.
    set out [measure::column $table out]
    set supply [measure::column $table vhv]
    set half [expr {0.5 * [measure::value_at $times $supply $start]}]
    set edge [lindex [measure::crossings $times $out $half both $start] 0]
    if {$edge eq ""} {
        set edge $end
    }

    # Until the first P quarter only the park may switch, so vhv current
    # there is shoot-through or a phase read wrongly.
    set current [measure::column $table ihv]
    if {[catch {measure::first_rise $table phase_p} first_p]} {
        error "$case: no P quarter in the run ($first_p)"
    }
    set before {}
    foreach t $times i $current {
        if {$t >= $first_p} {
            break
        }
        lappend before $i
    }
    set overlap [measure::overlap_time $table 1.0]
    set peak [measure::peak $current]
    set park_peak [measure::peak $before]
    measure::report ${case}_bias_settle_us [expr {1e6 * ($settled - $start)}]
    measure::report ${case}_bias_final_ua [expr {1e6 * $final}]
    measure::report ${case}_first_edge_us [expr {1e6 * ($edge - $start)}]
    measure::report ${case}_overlap_ns [expr {1e9 * $overlap}]
    measure::report ${case}_ihv_peak_ma [expr {1e3 * $peak}]
    measure::report ${case}_ihv_before_p_ma [expr {1e3 * $park_peak}]
    # Release of the sequencer's reset: en to vdd_seq within 10% of vdd and
    # to rst_seq_n rising, and vdd_seq as a share of vdd at the release. A
    # bench without the power switch writes no release column.
    if {[dict exists $table release]} {
        incr released
        set supply [measure::column $table supply]
        set seq [measure::column $table vdd_seq]
        set release [measure::column $table release]
        set rail [measure::value_at $times $supply $start]
        set good [lindex [measure::crossings $times $seq [expr {0.9 * $rail}] rise $start] 0]
        set up [lindex [measure::crossings $times $release [expr {0.5 * $rail}] rise $start] 0]
        if {$good eq "" || $up eq ""} {
            error "$case: vdd_seq never comes within 10% of vdd or rst_seq_n never rises"
        }
        set level [expr {100.0 * [measure::value_at $times $seq $up] / [measure::value_at $times $supply $up]}]
        measure::report ${case}_supply_ns [expr {1e9 * ($good - $start)}]
        measure::report ${case}_release_ns [expr {1e9 * ($up - $start)}]
        measure::report ${case}_release_supply_pct $level
        lappend supplies [expr {$good - $start}]
        lappend releases [expr {$up - $start}]
        lappend levels $level
    }

    # Supplies inside the package: vss inside against the board's ground,
    # vdd less vss inside as a share of the board's vdd at the same instant,
    # and vhv less vss inside against the board's vhv, over the whole run.
    # A bench on ideal supplies writes no vss_in column.
    if {[dict exists $table vss_in]} {
        incr packaged
        set bounce {}
        set rail {}
        set high {}
        foreach g [measure::column $table vss_in] \
                d [measure::column $table supply] b [measure::column $table vdd_board] \
                h [measure::column $table vhv] c [measure::column $table vhv_board] {
            if {$b <= 0 || $c <= 0} {
                error "$case: a board supply at or below 0 V"
            }
            lappend bounce [expr {abs($g)}]
            lappend rail [expr {100.0 * $d / $b}]
            lappend high [expr {100.0 * abs($h - $c) / $c}]
        }
        measure::report ${case}_vss_bounce_v [measure::peak $bounce]
        measure::report ${case}_vdd_inside_pct [measure::worst $rail min]
        measure::report ${case}_vhv_inside_pct [measure::peak $high]
        lappend bounces [measure::peak $bounce]
        lappend rails [measure::worst $rail min]
        lappend highs [measure::peak $high]
    }

    # Largest HV device voltages over the whole run, ringing included. Every
    # HV device sits between vhv and vss, so beyond the supply only the switch
    # node and the gates can raise one; the columns are against vss inside.
    set out [measure::column $table out]
    set high [measure::column $table vhv]
    set vds [list [measure::peak $high] [measure::peak $out]]
    foreach v $out h $high {
        lappend vds [expr {$h - $v}]
    }
    set vgs [list [measure::peak [measure::column $table gn]]]
    foreach g [measure::column $table gp] h $high {
        lappend vgs [expr {$h - $g}]
    }
    measure::report ${case}_vds_max_v [measure::peak $vds]
    measure::report ${case}_vgs_max_v [measure::peak $vgs]
    lappend drains [measure::peak $vds]
    lappend gates [measure::peak $vgs]

    lappend settles [expr {$settled - $start}]
    lappend finals $final
    lappend edges [expr {$edge - $start}]
    lappend overlaps $overlap
    lappend peaks $peak
    lappend parked $park_peak
}

measure::report bias_settle_us [expr {1e6 * [measure::worst $settles max]}]
measure::report bias_final_ua [expr {1e6 * [measure::worst $finals min]}]
measure::report first_edge_us [expr {1e6 * [measure::worst $edges max]}]
measure::report overlap_ns [expr {1e9 * [measure::worst $overlaps max]}]
measure::report ihv_peak_ma [expr {1e3 * [measure::worst $peaks max]}]
measure::report ihv_before_p_ma [expr {1e3 * [measure::worst $parked max]}]
if {$released > 0} {
    if {$released != [llength $paths]} {
        error "only $released of [llength $paths] cases have the release columns"
    }
    measure::report supply_ns [expr {1e9 * [measure::worst $supplies max]}]
    measure::report release_ns [expr {1e9 * [measure::worst $releases max]}]
    measure::report release_supply_pct [measure::worst $levels min]
}
measure::report vds_max_v [measure::peak $drains]
measure::report vgs_max_v [measure::peak $gates]
if {$packaged > 0} {
    if {$packaged != [llength $paths]} {
        error "only $packaged of [llength $paths] cases have the package columns"
    }
    measure::report vss_bounce_v [measure::peak $bounces]
    measure::report vdd_inside_pct [measure::worst $rails min]
    measure::report vhv_inside_pct [measure::peak $highs]
}
