# Known-answer tests of the model bench's measurements and of the model itself: tclsh tests/model.test
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts model_measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    global cases
    file join $cases $name
}

# SPICE numbers and the load
test number-1 "scale suffixes" -body {
    list [near [model::spice_number 1.388n] 1.388e-9 1e-15] [near [model::spice_number 100u] 1e-4 1e-12] \
        [near [model::spice_number 31.88] 31.88 1e-9] [near [model::spice_number 2MEG] 2e6 1e-6] \
        [near [model::spice_number 286p] 2.86e-10 1e-18] [near [model::spice_number -5m] -5e-3 1e-12]
} -result {1 1 1 1 1 1}
test number-2 "a value with trailing text is an error" -body {
    model::spice_number 1.3x
} -returnCodes error -match glob -result "*not a SPICE number"
test number-3 "a suffix alone is an error" -body {
    model::spice_number n
} -returnCodes error -match glob -result "*not a SPICE number"

test load-1 "the bench's transducer: the specification's values and the stated overtone branch" -body {
    set load [model::read_transducer [file join $root benches transducer.spice]]
    list [near [dict get $load c0] 1.388e-9 1e-15] [near [dict get $load rm] 31.88 1e-9] \
        [near [dict get $load lm] 100e-6 1e-12] [near [dict get $load cm] 286e-12 1e-18] \
        [near [dict get $load r3] 95.64 1e-9] [near [dict get $load l3] 100e-6 1e-12] \
        [near [dict get $load c3] 31.778e-12 1e-18]
} -result {1 1 1 1 1 1 1}
test load-2 "a missing element is an error" -body {
    model::read_transducer [case model_transducer_short.spice]
} -returnCodes error -match glob -result "*has no element c3"
test load-3 "a garbled value is an error" -body {
    model::read_transducer [case model_transducer_garbled.spice]
} -returnCodes error -match glob -result "*not a SPICE number"
test load-4 "a missing file is an error" -body {
    model::read_transducer [case no_such_file.spice]
} -returnCodes error -match glob -result "no transducer model*"

# Characterisation logs
test figures-1 "figures as printed, sign kept, other lines skipped" -body {
    set f [model::read_figures [case model_figures.log] {ron_p_ohm carray_pf skew_ns}]
    list [near [dict get $f ron_p_ohm] 1.41282 1e-9] [near [dict get $f carray_pf] 191.424 1e-9] \
        [near [dict get $f skew_ns] -0.25 1e-9]
} -result {1 1 1}
test figures-2 "a figure that is not printed is an error" -body {
    model::read_figures [case model_figures.log] {ron_p_ohm cdrain_pf}
} -returnCodes error -match glob -result "*does not print cdrain_pf"
test figures-3 "a figure printed without a number, as after a failed let, is an error" -body {
    model::read_figures [case model_figures_empty.log] {ron_p_ohm carray_pf}
} -returnCodes error -match glob -result "*not a number"
test figures-4 "an ngspice error line is an error" -body {
    model::read_figures [case model_figures_error.log] {ron_p_ohm}
} -returnCodes error -match glob -result "*out of interval"
test figures-5 "a missing log is an error" -body {
    model::read_figures [case no_such_file.log] {ron_p_ohm}
} -returnCodes error -match glob -result "no simulation log*"

# 0.6 V at 10 mA and 0.8 V at 30 mA: 10 ohm from a 0.5 V drop.
test diode-1 "drop and slope from two points" -body {
    lassign [model::diode_line 10e-3 0.6 30e-3 0.8] drop resistance
    list [near $drop 0.5 1e-9] [near $resistance 10.0 1e-9]
} -result {1 1}
test diode-2 "currents given in the wrong order are an error" -body {
    model::diode_line 30e-3 0.8 10e-3 0.6
} -returnCodes error -match glob -result "*must be the larger"
test diode-3 "a voltage that falls with the current is an error" -body {
    model::diode_line 10e-3 0.8 30e-3 0.6
} -returnCodes error -match glob -result "*does not rise*"

