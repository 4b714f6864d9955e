# Known-answer tests of the waveform measurements: tclsh tests/measure.test
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts measure.tcl]
exec tclsh [file join $cases make_cases.tcl] 2>@ stderr

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Figures printed by a post script as a dict, name to value.
proc figures {script args} {
    global scripts
    set text [exec tclsh [file join $scripts $script] {*}$args]
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc fails {script args} {
    global scripts
    expr {[catch {exec tclsh [file join $scripts $script] {*}$args} message] != 0}
}

# Signals of known spectrum
set pi [expr {acos(-1)}]
set period 1e-6
set times {}
set sine {}
set cosine {}
set square {}
for {set index 0} {$index <= 4000} {incr index} {
    set t [expr {$index * 2 * $period / 4000}]
    lappend times $t
    lappend sine [expr {2.0 * sin(2 * $pi * $t / $period)}]
    lappend cosine [expr {2.0 * cos(2 * $pi * $t / $period)}]
    lappend square [expr {fmod($t, $period) < $period / 2 ? 1.0 : -1.0}]
}

test harmonic-1 "a sine of peak 2 has a fundamental of 2, not 1 or 4" -body {
    near [measure::magnitude [measure::harmonic $times $sine 0 $period 2 1]] 2.0 0.002
} -result 1

test harmonic-2 "a square wave's third harmonic is a third of its fundamental" -body {
    near [measure::harmonic_dbc $times $square 0 $period 2 3] [expr {20 * log10(1 / 3.0)}] 0.05
} -result 1

test power-1 "in-phase voltage and current give half the product of peaks" -body {
    set current [lmap v $cosine {expr {0.25 * $v}}]
    near [measure::fundamental_power $times $cosine $current 0 $period 2] 0.5 0.001
} -result 1

test power-2 "an inverted current gives negative power" -body {
    set current [lmap v $cosine {expr {-0.25 * $v}}]
    near [measure::fundamental_power $times $cosine $current 0 $period 2] -0.5 0.001
} -result 1

test power-3 "a current in quadrature gives no power" -body {
    set current [lmap v $sine {expr {0.25 * $v}}]
    near [measure::fundamental_power $times $cosine $current 0 $period 2] 0.0 0.001
} -result 1

test crossing-1 "rising and falling crossings are told apart" -body {
    set up [measure::crossings $times $sine 1.0 rise 0 $period]
    set down [measure::crossings $times $sine 1.0 fall 0 $period]
    list [near [lindex $up 0] [expr {$period / 12}] 1e-9] [near [lindex $down 0] [expr {5 * $period / 12}] 1e-9]
} -result {1 1}

test mean-1 "mean of a full-wave rectified sine of peak 2 is 4/pi" -body {
    set rectified [lmap v $sine {expr {abs($v)}}]
    near [measure::mean $times $rectified 0 $period] [expr {4 / $pi}] 0.001
} -result 1

# Picking the worst
test worst-1 "largest of unequal values, largest last" -body {
    measure::worst {1.5 2.5 3.5} max
} -result 3.5
test worst-2 "largest of unequal values, largest first" -body {
    measure::worst {3.5 2.5 1.5} max
} -result 3.5
test worst-3 "smallest of unequal values, smallest first" -body {
    measure::worst {-4 2 7} min
} -result -4
test worst-4 "smallest of unequal values, smallest last" -body {
    measure::worst {7 2 -4} min
} -result -4
test worst-5 "an empty list is an error" -body {
    measure::worst {} max
} -returnCodes error -match glob -result "no values*"
test worst-6 "a value that is no number is an error" -body {
    measure::worst {1 nan? 2} max
} -returnCodes error -match glob -result "*not a number"

# Reading tables
test read-1 "a missing file is an error" -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result "no waveform file*"
test read-2 "a garbled number is an error" -body {
    measure::read_table [file join $cases garbled_number.dat]
} -returnCodes error -match glob -result "*is not a number"
test read-3 "a short row is an error" -body {
    measure::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result "*fields, not 3"
test read-4 "time running backwards is an error" -body {
    measure::read_table [file join $cases time_backwards.dat]
} -returnCodes error -match glob -result "*time runs backwards"
test read-5 "a missing column is an error" -body {
    measure::column [measure::read_table [file join $cases missing_column.dat]] ihv
} -returnCodes error -match glob -result "no column ihv*"

# Power bench post script on an ideal class DE waveform at 3.0 V: third
# harmonic -14.94 dBc, fundamental power 3.0^2 / (2 pi^2 31.88) = 14.30 mW.
test power-post-1 "ideal class DE: spectrum, power and efficiency" -body {
    set f [figures power_post.tcl [file join $cases power_ideal.dat]]
    list [near [dict get $f h3_dbc] -14.94 0.02] [near [dict get $f pout_mw] 14.30 0.02] \
        [near [dict get $f efficiency_pct] 90.0 0.05] [near [dict get $f vds_on_pct] 0.0 0.05] \
        [near [dict get $f skew_ns] 0.0 0.05] [near [dict get $f carrier_mhz] 0.982 0.001]
} -result {1 1 1 1 1 1}

test power-post-2 "turn-on voltage per side, on-resistance per side and skew sign" -body {
    set f [figures power_post.tcl [file join $cases power_offset.dat]]
    list [near [dict get $f vds_on_p_pct] 10.0 0.05] [near [dict get $f vds_on_n_pct] 5.0 0.05] \
        [near [dict get $f vds_on_pct] 10.0 0.05] [near [dict get $f ron_p_ohm] 2.0 0.02] \
        [near [dict get $f ron_n_ohm] 1.5 0.02] [near [dict get $f skew_ns] 5.0 0.05]
} -result {1 1 1 1 1 1}

test power-post-diode "body diode before turn-on: negative turn-on voltages, Ron through the spike" -body {
    set f [figures power_post.tcl [file join $cases power_diode.dat]]
    list [near [dict get $f vds_on_p_pct] -7.0 0.1] [near [dict get $f vds_on_n_pct] -4.0 0.1] \
        [near [dict get $f vds_on_pct] -4.0 0.1] [near [dict get $f ron_p_ohm] 2.0 0.02] \
        [near [dict get $f ron_n_ohm] 1.5 0.02] [near [dict get $f efficiency_pct] 90.0 0.05]
} -result {1 1 1 1 1 1}

test power-post-3 "a run whose turn-on voltage still moves fails" -body {
    fails power_post.tcl [file join $cases power_drift.dat]
} -result 1

test power-post-4 "a garbled file fails" -body {
    fails power_post.tcl [file join $cases garbled_number.dat]
} -result 1

test power-post-5 "a missing file fails" -body {
    fails power_post.tcl [file join $cases no_such_file.dat]
} -result 1

# Burst bench post script: seven of the last eight cycles, first at cycle 4.
test burst-post-1 "zero-voltage cycles and the first one" -body {
    set f [figures burst_post.tcl [file join $cases burst_late.dat]]
    list [dict get $f zvs_cycles] [near [dict get $f first_zvs_us] 4.2642 0.002] [dict get $f overlap_ns]
} -result {7 1 0}

test burst-post-2 "a run with no zero-voltage cycle fails rather than giving a number" -body {
    fails burst_post.tcl [file join $cases power_drift.dat]
} -result 1

test burst-post-3 "a garbled file fails" -body {
    fails burst_post.tcl [file join $cases garbled_number.dat]
} -result 1

# Wake bench post script: worst settling from one case, worst edge from the
# other, in both orders.
foreach {name order} {order-1 {wake_slow.dat wake_late.dat} order-2 {wake_late.dat wake_slow.dat}} {
    test wake-post-$name "worst of the cases, files in $order" -body {
        set f [figures wake_post.tcl {*}[lmap file $order {file join $cases $file}]]
        list [near [dict get $f bias_settle_us] [expr {0.2 * log(20) + 0.001}] 0.003] \
            [near [dict get $f first_edge_us] 1.4 0.002] [near [dict get $f ihv_before_p_ma] 5.0 0.001] \
            [near [dict get $f ihv_peak_ma] 700.0 0.1]
    } -result {1 1 1 1}
}
test wake-post-3 "a case without the reference current fails" -body {
    fails wake_post.tcl [file join $cases missing_column.dat]
} -result 1

# A reference that never starts or never settles gives the whole run after
# the enable (2.9 us here) as a figure that fails the row, not an error.
test wake-post-4 "a reference that never starts: settling and edge are the whole run" -body {
    set f [figures wake_post.tcl [file join $cases wake_dead.dat]]
    list [near [dict get $f bias_settle_us] 2.9 0.002] [near [dict get $f first_edge_us] 2.9 0.002] \
        [near [dict get $f bias_final_ua] 0.002 0.0001]
} -result {1 1 1}

test wake-post-5 "a reference still ringing at the end: settling is the whole run, edge as found" -body {
    set f [figures wake_post.tcl [file join $cases wake_ringing.dat]]
    list [near [dict get $f bias_settle_us] 2.9 0.002] [near [dict get $f first_edge_us] 1.1 0.002]
} -result {1 1}

foreach {name order} {order-1 {wake_dead.dat wake_slow.dat} order-2 {wake_slow.dat wake_dead.dat}} {
    test wake-post-dead-$name "a dead case is the worst, files in $order" -body {
        set f [figures wake_post.tcl {*}[lmap file $order {file join $cases $file}]]
        list [near [dict get $f bias_settle_us] 2.9 0.002] [near [dict get $f first_edge_us] 2.9 0.002] \
            [near [dict get $f bias_final_ua] 0.002 0.0001] [near [dict get $f ihv_before_p_ma] 5.0 0.001]
    } -result {1 1 1 1}
}

test wake-post-6 "a garbled file fails" -body {
    fails wake_post.tcl [file join $cases garbled_number.dat]
} -result 1

test wake-post-7 "a missing file fails" -body {
    fails wake_post.tcl [file join $cases no_such_file.dat]
} -result 1

foreach {name order} {
    order-1 {powerdown_a.dat powerdown_b.dat sequencer_stopped_static.dat sequencer_running_pulses.dat}
    order-2 {sequencer_running_pulses.dat sequencer_stopped_static.dat powerdown_b.dat powerdown_a.dat}
} {
    test powerdown-post-$name "worst core case plus worst sequencer share, files in $order" -body {
        set f [figures powerdown_post.tcl {*}[lmap file $order {file join $cases $file}]]
        list [near [dict get $f idd_ua] 6.0 0.01] [near [dict get $f idd_hv_ua] 1.0 0.001] \
            [near [dict get $f idd_vdd_ua] 4.0 0.001] [near [dict get $f sequencer_ua] 1.0 0.01] \
            [near [dict get $f sequencer_clock_ua] 0.7 0.01]
    } -result {1 1 1 1 1}
}
test powerdown-post-clocked "a clocked share is averaged over whole clock periods" -body {
    set f [figures powerdown_post.tcl [file join $cases sequencer_running_pulses.dat] \
        [file join $cases sequencer_stopped_static.dat]]
    list [near [dict get $f sequencer_ua] 1.0 0.01] [near [dict get $f idd_ua] 1.2 0.01]
} -result {1 1}
test powerdown-post-no-stopped "a sequencer without its stopped-clock case fails" -body {
    fails powerdown_post.tcl [file join $cases powerdown_a.dat] [file join $cases sequencer_running_pulses.dat]
} -result 1
test powerdown-post-no-share "a sequencer case without its supply's current fails" -body {
    fails powerdown_post.tcl [file join $cases powerdown_a.dat] [file join $cases sequencer_running_no_share.dat] \
        [file join $cases sequencer_stopped_static.dat]
} -result 1
test powerdown-post-no-sequencer "core cases alone fail" -body {
    fails powerdown_post.tcl [file join $cases powerdown_a.dat] [file join $cases powerdown_b.dat]
} -result 1
test powerdown-post-3 "a garbled case fails" -body {
    fails powerdown_post.tcl [file join $cases garbled_number.dat]
} -result 1

test powerdown-post-4 "a bench folder with no case written fails" -setup {
    set empty [file join [temporaryDirectory] no_cases]
    file mkdir $empty
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $empty
} -body {
    fails powerdown_post.tcl
} -cleanup {
    set env(SIGNOFF_DIR) $saved
    file delete -force $empty
} -result 1

# Wake bench with the power switch: worst supply delay and level from one
# case, worst release from the other, in both orders.
foreach {name order} {order-1 {wake_release_a.dat wake_release_b.dat} order-2 {wake_release_b.dat wake_release_a.dat}} {
    test wake-release-$name "release figures, files in $order" -body {
        set f [figures wake_post.tcl {*}[lmap file $order {file join $cases $file}]]
        list [near [dict get $f supply_ns] 46.5 0.05] [near [dict get $f release_ns] 81.0 0.05] \
            [near [dict get $f release_supply_pct] 96.25 0.05] [near [dict get $f first_edge_us] 1.1 0.002]
    } -result {1 1 1 1}
}
test wake-release-no-supply "a case with the release but without vdd_seq fails" -body {
    fails wake_post.tcl [file join $cases wake_release_no_supply.dat]
} -result 1
test wake-release-never "a release that never comes fails" -body {
    fails wake_post.tcl [file join $cases wake_release_never.dat]
} -result 1
test wake-release-mixed "cases with and without the release columns fail together" -body {
    fails wake_post.tcl [file join $cases wake_release_a.dat] [file join $cases wake_slow.dat]
} -result 1

# Wake bench through the package: the worst supply figures from one case,
# the largest device voltages from the other, in both orders.
foreach {name order} {order-1 {wake_package_a.dat wake_package_b.dat} order-2 {wake_package_b.dat wake_package_a.dat}} {
    test wake-package-$name "package figures, files in $order" -body {
        set f [figures wake_post.tcl {*}[lmap file $order {file join $cases $file}]]
        list [near [dict get $f vss_bounce_v] 0.2 0.0001] [near [dict get $f vdd_inside_pct] 80.0 0.01] \
            [near [dict get $f vhv_inside_pct] 10.0 0.01] [near [dict get $f vds_max_v] 3.5 0.0001] \
            [near [dict get $f vgs_max_v] 3.4 0.0001] [near [dict get $f release_ns] 49.0 0.05]
    } -result {1 1 1 1 1 1}
}
test wake-package-no-board "a case with vss inside but without the board's vhv fails" -body {
    fails wake_post.tcl [file join $cases wake_package_no_board.dat]
} -result 1
test wake-package-mixed "cases with and without the package columns fail together" -body {
    fails wake_post.tcl [file join $cases wake_package_a.dat] [file join $cases wake_release_a.dat]
} -result 1

# Burst bench with rst_n pulsed late in a P quarter: the cycles before it
# only, the overlap at the reset, and the larger excursion past either rail
# whichever rail it is.
foreach {name file} {low burst_reset_low.dat high burst_reset_high.dat} {
    test burst-reset-$name "reset figures, larger excursion past the $name rail" -body {
        set f [figures burst_post.tcl [file join $cases $file]]
        list [dict get $f zvs_cycles] [dict get $f cycles_run] [near [dict get $f first_zvs_us] 4.2642 0.002] \
            [near [dict get $f reset_overlap_ns] 4.667 0.05] [near [dict get $f overlap_ns] 4.667 0.05] \
            [near [dict get $f reset_excursion_v] 0.45 0.002] [near [dict get $f reset_quarter_pct] 80.0 2.0]
    } -result {7 11 1 1 1 1 1}
}
test burst-reset-outside "a reset outside a P quarter fails" -body {
    fails burst_post.tcl [file join $cases burst_reset_outside.dat]
} -result 1
test burst-reset-none "an rst column that never falls fails" -body {
    fails burst_post.tcl [file join $cases burst_reset_none.dat]
} -result 1
test burst-reset-within "a node within the rails after the reset gives 0, not a negative figure" -body {
    dict get [figures burst_post.tcl [file join $cases burst_reset_within.dat]] reset_excursion_v
} -result 0
test burst-reset-no-column "a run without the rst column prints no reset figures" -body {
    dict exists [figures burst_post.tcl [file join $cases burst_late.dat]] reset_excursion_v
} -result 0

# Powerdown with the clock and count pins and the header case
foreach {name order} {
    order-1 {powerdown_a.dat powerdown_b.dat sequencer_running_pins.dat sequencer_stopped_pins.dat header_a.dat}
    order-2 {header_b.dat sequencer_stopped_pins.dat sequencer_running_pins.dat powerdown_b.dat powerdown_a.dat}
} {
    test powerdown-pins-$name "share with the clock's positive part and the inputs, header drop, files in $order" -body {
        set f [figures powerdown_post.tcl {*}[lmap file $order {file join $cases $file}]]
        list [near [dict get $f sequencer_ua] 0.2443 0.0005] [near [dict get $f sequencer_clock_ua] 0.03928 0.0005] \
            [near [dict get $f idd_ua] 5.2443 0.0005] [near [dict get $f header_drop_mv] 30.0 0.01] \
            [near [dict get $f sequencer_peak_ma] 2.0 0.001] [near [dict get $f sequencer_cap_pf] 1.5 0.01] \
            [near [dict get $f header_release_ns] 40.0 0.3]
    } -result {1 1 1 1 1 1 1}
}
foreach {name file} {late header_late_release.dat no-p header_no_p.dat no-supply header_no_supply.dat garbled garbled_number.dat} {
    test powerdown-header-$name "a header case that is $name fails" -body {
        fails powerdown_post.tcl [file join $cases powerdown_a.dat] [file join $cases sequencer_running_pins.dat] \
            [file join $cases sequencer_stopped_pins.dat] [file join $cases $file]
    } -result 1
}
test powerdown-header-two "two header cases fail" -body {
    fails powerdown_post.tcl [file join $cases powerdown_a.dat] [file join $cases sequencer_running_pins.dat] \
        [file join $cases sequencer_stopped_pins.dat] [file join $cases header_a.dat] [file join $cases header_b.dat]
} -result 1

# Interlock bench: gate timing about rst_n and a short low on en in a P
# quarter. P's gate turns off 1.333 ns into its ramp and N's turns on 0.667 ns
# into its own, and the enable case's P gate also drops from 10 to 30 ns, so
# its hold is the last turn-off, not the first.
test interlock-post-held "hold, gap and quarter position of both cases with the interlock at work" -body {
    set f [figures interlock_post.tcl [file join $cases interlock_reset_held.dat] \
        [file join $cases interlock_enable_held.dat]]
    set offset [expr {100 * 3e-9 * 3.928e6}]
    list [near [dict get $f p_hold_reset_ns] 91.333 0.02] [near [dict get $f gap_reset_ns] 2.333 0.02] \
        [near [dict get $f p_hold_enable_ns] 93.333 0.02] [near [dict get $f gap_enable_ns] 11.333 0.02] \
        [near [dict get $f reset_quarter_pct] [expr {80 + $offset}] 0.02] \
        [near [dict get $f enable_quarter_pct] [expr {50 + $offset}] 0.02] \
        [dict get $f cycles_before_reset] [dict get $f cycles_before_enable] \
        [dict get $f overlap_reset_ns] [dict get $f overlap_enable_ns] [dict get $f overlap_ns]
} -result {1 1 1 1 1 1 1 1 0 0 0}

foreach {name reset enable overlap_reset overlap_enable worst} {
    reset-only interlock_reset_overlap.dat interlock_enable_held.dat 40.667 0 40.667
    enable-only interlock_reset_held.dat interlock_enable_overlap.dat 0 60.667 60.667
    enable-larger interlock_reset_overlap.dat interlock_enable_overlap.dat 40.667 60.667 60.667
    reset-larger interlock_reset_overlap_long.dat interlock_enable_overlap.dat 80.667 60.667 80.667
} {
    test interlock-post-$name "overlap of each case, negative gaps and the larger overlap ($name)" -body {
        set f [figures interlock_post.tcl [file join $cases $reset] [file join $cases $enable]]
        set gap_reset [expr {$overlap_reset > 0 ? -$overlap_reset : 2.333}]
        set gap_enable [expr {$overlap_enable > 0 ? -$overlap_enable : 11.333}]
        list [near [dict get $f overlap_reset_ns] $overlap_reset 0.1] \
            [near [dict get $f overlap_enable_ns] $overlap_enable 0.1] \
            [near [dict get $f gap_reset_ns] $gap_reset 0.02] [near [dict get $f gap_enable_ns] $gap_enable 0.02] \
            [near [dict get $f overlap_ns] $worst 0.1]
    } -result {1 1 1 1 1}
}

foreach {name reset enable} {
    dead-quarter interlock_reset_dead.dat interlock_enable_held.dat
    n-quarter interlock_reset_held.dat interlock_enable_n_quarter.dat
    first-quarter interlock_reset_first.dat interlock_enable_held.dat
    short-hold interlock_reset_short.dat interlock_enable_held.dat
    no-n interlock_reset_no_n.dat interlock_enable_held.dat
    no-phase interlock_reset_no_phase.dat interlock_enable_held.dat
    swapped interlock_enable_held.dat interlock_reset_held.dat
    garbled interlock_reset_held.dat garbled_number.dat
    missing interlock_reset_held.dat no_such_file.dat
} {
    test interlock-post-fail-$name "a run with $name fails" -body {
        fails interlock_post.tcl [file join $cases $reset] [file join $cases $enable]
    } -result 1
}
test interlock-post-one-file "a single case fails" -body {
    fails interlock_post.tcl [file join $cases interlock_reset_held.dat]
} -result 1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
