# Known-answer tests of the trim bench's measurements: tclsh tests/trim.test
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts bench_deck.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    global cases
    file join $cases $name
}

# Trim block figures
#
# trim_on_trim.log: falling edge 0.6 + 13 k ns on P and 0.5 + 12 k ns on N,
# rising edge 0.3 ns on P and 0.4 + 0.01 k ns on N, 0.4 + 0.7 k uA.
test trim-1 "figures per code, P and N apart" -body {
    set trim [model::read_trim [case trim_on_trim.log]]
    list [dict size $trim] [near [dict get $trim 5 fall_p] 65.6 1e-9] [near [dict get $trim 5 fall_n] 60.5 1e-9] \
        [near [dict get $trim 3 rise_p] 0.3 1e-9] [near [dict get $trim 3 rise_n] 0.43 1e-9] \
        [near [dict get $trim 7 idd] 5.3 1e-9] [near [dict get $trim 0 idd] 0.4 1e-9] \
        [near [dict get $trim 2 extension_n] 24 1e-9]
} -result {8 1 1 1 1 1 1 1}
test trim-2 "a code missing from the log is an error" -body {
    model::read_trim [case trim_on_trim_missing.log]
} -returnCodes error -match glob -result "*does not print idd5_ua"
test trim-3 "a figure without its number is an error" -body {
    model::read_trim [case trim_on_trim_garbled.log]
} -returnCodes error -match glob -result "*rise_n3_ns*not a number"
test trim-4 "a negative delay is an error" -body {
    model::read_trim [case trim_on_trim_negative.log]
} -returnCodes error -match glob -result "*code 6's n delay is negative"
test trim-5 "a missing log is an error" -body {
    model::read_trim [case no_such_file.log]
} -returnCodes error -match glob -result "no simulation log*"

# Model parameters
#
# Distinct figures on every side, so a swap or a lost scale shows.
set switch {ron_p_ohm 1.4 ron_n_ohm 1.5 leak_p_na 0.4 leak_n_na 0.02 diode_low_ma 10 diode_high_ma 30
    diode_p_low_v 0.6 diode_p_high_v 0.8 diode_n_low_v 0.7 diode_n_high_v 1.1 cdrain_pf 3.7}
set shunt {carray_pf 191.4}
set drive {delay_p_on_ns 3.0 delay_p_off_ns 2.1 delay_n_on_ns 3.1 delay_n_off_ns 2.2 gate_p_on_pj 48
    gate_p_off_pj 37 gate_n_on_pj 39 gate_n_off_pj 1.6 bias_ua 23.7 shift_hv_ua 0.44 shift_vdd_ua 0.062}
set load {c0 1.388e-9 rm 31.88 lm 100e-6 cm 286e-12 r3 95.64 l3 100e-6 c3 31.778e-12}

test parameters-1 "SI units, the diodes' lines and the trim at the code asked for" -body {
    set p [model::parameters 3.0 1.2 $switch $shunt $drive $load [model::read_trim [case trim_on_trim.log]] 4]
    list [near [dict get $p roff_p] 7.5e9 1] [near [dict get $p roff_n] 1.5e11 1] \
        [near [dict get $p diode_drop_p] 0.5 1e-9] [near [dict get $p diode_res_p] 10.0 1e-9] \
        [near [dict get $p diode_drop_n] 0.5 1e-9] [near [dict get $p diode_res_n] 20.0 1e-9] \
        [near [dict get $p c_array] 191.4e-12 1e-18] [near [dict get $p c_drain] 3.7e-12 1e-18] \
        [near [dict get $p delay_n_off] 2.2e-9 1e-15] [near [dict get $p gate_n_off] 1.6e-12 1e-18] \
        [near [dict get $p i_shift_vdd] 0.062e-6 1e-12] [near [dict get $p cm] 286e-12 1e-18] \
        [near [dict get $p trim_rise_p] 0.3e-9 1e-15] [near [dict get $p trim_rise_n] 0.44e-9 1e-15] \
        [near [dict get $p trim_fall_p] 52.6e-9 1e-15] [near [dict get $p trim_fall_n] 48.5e-9 1e-15] \
        [near [dict get $p i_trim] 3.2e-6 1e-12] [dict size $p]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 35}
test parameters-2 "a code that the trim figures lack is an error" -body {
    model::parameters 3.0 1.2 $switch $shunt $drive $load [dict create 0 {}] 3
} -returnCodes error -match glob -result "*no code 3"
test parameters-3 "a switch without leakage is an error" -body {
    model::parameters 3.0 1.2 [dict replace $switch leak_n_na 0] $shunt $drive $load \
        [model::read_trim [case trim_on_trim.log]] 0
} -returnCodes error -match glob -result "*n switch shows no leakage*"