# Bursts: in model_events.txt the first burst reaches zero voltage in its
# fourth cycle (a cycle with one edge at 12% before it does not count), 3.5 us
# after its first edge; the second in its sixth, 5.5 us. The swapped file
# holds the same bursts in the other order.
test zvs-1 "first zero-voltage cycle of each burst" -body {
    set result [model::first_zvs [model::read_events [case model_events.txt]] 10.0]
    list [llength $result] [near [lindex $result 0 0] 3.5e-6 1e-12] [lindex $result 0 1] \
        [near [lindex $result 1 0] 5.5e-6 1e-12] [lindex $result 1 1]
} -result {2 1 1 1 1}
foreach {name file} {order-1 model_events.txt order-2 model_events_swapped.txt} {
    test zvs-$name "the worst burst in $file" -body {
        set result [model::first_zvs [model::read_events [case $file]] 10.0]
        near [measure::worst [lmap burst $result {lindex $burst 0}] max] 5.5e-6 1e-12
    } -result 1
}
test zvs-2 "a burst that never reaches zero voltage gives its whole length" -body {
    set result [model::first_zvs [model::read_events [case model_events_no_zvs.txt]] 10.0]
    list [near [lindex $result 0 0] 2.5e-6 1e-12] [lindex $result 0 1]
} -result {1 0}
test zvs-3 "a garbled event is an error" -body {
    model::read_events [case model_events_garbled.txt]
} -returnCodes error -match glob -result "*is not a number"
test zvs-4 "a turn-on before the first burst is an error" -body {
    model::read_events [case model_events_orphan.txt]
} -returnCodes error -match glob -result "*before the first burst"
test zvs-5 "a missing event file is an error" -body {
    model::read_events [case no_such_file.txt]
} -returnCodes error -match glob -result "no event file*"

# model_record.txt: twelve 1 us cycles, 5 nJ each in the first two, then
# 1 nJ, and 4 nJ of motional energy in cycles 2 and 3. From 2 us to 12 us:
# 1 mW and 0.8 mW.
test train-1 "mean power over whole cycles" -body {
    set table [measure::read_table [case model_record.txt]]
    list [near [model::train_power $table supply_j 2e-6 12e-6] 1e-3 1e-9] \
        [near [model::train_power $table motional_j 2e-6 12e-6] 0.8e-3 1e-9]
} -result {1 1}
test train-2 "a window that cuts a cycle is an error" -body {
    model::train_power [measure::read_table [case model_record.txt]] supply_j 2e-6 11.5e-6
} -returnCodes error -match glob -result "*whole cycles"
test train-3 "a missing column is an error" -body {
    model::train_power [measure::read_table [case model_record.txt]] gate_j 2e-6 12e-6
} -returnCodes error -match glob -result "no column gate_j*"

# The model on the ideal class DE case at 3.0 V: switches of 10 mOhm, the
# node at 1/(pi omega Rm), the overtone branch open, no gate or bias power.
# The power bench's own measurement then reads 3.0^2 / (2 pi^2 31.88) =
# 14.30 mW in Rm, zero-voltage turn-on and no loss, and the model's own
# per-cycle figures must agree with it.
set ideal {
    vhv 3.0 vdd 1.2 ron_p 0.01 ron_n 0.01 roff_p 1e12 roff_n 1e12
    diode_drop_p 0.7 diode_res_p 1.0 diode_drop_n 0.7 diode_res_n 1.0
    c0 1.618e-9 c_drain 0 c_array 0 rm 31.88 lm 100e-6 cm 286e-12 r3 1e12 l3 100e-6 c3 31.778e-12
    delay_p_on 0 delay_p_off 0 delay_n_on 0 delay_n_off 0
    gate_p_on 0 gate_p_off 0 gate_n_on 0 gate_n_off 0 i_bias 0 i_shift_hv 0 i_shift_vdd 0
    trim_rise_p 0 trim_fall_p 0 trim_rise_n 0 trim_fall_n 0 i_trim 0
}
set folder [makeDirectory model_ideal]
set binary [file join $folder dashu_model.vvp]
exec iverilog -g2012 -o $binary [file join $root model dashu_model.sv] [file join $root ip dashu_sequencer.sv]

proc run_model {parameters arguments} {
    global folder binary
    set path [file join $folder parameters.txt]
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
    exec vvp -n $binary +params=$path {*}$arguments
}

test model-1 "ideal class DE: fundamental power, turn-on voltage and efficiency" -body {
    set period [expr {4.0 / 3.928e6}]
    set wave [file join $folder ideal.dat]
    set record [file join $folder ideal_record.dat]
    run_model $ideal [list +on_cycles=1 +off_cycles=0 +cycles=80 +wave=$wave +record=$record \
        +wave_from_us=[expr {1e6 * 74.5 * $period}]]
    set text [exec tclsh [file join $root scripts power_post.tcl] $wave]
    set f [dict create]
    foreach line [split $text \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set f $name $value
    }
    set table [measure::read_table $record]
    set starts [measure::column $table time]
    set from [lindex $starts end-3]
    set to [expr {[lindex $starts end] + $period}]
    list [near [dict get $f pout_mw] 14.30 0.3] [expr {[dict get $f vds_on_pct] < 1.0}] \
        [expr {[dict get $f efficiency_pct] > 99.0 && [dict get $f efficiency_pct] < 100.5}] \
        [near [expr {1e3 * [model::train_power $table motional_j $from $to]}] [dict get $f pout_mw] 0.05] \
        [near [expr {1e3 * [model::train_power $table supply_j $from $to]}] [dict get $f ptotal_mw] 0.05]
} -result {1 1 1 1 1}

