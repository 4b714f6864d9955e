# Model bench: characterise the blocks, run the real-number model, compare it with the transistors
#
# Run by signoff as a command bench (tclsh scripts/model_bench.tcl) from the
# project's root, once per corner.
source [file join [file dirname [info script]] model_measure.tcl]
source [file join [file dirname [info script]] bench_deck.tcl]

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

interp alias {} read_text {} bench_deck::read_text
interp alias {} write_text {} bench_deck::write_text

proc elapsed {since} {
    format %.1f [expr {([clock milliseconds] - $since) / 1000.0}]
}

proc report {name value} {
    measure::report $name $value
}

# Simulation folders
#
# Each deck runs in its own folder, after the corner's header and the signoff
# netlist (scripts/bench_deck.tcl).
proc run_deck {name path} {
    set folder [bench_deck::run $path $name]
    return [file join $folder run.log]
}

proc characterise {name figures} {
    global root
    set since [clock milliseconds]
    set log [run_deck $name [file join $root benches model $name.sp]]
    set result [model::read_figures $log $figures]
    puts "deck $name: [elapsed $since] s"
    return $result
}

# Block characterisation

set switch [characterise switch {ron_p_ohm ron_n_ohm leak_p_na leak_n_na diode_low_ma diode_high_ma
    diode_p_low_v diode_p_high_v diode_n_low_v diode_n_high_v cdrain_pf}]
set shunt [characterise shunt {carray_pf}]
set drive [characterise drive {delay_p_on_ns delay_p_off_ns delay_n_on_ns delay_n_off_ns
    gate_p_on_pj gate_p_off_pj gate_n_on_pj gate_n_off_pj bias_ua shift_hv_ua shift_vdd_ua}]
set load [model::read_transducer [file join $root benches transducer.spice]]

dict for {name value} [dict merge $switch $shunt $drive] {
    if {$value < 0 && ![string match delay_* $name]} {
        error "$name = $value is negative"
    }
}
foreach side {p n} {
    if {[dict get $switch leak_${side}_na] <= 0} {
        error "the $side switch shows no leakage to turn into an off-resistance"
    }
    lassign [model::diode_line [expr {1e-3 * [dict get $switch diode_low_ma]}] [dict get $switch diode_${side}_low_v] \
        [expr {1e-3 * [dict get $switch diode_high_ma]}] [dict get $switch diode_${side}_high_v]] drop($side) slope($side)
}

# Model parameters, SI units
set parameters [dict create \
    vhv $vhv vdd $vdd \
    ron_p [dict get $switch ron_p_ohm] ron_n [dict get $switch ron_n_ohm] \
    roff_p [expr {$vhv / (1e-9 * [dict get $switch leak_p_na])}] \
    roff_n [expr {$vhv / (1e-9 * [dict get $switch leak_n_na])}] \
    diode_drop_p $drop(p) diode_res_p $slope(p) diode_drop_n $drop(n) diode_res_n $slope(n) \
    c0 [dict get $load c0] c_drain [expr {1e-12 * [dict get $switch cdrain_pf]}] \
    c_array [expr {1e-12 * [dict get $shunt carray_pf]}]]
foreach name {rm lm cm r3 l3 c3} {
    dict set parameters $name [dict get $load $name]
}
foreach name {delay_p_on delay_p_off delay_n_on delay_n_off} {
    dict set parameters $name [expr {1e-9 * [dict get $drive ${name}_ns]}]
}
foreach name {gate_p_on gate_p_off gate_n_on gate_n_off} {
    dict set parameters $name [expr {1e-12 * [dict get $drive ${name}_pj]}]
}
dict set parameters i_bias [expr {1e-6 * [dict get $drive bias_ua]}]
dict set parameters i_shift_hv [expr {1e-6 * [dict get $drive shift_hv_ua]}]
dict set parameters i_shift_vdd [expr {1e-6 * [dict get $drive shift_vdd_ua]}]

set model_folder [file join $work model]
file mkdir $model_folder
set parameter_file [file join $model_folder parameters.txt]
set text ""
dict for {name value} $parameters {
    append text [format "%s %.9e\n" $name $value]
}
write_text $parameter_file $text

# The model

set since [clock milliseconds]
set binary [file join $model_folder dashu_model.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root model dashu_model.sv] [file join $root ip dashu_sequencer.sv] \
        >& [file join $model_folder compile.log]} message]} {
    error "iverilog failed: $message"
}

proc run_model {name arguments} {
    global binary model_folder parameter_file
    set log [file join $model_folder $name.log]
    if {[catch {exec vvp -n $binary +params=$parameter_file {*}$arguments >& $log} message]} {
        error "the model's $name run failed ($message), see $log"
    }
    if {![regexp {\$finish called} [read_text $log]] || [regexp {FATAL|ERROR} [read_text $log]]} {
        error "the model's $name run did not finish cleanly, see $log"
    }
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

# Steady-state figures by the power bench's own measurement
proc power_figures {table log} {
    global root
    if {[catch {exec tclsh [file join $root scripts power_post.tcl] $table >& $log} message]} {
        error "the power measurement failed on $table ($message), see $log"
    }
    return [model::read_figures $log {efficiency_pct pout_mw ptotal_mw h3_dbc vds_on_pct vds_on_p_pct
        vds_on_n_pct ron_p_ohm ron_n_ohm delay_p_ns delay_n_ns}]
}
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

# The transistors
#
# The power bench as it stands, with the leaf blocks that the signoff
# netlist holds taken from it.
set since [clock milliseconds]
run_deck power [file join $root benches power.sp]
set transistors [power_figures [file join $work power power.dat] [file join $work power post.log]]
puts "transistor power run: [elapsed $since] s"

# Figures

report ron_p_ohm [dict get $switch ron_p_ohm]
report ron_n_ohm [dict get $switch ron_n_ohm]
report leak_p_na [dict get $switch leak_p_na]
report leak_n_na [dict get $switch leak_n_na]
report diode_drop_p_v $drop(p)
report diode_res_p_ohm $slope(p)
report diode_drop_n_v $drop(n)
report diode_res_n_ohm $slope(n)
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
