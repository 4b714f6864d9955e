# Block characterisation and model runs shared by the model and trim benches
source [file join [file dirname [info script]] model_measure.tcl]
source [file join [file dirname [info script]] bench_deck.tcl]

namespace eval ::characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::characterise::elapsed {since} {
    format %.1f [expr {([clock milliseconds] - $since) / 1000.0}]
}

# Decks

# One deck behind the corner's header and the signoff netlist, in its own
# folder; returns the figures asked for
proc ::characterise::deck {name path figures} {
    set since [clock milliseconds]
    set folder [bench_deck::run $path $name]
    set result [model::read_figures [file join $folder run.log] $figures]
    puts "deck $name: [elapsed $since] s"
    return $result
}

# Switch, shunt array and drive chain: a dict of the three decks' figures
proc ::characterise::blocks {} {
    variable root
    set decks [file join $root benches model]
    set result [dict create]
    dict set result switch [deck switch [file join $decks switch.sp] {ron_p_ohm ron_n_ohm leak_p_na leak_n_na
        diode_low_ma diode_high_ma diode_p_low_v diode_p_high_v diode_n_low_v diode_n_high_v cdrain_pf}]
    dict set result shunt [deck shunt [file join $decks shunt.sp] {carray_pf}]
    dict set result drive [deck drive [file join $decks drive.sp] {delay_p_on_ns delay_p_off_ns delay_n_on_ns
        delay_n_off_ns gate_p_on_pj gate_p_off_pj gate_n_on_pj gate_n_off_pj bias_ua shift_hv_ua shift_vdd_ua}]
    dict for {block figures} $result {
        dict for {name value} $figures {
            if {$value < 0 && ![string match delay_* $name]} {
                error "$name = $value is negative"
            }
        }
    }
    return $result
}

# The trim block at codes 0 to 7 (model::read_trim)
proc ::characterise::trim {} {
    variable root
    set since [clock milliseconds]
    set folder [bench_deck::run [file join $root benches on_trim.sp] on_trim]
    set result [model::read_trim [file join $folder run.log]]
    puts "deck on_trim: [elapsed $since] s"
    return $result
}

# The model

proc ::characterise::write_parameters {path parameters} {
    set text ""
    dict for {name value} $parameters {
        append text [format "%s %.9e\n" $name $value]
    }
    bench_deck::write_text $path $text
}

# The model with the sequencer's RTL, compiled into folder
proc ::characterise::compile {folder} {
    variable root
    file mkdir $folder
    set binary [file join $folder dashu_model.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model dashu_model.sv] \
            [file join $root ip dashu_sequencer.sv] >& [file join $folder compile.log]} message]} {
        error "iverilog failed: $message"
    }
    return $binary
}

# One model run, its log in folder as NAME.log
proc ::characterise::run_model {binary parameter_file folder name arguments} {
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $binary +params=$parameter_file {*}$arguments >& $log} message]} {
        error "the model's $name run failed ($message), see $log"
    }
    set text [bench_deck::read_text $log]
    if {![regexp {\$finish called} $text] || [regexp {FATAL|ERROR} $text]} {
        error "the model's $name run did not finish cleanly, see $log"
    }
    return $log
}

# Steady-state figures by the power bench's own measurement
proc ::characterise::power_figures {table log} {
    variable root
    if {[catch {exec tclsh [file join $root scripts power_post.tcl] $table >& $log} message]} {
        error "the power measurement failed on $table ($message), see $log"
    }
    return [model::read_figures $log {efficiency_pct pout_mw ptotal_mw h3_dbc vds_on_pct vds_on_p_pct
        vds_on_n_pct ron_p_ohm ron_n_ohm delay_p_ns delay_n_ns}]
}
