# Trim bench: the on-time trim code for each transducer of the stated spread
#
# Run by signoff as a command bench (tclsh scripts/trim_bench.tcl) from the
# project's root, once per corner.
source [file join [file dirname [info script]] model_characterise.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VHV SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vhv [expr {double($env(SIGNOFF_VHV))}]
set vdd [expr {double($env(SIGNOFF_VDD))}]
set period [expr {4.0 / 3.928e6}]
set started [clock milliseconds]
set codes {0 1 2 3 4 5 6 7}
set failures {}

interp alias {} elapsed {} characterise::elapsed

set spread [model::read_spread [file join $root tests cases trim_spread.txt]]

# Block characterisation

set blocks [characterise::blocks]
set trim [characterise::trim]
set nominal [model::read_transducer [file join $root benches transducer.spice]]

# Model search
#
# Each run starts from rest and runs 40 cycles, half the model bench's 80,
# because the nine transistor runs alone take most of the bench's time. With
# a settling time constant of about six cycles, 40 cycles gave the turn-on
# voltages of 80 within 0.1 point at tt (codes 0, 2, 4 and 6 on four loads),
# which is the model's own jitter from one cycle to the next. The host's code
# is chosen at tt, so at every other corner the model runs the stated code
# alone, for its error against the transistors.
set since [clock milliseconds]
set model_folder [file join $work model]
set binary [characterise::compile $model_folder]
set cycles 40
set search_all [expr {$corner eq "tt"}]
array set search {}
foreach case $spread {
    lassign $case name stated changes
    set load [dict merge $nominal $changes]
    set voltages [dict create]
    foreach code [expr {$search_all ? $codes : [list $stated]}] {
        set run ${name}_code$code
        set parameter_file [file join $model_folder $run.txt]
        characterise::write_parameters $parameter_file [model::parameters $vhv $vdd [dict get $blocks switch] \
            [dict get $blocks shunt] [dict get $blocks drive] $load $trim $code]
        set events [file join $model_folder ${run}_events.dat]
        set arguments [list +on_cycles=1 +off_cycles=0 +cycles=$cycles +events=$events]
        if {$code == $stated} {
            set wave [file join $model_folder ${run}_wave.dat]
            lappend arguments +wave=$wave +wave_from_us=[expr {1e6 * ($cycles - 5.5) * $period}]
        }
        if {[catch {
            characterise::run_model $binary $parameter_file $model_folder $run $arguments
            lassign [model::settled_turn_on [model::read_events $events] 0.3] p n
            dict set voltages $code [model::larger_turn_on $p $n]
            if {$code == $stated} {
                set search($name,model) [characterise::power_figures $wave [file join $model_folder ${run}_post.log]]
            }
        } message]} {
            lappend failures "model, $name at code $code: $message"
            dict set voltages $code failed
        }
    }
    set search($name,voltages) $voltages
    if {[catch {model::pick_code $voltages} choice]} {
        set choice failed
    }
    set search($name,choice) $choice
}
puts "model runs, [llength $spread] cases at [expr {$search_all ? "all [llength $codes] codes" : "the stated code"}],\
    $cycles cycles: [elapsed $since] s"

# The transistors
#
# The power bench with each case's load and the code that the host sets,
# through the trim fixture, which puts the trim pair in
foreach case $spread {
    lassign $case name stated changes
    set since [clock milliseconds]
    if {[catch {
        set folder [bench_deck::run [file join $root benches power.sp] power_$name \
            [list model::load_deck $changes $stated] {fixture.spice fixture_trim.spice}]
        set search($name,transistors) [characterise::power_figures [file join $folder power.dat] \
            [file join $folder post.log]]
    } message]} {
        lappend failures "transistors, $name at code $stated: $message"
    }
    puts "transistor power run $name at code $stated: [elapsed $since] s"
}

# Code table

puts ""
puts "Trim codes at $corner, vhv [format %.2f $vhv] V: the model's turn-on voltage of larger magnitude at each code"
puts "(signed, % of vhv), the code it picks, and the transistors at the stated code"
puts ""
set header [format "%-11s %6s" case stated]
foreach code $codes {
    append header [format " %7s" "code $code"]
}
append header [format " %6s  %7s %7s %7s %7s" pick vds_on eff pout model_eff]
puts $header
foreach case $spread {
    lassign $case name stated changes
    set line [format "%-11s %6d" $name $stated]
    foreach code $codes {
        if {![dict exists $search($name,voltages) $code]} {
            append line [format " %7s" -]
            continue
        }
        set value [dict get $search($name,voltages) $code]
        if {[string is double -strict $value]} {
            append line [format " %7.3f" $value]
        } else {
            append line [format " %7s" $value]
        }
    }
    append line [format " %6s" $search($name,choice)]
    if {[info exists search($name,transistors)]} {
        set figures $search($name,transistors)
        append line [format "  %7.3f %7.2f %7.3f" [dict get $figures vds_on_pct] [dict get $figures efficiency_pct] \
            [dict get $figures pout_mw]]
    } else {
        append line [format "  %7s %7s %7s" failed failed failed]
    }
    if {[info exists search($name,model)]} {
        append line [format " %7.2f" [dict get $search($name,model) efficiency_pct]]
    } else {
        append line [format " %7s" failed]
    }
    puts $line
}
puts ""

# The host's code is chosen at tt and held at every other corner
if {!$search_all} {
    puts "At $corner the model ran the stated codes alone (-: not run), because the host's code is chosen at tt."
}

if {[llength $failures]} {
    foreach failure $failures {
        puts stderr $failure
    }
    error "[llength $failures] of the trim bench's runs failed"
}

# Figures

set cases {}
foreach case $spread {
    lassign $case name stated
    set transistors $search($name,transistors)
    lappend cases [dict create stated $stated choice $search($name,choice) \
        stated_model [dict get $search($name,voltages) $stated] \
        choice_model [dict get $search($name,voltages) $search($name,choice)] \
        vds_on [dict get $transistors vds_on_pct] efficiency [dict get $transistors efficiency_pct] \
        pout [dict get $transistors pout_mw] model_efficiency [dict get $search($name,model) efficiency_pct]]
}
set figures [model::trim_figures $cases]
foreach name {vds_on_pct efficiency_pct pout_mw model_error_pp code_loss_pp} {
    measure::report $name [dict get $figures $name]
}
measure::report code_changes [dict get $figures code_changes] %d
puts "trim bench: [elapsed $started] s"
