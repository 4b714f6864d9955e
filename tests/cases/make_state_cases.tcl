# Writes the state bench's synthetic tables (state_*.dat, not committed) in this folder:
# tclsh make_state_cases.tcl

cd [file dirname [file normalize [info script]]]
set period [expr {1.0 / 3.928e6}]
set first_edge 100e-9
set stop 1.1e-6
set step 1e-9

source write_table.tcl

# Level of a signal that steps to high at each time of rises and back at
# each of falls, with 1 ns ramps.
proc level {t rises falls high} {
    set value 0.0
    foreach edge [lsort -real [concat $rises $falls]] {
        if {$t < $edge} {
            break
        }
        set target [expr {$edge in $rises ? $high : 0.0}]
        set share [expr {min(1.0, ($t - $edge) / 1e-9)}]
        set value [expr {$value + ($target - $value) * $share}]
    }
    return $value
}

# One run of the bench. A flop `toggle` changes at every rising edge, and
# `held` stays low. OPTIONS: ring (the inside supply rings by 0.2 V after
# 400 ns), flip (held goes high at that time), glitch (good is low for 3 ns
# there), drop (a column left out), stop (the time the run ends), idle
# (toggle never changes).
proc state_case {name args} {
    global period first_edge stop step
    set options [dict merge {ring 0 flip 0 glitch 0 drop "" stop 1.1e-6 idle 0} $args]
    set rises {}
    set falls {}
    set toggles {}
    for {set edge $first_edge} {$edge < $stop} {set edge [expr {$edge + $period}]} {
        lappend rises $edge
        lappend falls [expr {$edge + $period / 2}]
        lappend toggles [expr {$edge + 2e-9}]
    }
    set toggle_rises [lmap {a b} $toggles {set a}]
    set toggle_falls [lmap {a b} $toggles {if {$b eq ""} continue; set b}]
    if {[dict get $options idle]} {
        set toggle_rises {}
        set toggle_falls {}
    }
    set event 400e-9

    set header {time clock release supply sequencer stop good toggle held}
    set rows {}
    set end [dict get $options stop]
    for {set index 0} {$index * $step <= $end + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        set supply 1.2
        if {[dict get $options ring] && $t >= $event} {
            set supply [expr {1.2 - 0.2 * exp(-($t - $event) / 5e-9) * cos(2 * acos(-1) * ($t - $event) / 1.5e-9)}]
        }
        set clock [level $t $rises $falls 1.2]
        set release [level $t {60e-9} {} $supply]
        set good [level $t {50e-9} {} $supply]
        if {[dict get $options glitch] && $t >= $event && $t < $event + 3e-9} {
            set good 0.0
        }
        set toggle [expr {[level $t $toggle_rises $toggle_falls 1.0] * $supply}]
        set held 0.0
        if {[dict get $options flip]} {
            set held [expr {[level $t [list $event] {} 1.0] * $supply}]
        }
        lappend rows [list $t $clock $release $supply $supply $stop $good $toggle $held]
    }

    set drop [dict get $options drop]
    if {$drop ne ""} {
        set column [lsearch -exact $header $drop]
        set header [lreplace $header $column $column]
        set rows [lmap row $rows {lreplace $row $column $column}]
    }
    write_table $name $header $rows
}

state_case state_clean.dat
state_case state_ringing.dat ring 1
state_case state_upset.dat ring 1 flip 1
state_case state_latch_glitch.dat ring 1 glitch 1
state_case state_no_good.dat drop good
state_case state_short.dat stop 700e-9
state_case state_idle.dat idle 1