# The spread
test spread-1 "nine cases, the stated load first, one value changed in each other" -body {
    set spread [model::read_spread [case trim_spread.txt]]
    set changed [lmap entry $spread {dict size [lindex $entry 2]}]
    set cm [dict get [lindex [lsearch -index 0 -inline $spread cm_low2p5] 2] cm]
    set lm [dict get [lindex [lsearch -index 0 -inline $spread lm_low2] 2] lm]
    list [llength $spread] [lindex $spread 0 0] [dict size [lindex $spread 0 2]] [lsort -unique [lrange $changed 1 end]] \
        [near $cm [expr {0.975 * 286e-12}] 1e-16] [near $lm 98e-6 1e-12] \
        [expr {[lsort -unique [lmap entry $spread {string is integer [lindex $entry 1]}]] == 1}]
} -result {9 stated 0 1 1 1 1}
test spread-2 "the other elements of the transducer are the stated ones" -body {
    set spread [model::read_spread [case trim_spread.txt]]
    lsort -unique [concat {*}[lmap entry $spread {dict keys [lindex $entry 2]}]]
} -result {c0 cm lm rm}
foreach {name file message} {
    3 trim_spread_bad_code.txt "*'8' is not a code from 0 to 7"
    4 trim_spread_bad_element.txt "*'lx' is not an element*"
    5 trim_spread_odd.txt "*is not a name, a code and element value pairs"
    6 trim_spread_twice.txt "*case cm_low2 is stated twice"
    7 trim_spread_empty.txt "*states no case"
    8 trim_spread_garbled.txt "*not a SPICE number"
    9 no_such_file.txt "no spread file*"
} {
    test spread-$name "a bad spread file is an error: $file" -body {
        model::read_spread [case $file]
    } -returnCodes error -match glob -result $message
}

# The power deck with a case's load and code, through the trim fixture
set swaps {fixture.spice fixture_trim.spice}
set deck [bench_deck::expand [file join $root benches power.sp] {} $swaps]

test deck-pair-1 "the power bench itself leaves the trim pair out" -body {
    llength [lsearch -all -regexp [bench_deck::expand [file join $root benches power.sp] {}] \
        {dashu_on_trim$|dashu_trim_pair$}]
} -result 0
test deck-pair-2 "the trim fixture puts the pair in, between the phase buffers and the core" -body {
    lmap line [lsearch -all -inline -regexp $deck {dashu_trim_pair$|dashu_core$}] {lrange $line 1 end-1}
} -result {{phase_p phase_n on_trim0 on_trim1 on_trim2 trim_p trim_n vdd 0} {bias_en trim_p trim_n out vdd vhv 0}}
test deck-pair-3 "the pair's two copies are cross-connected" -body {
    set pair [split [bench_deck::read_text [file join $root ip dashu_trim_pair.spice]] \n]
    lmap line [lsearch -all -inline -regexp $pair {dashu_on_trim$}] {lrange $line 1 2}
} -result {{phase_p trim_n} {phase_n trim_p}}

proc changed {before after} {
    set result {}
    foreach a $before b $after {
        if {$a ne $b} {
            lappend result $b
        }
    }
    return $result
}

test deck-1 "the transducer's values and the code, nothing else" -body {
    changed $deck [model::load_deck {cm 278.85e-12 c0 1.5268e-9} 5 $deck]
} -result {{.param on_trim=5} {c0 out vss 1.5268e-09} {cm m2 m3 2.7885e-10}}
test deck-2 "the stated load at code 0 leaves the deck as it is" -body {
    changed $deck [model::load_deck {} 0 $deck]
} -result {}
test deck-3 "an element outside the transducer is left alone" -body {
    set lines [linsert $deck 1 "rm x 0 1k"]
    lindex [model::load_deck {rm 28.692} 3 $lines] 1
} -result {rm x 0 1k}
test deck-4 "a deck without the transducer is an error" -body {
    model::load_deck {rm 28.692} 3 [lsearch -all -inline -not -regexp $deck {^\.subckt dashu_transducer}]
} -returnCodes error -match glob -result "*does not hold rm once"
test deck-5 "a deck without the code parameter is an error" -body {
    model::load_deck {} 3 [lsearch -all -inline -not -regexp $deck {^\.param on_trim}]
} -returnCodes error -match glob -result "*sets on_trim 0 times*"
test deck-6 "a deck that sets the code twice is an error" -body {
    model::load_deck {} 3 [linsert $deck 1 ".param on_trim=2"]
} -returnCodes error -match glob -result "*sets on_trim 2 times*"
test deck-7 "a code beyond the pins is an error" -body {
    model::load_deck {} 8 $deck
} -returnCodes error -match glob -result "*not a code from 0 to 7"

# A deck through bench_deck::run with a transform: 2 V over 1k and 1k is
# 1 V, over 1k and 3k 1.5 V.
proc with_signoff {script} {
    global env
    set saved [array get env SIGNOFF_*]
    set folder [makeDirectory deck_run]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [makeFile "* no header" header.spice $folder]
    set env(SIGNOFF_NETLIST) [makeFile "* no cells" netlist.spice $folder]
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set failed [catch {uplevel 1 $script} result]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    if {$failed} {
        error $result
    }
    return $result
}

proc resistor {value lines} {
    lmap line $lines {regsub {^r2 b 0 \S+$} $line "r2 b 0 $value"}
}

