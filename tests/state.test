# Known-answer tests of the state bench's measurement and of the supply record: tclsh tests/state.test
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
exec tclsh [file join $cases make_state_cases.tcl] 2>@ stderr

# upsets printed by the post script, with what it wrote on stderr
proc upsets {recorded clean} {
    global scripts cases
    set text [exec tclsh [file join $scripts state_post.tcl] \
        [file join $cases $recorded] [file join $cases $clean] 2> [file join $cases state_stderr.txt]]
    if {![regexp -line {^upsets = (\d+)$} $text -> count]} {
        error "no upsets line in: $text"
    }
    return $count
}

proc stderr_text {} {
    global cases
    set channel [open [file join $cases state_stderr.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

proc fails {args} {
    global scripts cases
    set paths [lmap name $args {file join $cases $name}]
    expr {[catch {exec tclsh [file join $scripts state_post.tcl] {*}$paths} message] != 0}
}

# measurement
test state-same "the clean run against itself has no upset" -body {
    upsets state_clean.dat state_clean.dat
} -result 0

test state-ringing "a ringing supply that every node follows is no upset" -body {
    upsets state_ringing.dat state_clean.dat
} -result 0

test state-planted "a flop that goes high by itself at 400 ns is one upset, named with its time" -body {
    list [upsets state_upset.dat state_clean.dat] \
        [regexp {upset: held differs from the clean run from 0\.4[0-9]+ us} [stderr_text]]
} -result {1 1}

test state-latch "a 3 ns flip of the supply-good latch between samples is one upset" -body {
    list [upsets state_latch_glitch.dat state_clean.dat] [regexp {upset: good } [stderr_text]]
} -result {1 1}

foreach {name files} {
    missing-column {state_no_good.dat state_clean.dat}
    missing-column-clean {state_clean.dat state_no_good.dat}
    unfinished {state_short.dat state_clean.dat}
    idle {state_idle.dat state_idle.dat}
    missing-file {state_clean.dat no_such_file.dat}
    garbled {garbled_number.dat state_clean.dat}
    one-file {state_clean.dat}
} {
    test state-fails-$name "a run with $name fails rather than giving zero" -body {
        fails {*}$files
    } -result 1
}

# supply record: a wake case of 1 ns steps whose inside rails ring after a
# hard-switched edge at 200 ns, its release at 100 ns
proc wake_table {path vss_peak {case after}} {
    set channel [open $path w]
    puts $channel " time  en  release  supply  vss_in  vdd_board"
    for {set index 0} {$index <= 600} {incr index} {
        set t [expr {$index * 1e-9}]
        set vss 0.0
        if {$t >= 200e-9} {
            set vss [expr {$vss_peak * exp(-($t - 200e-9) / 8e-9) * sin(2 * acos(-1) * ($t - 200e-9) / 1.5e-9 + 0.3)}]
        }
        set supply [expr {1.2 - 2 * $vss}]
        set release [expr {$t < 100e-9 ? 0.0 : 1.2 - $vss}]
        puts $channel [format " %.9e  1.2  %.9e  %.9e  %.9e  1.2" $t $release $supply $vss]
    }
    close $channel
}

proc record {args} {
    global scripts cases
    exec tclsh [file join $scripts supply_record.tcl] --output [file join $cases state_record.txt] {*}$args
    set channel [open [file join $cases state_record.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

proc record_points {text} {
    set points {}
    foreach line [split $text \n] {
        if {[scan $line "%g %g %g" time inside ground] == 3} {
            lappend points [list $time $inside $ground]
        }
    }
    return $points
}

wake_table [file join $cases wake_state_small_after.dat] 0.05
wake_table [file join $cases wake_state_large_before.dat] 0.1
wake_table [file join $cases wake_state_other.dat] 0.1

test record-worst "the case with the lowest supply is chosen, with its release and first clock edge" -body {
    set text [record --corner ff_hot [file join $cases wake_state_small_after.dat] [file join $cases wake_state_large_before.dat]]
    set release [regexp -inline -line {^# release_s = \S+$} $text]
    regexp -line {^# clock_edge_s = (\S+)$} $text -> edge
    list [regexp -line {^# corner ff_hot, case state_large_before,} $text] $release \
        [expr {abs($edge - (100e-9 + 1e-9 + 1 / 3.928e6 - 1e-9 + 1e-12)) < 1e-13}]
} -result {1 {{# release_s = 1.000000e-07}} 1}

test record-thinned "the record is thinned, keeps the deepest point and every point lies within 1 mV" -body {
    set points [record_points [record [file join $cases wake_state_large_before.dat]]]
    set times [lmap point $points {lindex $point 0}]
    set inside [lmap point $points {lindex $point 1}]
    set ground [lmap point $points {lindex $point 2}]
    source [file join $scripts measure.tcl]
    set error 0
    set lowest Inf
    for {set index 0} {$index <= 600} {incr index} {
        set t [expr {min($index * 1e-9, [lindex $times end])}]
        set vss 0.0
        if {$t >= 200e-9} {
            set vss [expr {0.1 * exp(-($t - 200e-9) / 8e-9) * sin(2 * acos(-1) * ($t - 200e-9) / 1.5e-9 + 0.3)}]
        }
        set error [expr {max($error, abs([measure::value_at $times $ground $t] - $vss),
            abs([measure::value_at $times $inside $t] - (1.2 - $vss)))}]
        set lowest [expr {min($lowest, 1.2 - 2 * $vss)}]
    }
    set deepest [measure::worst [lmap a $inside b $ground {expr {$a - $b}}] min]
    list [expr {[llength $points] < 400}] [expr {$error <= 1e-3}] [expr {abs($deepest - $lowest) < 2e-5}]
} -result {1 1 1}

test record-case-name "a case that is neither before nor after its release fails" -body {
    catch {record [file join $cases wake_state_other.dat]}
} -result 1

test record-missing-column "a wake case without vss_in fails" -body {
    catch {record [file join $cases missing_column.dat]}
} -result 1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "state: $passed passed, $failed failed"
exit [expr {$failed > 0}]
