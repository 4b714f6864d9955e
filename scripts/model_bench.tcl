# Model bench: characterise the blocks, run the real-number model, compare it with the transistors
#
# Run by signoff as a command bench (tclsh scripts/model_bench.tcl) from the
# project's root, once per corner.
source [file join [file dirname [info script]] model_characterise.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VHV SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
}
set work $env(SIGNOFF_DIR)
set vhv [expr {double($env(SIGNOFF_VHV))}]
set vdd [expr {double($env(SIGNOFF_VDD))}]
set period [expr {4.0 / 3.928e6}]
set started [clock milliseconds]

interp alias {} elapsed {} characterise::elapsed

proc report {name value} {
    measure::report $name $value
}

# Block characterisation
#
# The power bench leaves the trim pair out (benches/fixture.spice), so the
# model does too: code 0 with no delay and no current. The trim bench runs
# the model with the pair's own characterisation.
set blocks [characterise::blocks]
set switch [dict get $blocks switch]
set shunt [dict get $blocks shunt]
set drive [dict get $blocks drive]
set trim [dict create 0 {rise_p 0 rise_n 0 fall_p 0 fall_n 0 idd 0}]
set load [model::read_transducer [file join $root benches transducer.spice]]
set parameters [model::parameters $vhv $vdd $switch $shunt $drive $load $trim 0]

set model_folder [file join $work model]
file mkdir $model_folder
set parameter_file [file join $model_folder parameters.txt]
characterise::write_parameters $parameter_file $parameters

# The model

set since [clock milliseconds]
set binary [characterise::compile $model_folder]

proc run_model {name arguments} {
    global binary model_folder parameter_file
    characterise::run_model $binary $parameter_file $model_folder $name $arguments
}

# Steady state: continuous wave from rest, 80 cycles against a settling time
# constant of about six, and the last five written as the power bench's table.
set cycles 80
set steady_wave [file join $model_folder steady.dat]
run_model steady [list +on_cycles=1 +off_cycles=0 +cycles=$cycles +wave=$steady_wave \
    +wave_from_us=[expr {1e6 * ($cycles - 5.5) * $period}]]
puts "model steady state: [elapsed $since] s"

# 1 kHz train at 20% duty: three whole periods, the first from rest
set since [clock milliseconds]
set on 196
set off 786
set periods 3
set record [file join $model_folder train_record.dat]
set events [file join $model_folder train_events.dat]
run_model train [list +on_cycles=$on +off_cycles=$off +cycles=[expr {$periods * ($on + $off)}] \
    +record=$record +events=$events]
puts "model train: [elapsed $since] s"

interp alias {} power_figures {} characterise::power_figures
set steady [power_figures $steady_wave [file join $model_folder steady_post.log]]

# Train figures
set bursts [model::read_events $events]
set from [lindex $bursts 0 0]
set to [expr {$from + $periods * ($on + $off) * $period}]
set train [measure::read_table $record]
set train_supply [model::train_power $train supply_j $from $to]
set train_motional [model::train_power $train motional_j $from $to]
set zvs_times {}
set index 0
foreach result [model::first_zvs $bursts 10.0] {
    incr index
    lassign $result seconds found
    if {$found} {
        puts [format "burst %d: first zero-voltage cycle %.3f us after its first edge" $index [expr {1e6 * $seconds}]]
    } else {
        puts [format "burst %d: no zero-voltage cycle; its whole length, %.3f us, stands as the figure" $index [expr {1e6 * $seconds}]]
    }
    lappend zvs_times $seconds
}
if {[llength $bursts] != $periods} {
    error "[llength $bursts] bursts in the train, not $periods"
}

# N turn-ons after a burst's last P quarter above 10% of vhv: a burst that
# ends through a dead quarter turns N on hard at the park
set end_hard 0
foreach burst $bursts {
    set last_p -1
    set events [lindex $burst 1]
    for {set index 0} {$index < [llength $events]} {incr index} {
        if {[lindex $events $index 1] eq "p"} {
            set last_p $index
        }
    }
    if {$last_p < 0} {
        error "the burst at [lindex $burst 0] has no P turn-on"
    }
    foreach event [lrange $events [expr {$last_p + 1}] end] {
        if {[lindex $event 1] eq "n" && [lindex $event 2] > 10.0} {
            incr end_hard
        }
    }
}

# The transistors
#
# The power bench as it stands, with the leaf blocks that the signoff
# netlist holds taken from it.
set since [clock milliseconds]
bench_deck::run [file join $root benches power.sp] power
set transistors [power_figures [file join $work power power.dat] [file join $work power post.log]]
puts "transistor power run: [elapsed $since] s"

# Figures

report ron_p_ohm [dict get $switch ron_p_ohm]
report ron_n_ohm [dict get $switch ron_n_ohm]
report leak_p_na [dict get $switch leak_p_na]
report leak_n_na [dict get $switch leak_n_na]
report diode_drop_p_v [dict get $parameters diode_drop_p]
report diode_res_p_ohm [dict get $parameters diode_res_p]
report diode_drop_n_v [dict get $parameters diode_drop_n]
report diode_res_n_ohm [dict get $parameters diode_res_n]
report cdrain_pf [dict get $switch cdrain_pf]
report carray_pf [dict get $shunt carray_pf]
report cnode_pf [expr {1e12 * ([dict get $parameters c0] + [dict get $parameters c_drain] + [dict get $parameters c_array])}]
foreach name {delay_p_on_ns delay_p_off_ns delay_n_on_ns delay_n_off_ns gate_p_on_pj gate_p_off_pj gate_n_on_pj
        gate_n_off_pj bias_ua shift_hv_ua shift_vdd_ua} {
    report $name [dict get $drive $name]
}
report gate_p_pj [expr {[dict get $drive gate_p_on_pj] + [dict get $drive gate_p_off_pj]}]
report gate_n_pj [expr {[dict get $drive gate_n_on_pj] + [dict get $drive gate_n_off_pj]}]

report efficiency_pct [dict get $steady efficiency_pct]
report pout_mw [dict get $steady pout_mw]
report ptotal_mw [dict get $steady ptotal_mw]
report h3_dbc [dict get $steady h3_dbc]
report vds_on_pct [dict get $steady vds_on_pct]
report vds_on_p_pct [dict get $steady vds_on_p_pct]
report vds_on_n_pct [dict get $steady vds_on_n_pct]

report train_supply_mw [expr {1e3 * $train_supply}]
report train_motional_mw [expr {1e3 * $train_motional}]
report train_first_zvs_us [expr {1e6 * [measure::worst $zvs_times max]}]
report train_end_hard_n $end_hard

foreach name {efficiency_pct pout_mw ptotal_mw h3_dbc vds_on_pct ron_p_ohm ron_n_ohm delay_p_ns delay_n_ns} {
    report transistor_$name [dict get $transistors $name]
}
report efficiency_error_pp [expr {abs([dict get $steady efficiency_pct] - [dict get $transistors efficiency_pct])}]
foreach {figure name} {supply_error_pct ptotal_mw pout_error_pct pout_mw} {
    set model_value [dict get $steady $name]
    set transistor_value [dict get $transistors $name]
    report $figure [expr {100.0 * abs($model_value - $transistor_value) / $transistor_value}]
}
puts "model bench: [elapsed $started] s"