test run-1 "the transform reaches the deck that runs" -body {
    with_signoff {
        set plain [bench_deck::run [case trim_divider.sp] plain]
        set changed [bench_deck::run [case trim_divider.sp] changed [list resistor 3k]]
        list [near [dict get [model::read_figures [file join $plain run.log] vb_v] vb_v] 1.0 1e-6] \
            [near [dict get [model::read_figures [file join $changed run.log] vb_v] vb_v] 1.5 1e-6]
    }
} -result {1 1}

# Turn-on voltages of the last cycle: trim_events.txt ends at P 2.5% and
# N -1.5% (the diode conducted first), 0.1 point from the cycle before.
test settled-1 "the last cycle's turn-on voltages, signs kept" -body {
    lassign [model::settled_turn_on [model::read_events [case trim_events.txt]] 0.3] p n
    list [near $p 2.5 1e-9] [near $n -1.5 1e-9]
} -result {1 1}
test settled-2 "a turn-on voltage still moving is an error" -body {
    model::settled_turn_on [model::read_events [case trim_events_unsettled.txt]] 0.3
} -returnCodes error -match glob -result "not settled: the n switch's*0.90 points*"
test settled-3 "a single cycle is an error" -body {
    model::settled_turn_on [model::read_events [case trim_events_short.txt]] 0.3
} -returnCodes error -match glob -result "fewer than two whole cycles"

test larger-1 "the larger magnitude with its sign, in both orders" -body {
    list [model::larger_turn_on 2.0 -3.0] [model::larger_turn_on -3.0 2.0] [model::larger_turn_on 3.0 -2.0] \
        [model::larger_turn_on -2.0 3.0]
} -result {-3.0 -3.0 3.0 3.0}
test larger-2 "a value that is no number is an error" -body {
    model::larger_turn_on 2.0 failed
} -returnCodes error -match glob -result "*not a number"

# The code with the smallest magnitude, not the smallest signed value
test pick-1 "smallest magnitude, in both orders" -body {
    list [model::pick_code {0 5.0 1 -2.0 2 3.0}] [model::pick_code {2 3.0 1 -2.0 0 5.0}] \
        [model::pick_code {0 -6.0 1 4.0}] [model::pick_code {1 4.0 0 -6.0}] \
        [model::pick_code {3 1.0 4 2.0}] [model::pick_code {4 2.0 3 1.0}]
} -result {1 1 1 1 3 3}
test pick-2 "equal magnitudes give the lower code" -body {
    list [model::pick_code {5 -2.0 6 2.0}] [model::pick_code {6 2.0 5 -2.0}]
} -result {5 5}
test pick-3 "a code without a number is an error" -body {
    model::pick_code {0 1.0 1 failed}
} -returnCodes error -match glob -result "code 1:*not a number"
test pick-4 "no code is an error" -body {
    model::pick_code {}
} -returnCodes error -result "no code to pick from"

# Figures over the spread: case a at 4.0%, 93.0%, 12.0 mW with the model
# 1.5 points above, case b at -1.0%, 95.0%, 14.0 mW with the model 2.5
# points below, and b's search picks another code, whose turn-on magnitude
# in the model is 0.4 point below the stated code's (-1.2% against 0.8%)
set a {stated 4 choice 4 stated_model 3.0 choice_model 3.0 vds_on 4.0 efficiency 93.0 pout 12.0 model_efficiency 94.5}
set b {stated 2 choice 3 stated_model -1.2 choice_model 0.8 vds_on -1.0 efficiency 95.0 pout 14.0 model_efficiency 92.5}
foreach {name order} [list 1 [list $a $b] 2 [list $b $a]] {
    test figures-$name "worst over the spread, order $name" -body {
        set f [model::trim_figures $order]
        list [near [dict get $f vds_on_pct] 4.0 1e-9] [near [dict get $f efficiency_pct] 93.0 1e-9] \
            [near [dict get $f pout_mw] 12.0 1e-9] [near [dict get $f model_error_pp] 2.5 1e-9] \
            [near [dict get $f code_loss_pp] 0.4 1e-9] [dict get $f code_changes]
    } -result {1 1 1 1 1 1}
}
test figures-7 "the code loss takes magnitudes: a negative stated voltage larger in size counts" -body {
    set f [model::trim_figures [list [dict replace $b stated_model 0.5 choice_model -0.3] $a]]
    near [dict get $f code_loss_pp] 0.2 1e-9
} -result 1
test figures-3 "the model error counts either way" -body {
    set f [model::trim_figures [list [dict replace $a model_efficiency 90.0] $b]]
    near [dict get $f model_error_pp] 3.0 1e-9
} -result 1
test figures-4 "a case without its transistor figures is an error" -body {
    model::trim_figures [list $a [dict remove $b pout]]
} -returnCodes error -match glob -result "a case lacks pout"
test figures-5 "a figure that is no number is an error" -body {
    model::trim_figures [list $a [dict replace $b efficiency failed]]
} -returnCodes error -match glob -result "*not a number"
test figures-6 "no case is an error" -body {
    model::trim_figures {}
} -returnCodes error -result "no case"

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "trim: $passed passed, $failed failed"
exit [expr {$failed > 0}]