# The sequencer's RTL sets the train: reset, en 6 ns in, the first clock
# edge at half a clock, so the first P quarter comes five clocks after it, at
# 5.5 clocks, and bursts of two cycles start every three cycles after that.
test model-5 "bursts where the sequencer puts them" -body {
    set clock [expr {1.0 / 3.928e6}]
    set events [file join $folder events.txt]
    run_model $ideal [list +on_cycles=2 +off_cycles=1 +cycles=9 +events=$events]
    set starts [lmap burst [model::read_events $events] {lindex $burst 0}]
    list [llength $starts] [near [lindex $starts 0] [expr {5.5 * $clock}] 1e-9] \
        [near [expr {[lindex $starts 2] - [lindex $starts 1]}] [expr {12 * $clock}] 1e-9]
} -result {3 1 1}

# The trim at the switches: P on 10 ns after its phase rises and off 50 ns
# after it falls, N 5 ns and 20 ns, so P stays on a quarter plus 40 ns and N
# a quarter plus 15 ns.
test model-6 "trim delays at each switch" -body {
    set quarter [expr {1.0 / 3.928e6}]
    set wave [file join $folder trim.dat]
    run_model [dict merge $ideal {trim_rise_p 10e-9 trim_fall_p 50e-9 trim_rise_n 5e-9 trim_fall_n 20e-9}] \
        [list +on_cycles=1 +off_cycles=0 +cycles=6 +wave=$wave +wave_from_us=0]
    set table [measure::read_table $wave]
    set times [measure::column $table time]
    set phase_p [lindex [measure::crossings $times [measure::column $table phase_p] 0.6 rise] end-1]
    set p_on [lindex [measure::crossings $times [measure::column $table gp] 1.5 fall $phase_p] 0]
    set p_off [lindex [measure::crossings $times [measure::column $table gp] 1.5 rise $p_on] 0]
    set phase_n [lindex [measure::crossings $times [measure::column $table phase_n] 0.6 rise $phase_p] 0]
    set n_on [lindex [measure::crossings $times [measure::column $table gn] 1.5 rise $phase_n] 0]
    set n_off [lindex [measure::crossings $times [measure::column $table gn] 1.5 fall $n_on] 0]
    list [near [expr {$p_on - $phase_p}] 10e-9 0.5e-9] [near [expr {$p_off - $p_on}] [expr {$quarter + 40e-9}] 0.5e-9] \
        [near [expr {$n_on - $phase_n}] 5e-9 0.5e-9] [near [expr {$n_off - $n_on}] [expr {$quarter + 15e-9}] 0.5e-9]
} -result {1 1 1 1}

# 1 mA of trim current from the 1.2 V supply adds 1.2 mW to the supply power
# of the same cycles.
test model-7 "trim current in the supply power" -body {
    set period [expr {4.0 / 3.928e6}]
    set powers {}
    foreach current {0 1e-3} {
        set record [file join $folder trim_record.dat]
        run_model [dict merge $ideal [list i_trim $current]] [list +on_cycles=1 +off_cycles=0 +cycles=6 +record=$record]
        set table [measure::read_table $record]
        set starts [measure::column $table time]
        lappend powers [model::train_power $table supply_j [lindex $starts 2] [expr {[lindex $starts end] + $period}]]
    }
    near [expr {[lindex $powers 1] - [lindex $powers 0]}] 1.2e-3 1e-6
} -result 1

test model-8 "a trim delay that cancels the drive's beyond zero stops the model" -body {
    run_model [dict merge $ideal {trim_fall_n -1e-9}] {+on_cycles=1 +off_cycles=0 +cycles=2}
} -returnCodes error -match glob -result "*delay*negative*"

test model-2 "a parameter missing from the file stops the model" -body {
    run_model [dict remove $ideal c_array] {+on_cycles=1 +off_cycles=0 +cycles=2}
} -returnCodes error -match glob -result "*parameters missing*"

test model-3 "an unknown parameter stops the model" -body {
    run_model [dict merge $ideal {c_shunt 1e-10}] {+on_cycles=1 +off_cycles=0 +cycles=2}
} -returnCodes error -match glob -result "*unknown parameter*"

test model-4 "a garbled value stops the model" -body {
    run_model [dict merge $ideal {ron_p 1.4x}] {+on_cycles=1 +off_cycles=0 +cycles=2}
} -returnCodes error -match glob -result "*unreadable line*"

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
