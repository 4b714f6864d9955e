# Writes doc/datasheet.rst from its template and the figures of a sign-off run
#
#   tclsh scripts/datasheet.tcl RUN TEMPLATE OUTPUT
#
# Figures are read from the logs of every bench run under build/signoff:
# dashu/ (the whole circuit with the extracted bridge, model and logic),
# dashu_bridge/ (the drawn cell's own configuration) and datasheet_CORNER.sim.power/
# (the power bench with the bridge as schematic, make datasheet-schematic).
# A figure that a table asks for and no log holds stops the script.

if {$argc != 3} {
    puts stderr "usage: tclsh scripts/datasheet.tcl RUN TEMPLATE OUTPUT"
    exit 2
}
lassign $argv run template output
set signoff build/signoff
set corners {tt ss_cold ss_hot ff_hot}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures of one run folder, from its deck log, post log or command log
proc folder_figures {folder} {
    set result [dict create]
    foreach name {run.log post.log command.log} {
        set path [file join $folder $name]
        if {![file exists $path]} {
            continue
        }
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
                dict set result $key $value
            }
        }
    }
    return $result
}

# view -> bench -> where -> figures
set figures [dict create]
proc gather {view root} {
    global figures
    if {![file isdirectory $root]} {
        error "no sign-off run folder $root"
    }
    foreach bench_folder [glob -nocomplain -type d -directory $root *] {
        set bench [file tail $bench_folder]
        foreach where_folder [glob -nocomplain -type d -directory $bench_folder *] {
            set found [folder_figures $where_folder]
            if {[dict size $found]} {
                dict set figures $view $bench [file tail $where_folder] $found
            }
        }
    }
}
gather extracted [file join $signoff dashu spec]
gather bridge [file join $signoff dashu_bridge spec]
foreach corner $corners {
    set root [file join $signoff datasheet_$corner.sim.power spec]
    if {![file isdirectory $root]} {
        error "no schematic power run at $corner (make datasheet-schematic)"
    }
    foreach where_folder [glob -nocomplain -type d -directory [file join $root power] *] {
        dict set figures schematic power [file tail $where_folder] [folder_figures $where_folder]
    }
}

# Values of one figure over the corners. condition is "" (each corner at its
# own supply), a folder suffix such as vhv_3.0 or temp_85, or "none" for a
# bench that no corner bears on.
proc values {view bench figure condition} {
    global figures corners
    # the model, logic and flow benches and the block benches run in the
    # whole circuit's sign-off
    set source [expr {$view in {model logic routed block} ? "extracted" : $view}]
    if {![dict exists $figures $source $bench]} {
        error "no $bench runs in the $view view"
    }
    set runs [dict get $figures $source $bench]
    set result [dict create]
    if {$condition eq "none"} {
        foreach where [dict keys $runs] {
            if {[dict exists $runs $where $figure]} {
                dict set result - [dict get $runs $where $figure]
            }
        }
    } else {
        foreach corner $corners {
            set where [expr {$condition eq "" ? $corner : "${corner}_$condition"}]
            if {[dict exists $runs $where $figure]} {
                dict set result $corner [dict get $runs $where $figure]
            }
        }
    }
    if {[dict size $result] == 0} {
        error "$view $bench.$figure ($condition) is in no log"
    }
    return $result
}

proc number {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    if {$value != 0 && abs($value) < 0.01} {
        return [format %.3g $value]
    }
    return [format %.4g $value]
}

# One row: minimum, typical (tt) and maximum over the corners run
proc row {label view bench figure condition unit limit} {
    set found [values $view $bench $figure $condition]
    set numbers [dict values $found]
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    set typical [expr {[dict exists $found tt] ? [number [dict get $found tt]] : [dict exists $found -] ? [number [dict get $found -]] : "-"}]
    set where {}
    if {$low != $high} {
        dict for {corner value} $found {
            if {$value == $low} { lappend where "min $corner" }
            if {$value == $high} { lappend where "max $corner" }
        }
    }
    set shown [expr {$view eq "extracted" ? "bridge extracted" : $view}]
    return [list $label $shown [number $low] $typical [number $high] $unit $limit [join [lsort -unique $where] ", "]]
}

proc list_table {header rows widths} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach item [concat [list $header] $rows] {
        set first 1
        foreach cell $item {
            set text [expr {$cell eq "" ? "-" : $cell}]
            lappend lines [expr {$first ? "   * - $text" : "     - $text"}]
            set first 0
        }
    }
    return [join $lines \n]
}

set header {Parameter View Min Typ Max Unit Limit Corners}
set widths "30 10 8 8 8 7 12 17"

# Tables

set electrical [list \
    [row "Efficiency, vhv 3.0 V" extracted power efficiency_pct vhv_3.0 % "at least 70"] \
    [row "Efficiency, vhv 3.0 V, drawn cell's configuration" bridge power efficiency_pct vhv_3.0 % "at least 70"] \
    [row "Efficiency, vhv 3.0 V" schematic power efficiency_pct vhv_3.0 % "at least 70"] \
    [row "Fundamental power in Rm, vhv 3.0 V" extracted power pout_mw vhv_3.0 mW "at least 11"] \
    [row "Efficiency" extracted power efficiency_pct "" % ""] \
    [row "Efficiency" schematic power efficiency_pct "" % ""] \
    [row "Efficiency" model model efficiency_pct "" % ""] \
    [row "Model efficiency error against the transistors" model model efficiency_error_pp "" points "at most 3 (tt)"] \
    [row "Model supply power error against the transistors" model model supply_error_pct "" % "at most 2 (tt)"] \
    [row "Model output power error against the transistors" model model pout_error_pct "" % "at most 2 (tt)"] \
    [row "Fundamental power in Rm" extracted power pout_mw "" mW ""] \
    [row "Fundamental power in Rm" schematic power pout_mw "" mW ""] \
    [row "Fundamental power in Rm" model model pout_mw "" mW ""] \
    [row "Total supply power" extracted power ptotal_mw "" mW "at most 40 (tt)"] \
    [row "Total supply power" schematic power ptotal_mw "" mW "at most 40 (tt)"] \
    [row "Total supply power" model model ptotal_mw "" mW "at most 40 (tt)"] \
    [row "Third harmonic of out" extracted power h3_dbc "" dBc "at most -12"] \
    [row "Third harmonic of out" schematic power h3_dbc "" dBc "at most -12"] \
    [row "Third harmonic of out" model model h3_dbc "" dBc "at most -12"] \
    [row "Turn-on drain-source voltage, % of vhv" extracted power vds_on_pct "" % "at most 10"] \
    [row "Turn-on drain-source voltage, % of vhv" schematic power vds_on_pct "" % "at most 10"] \
    [row "Turn-on drain-source voltage, % of vhv" model model vds_on_pct "" % "at most 10"] \
    [row "P switch on-resistance" extracted power ron_p_ohm "" ohm ""] \
    [row "P switch on-resistance" model model ron_p_ohm "" ohm ""] \
    [row "N switch on-resistance" extracted power ron_n_ohm "" ohm ""] \
    [row "N switch on-resistance" model model ron_n_ohm "" ohm ""] \
    [row "Phase-to-gate delay, P minus N" extracted power skew_ns "" ns "-4 to 4 (budget)"] \
    [row "Phase-to-gate delay, P minus N" schematic power skew_ns "" ns "-4 to 4 (budget)"] \
    [row "Switch-node capacitance" model model cnode_pf "" pF ""] \
]

set wake [list \
    [row "Enable to reference within 5%" extracted wake bias_settle_us "" us "at most 2"] \
    [row "Enable to sequencer reset release" extracted wake release_ns "" ns "at most 100"] \
    [row "Reference current" extracted wake bias_final_ua "" uA ""] \
    [row "Enable to first edge of out" extracted wake first_edge_us "" us "at most 2"] \
    [row "Enable to first zero-voltage cycle" extracted burst first_zvs_us "" us "at most 25"] \
    [row "Both switches on at wake-up" extracted wake overlap_ns "" ns "0"] \
    [row "Both switches on, park into burst and reset in a P quarter" extracted burst overlap_ns "" ns "0"] \
    [row "Switch node beyond a rail during the park that a reset in a P quarter starts" extracted burst reset_excursion_v "" V "at most 0.3"] \
    [row "Header drop, sequencer waking" extracted powerdown header_drop_mv "" mV "at most 50 (ss_cold)"] \
    [row "Header drop, sequencer waking, 85 C" extracted powerdown header_drop_mv temp_85 mV "at most 50"] \
    [row "Reference 2 us after a vhv ramp" extracted startup iref_pct "" % "at least 90"] \
    [row "Power-down current, both supplies, 85 C" extracted powerdown idd_ua temp_85 uA "at most 10"] \
    [row "Sequencer's share of it, 85 C" extracted powerdown sequencer_ua temp_85 uA "at most 0.5"] \
    [row "Running clock's part of that share, 85 C" extracted powerdown sequencer_clock_ua temp_85 uA "at most 0.5"] \
    [row "Gate drive left on after power-down, 85 C" extracted powerdown gate_on_v temp_85 V "at most 0.1"] \
]

set train [list \
    [row "Average supply power" model model train_supply_mw "" mW ""] \
    [row "Average fundamental power in Rm" model model train_motional_mw "" mW ""] \
    [row "First zero-voltage cycle after a burst's first edge, worst burst" model model train_first_zvs_us "" us "at most 12"] \
]

set voltages [list \
    [row "Largest HV gate-source voltage, steady state" extracted power vgs_max_v "" V "3.3 V rating, 3.6 V with the kit's I/O cells"] \
    [row "Largest HV drain-source voltage, steady state" extracted power vds_max_v "" V "5.3 V minimum breakdown"] \
    [row "Largest HV drain-source voltage, burst from enable" extracted burst vds_max_v "" V "5.3 V minimum breakdown"] \
]

set logic [list \
    [row "Logic bench failures" logic logic failures none "" "0"] \
    [row "Outputs unknown after reset" logic logic reset_unknowns none "" "0"] \
    [row "Setup slack, slow and fast, 5% derate" routed flow setup_slack_ns none ns "at least 0"] \
    [row "Hold slack, slow and fast, 5% derate" routed flow hold_slack_ns none ns "at least 0"] \
    [row "Routing DRC and antenna violations" routed flow violations none "" "0"] \
    [row "Timing derate, early and late" routed flow derate_pct none % "at least 5"] \
]

# Trim: each code's extension of the falling edge at every corner, the mean
# of the two copies
set trim_rows {}
foreach code {0 1 2 3 4 5 6 7} {
    set cells [list $code]
    set p [values extracted on_trim extension_p${code}_ns ""]
    set n [values extracted on_trim extension_n${code}_ns ""]
    foreach corner $corners {
        lappend cells [number [expr {0.5 * ([dict get $p $corner] + [dict get $n $corner])}]]
    }
    lappend trim_rows $cells
}
set trim_steps [list \
    [row "Step from one code to the next, shortest" block on_trim step_min_ns "" ns "at least 8.255"] \
    [row "Step from one code to the next, longest" block on_trim step_max_ns "" ns "at most 17.145"] \
    [row "Code 0, phase to trim output, rising" block on_trim code0_rise_ns "" ns "at most 2"] \
    [row "Code 0, phase to trim output, falling" block on_trim code0_fall_ns "" ns "at most 2"] \
    [row "Rising-edge delay, P copy less N copy" block on_trim rise_match_ns "" ns "at most 0.5"] \
    [row "Dead time left at code 7" block on_trim dead_min_ns "" ns "at least 120"] \
    [row "Break before make, N after P at a swap" block on_trim interlock_ns "" ns "at least 1"] \
    [row "Supply current of the pair at code 7" block on_trim idd_ua "" uA "at most 20"] \
    [row "Supply current of the pair with both phases low" block on_trim idd_off_na "" nA ""] \
]

# Trim search: each transducer of the stated spread at the code that the
# host sets, from the code table that the trim bench prints at each corner it
# runs
source [file join [file dirname [info script]] model_measure.tcl]
proc trim_table {corner} {
    global signoff
    set path [file join $signoff dashu spec trim ${corner}_vhv_3.0 command.log]
    if {![file exists $path]} {
        error "no trim bench log $path"
    }
    set rows [dict create]
    set inside 0
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "case"} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[llength $fields] == 0} {
            break
        }
        if {[llength $fields] != 15} {
            error "$path: '$line' is not a row of the code table"
        }
        dict set rows [lindex $fields 0] [dict create code [lindex $fields 1] vds_on [lindex $fields 11] \
            efficiency [lindex $fields 12] pout [lindex $fields 13]]
    }
    if {[dict size $rows] == 0} {
        error "$path holds no code table"
    }
    return $rows
}
set spread [model::read_spread tests/cases/trim_spread.txt]
set nominal [model::read_transducer benches/transducer.spice]
set element_names {c0 C0 rm Rm lm Lm cm Cm r3 R3 l3 L3 c3 C3}
set trim_corners {tt ss_hot ff_hot}
foreach corner $trim_corners {
    set trim_runs($corner) [trim_table $corner]
}
set spread_rows {}
foreach case $spread {
    lassign $case name code changes
    set load [expr {[dict size $changes] ? {} : "stated"}]
    dict for {element value} $changes {
        set change [expr {100.0 * ($value / [dict get $nominal $element] - 1.0)}]
        lappend load [format "%s %+.1f%%" [dict get $element_names $element] $change]
    }
    set cells [list [join $load ", "] $code]
    foreach figure {vds_on pout efficiency} {
        foreach corner $trim_corners {
            if {![dict exists $trim_runs($corner) $name]} {
                error "the trim bench at $corner has no case $name"
            }
            set row [dict get $trim_runs($corner) $name]
            if {[dict get $row code] != $code} {
                error "the trim bench at $corner ran $name at code [dict get $row code], not $code"
            }
            lappend cells [dict get $row $figure]
        }
    }
    lappend spread_rows $cells
}
set spread_header {Load Code {Turn-on tt} {ss_hot} {ff_hot} {Pout tt} {ss_hot} {ff_hot} {Efficiency tt} {ss_hot} {ff_hot}}

set tables [dict create \
    trim_spread [list_table $spread_header $spread_rows "16 6 8 8 8 8 8 8 10 10 10"] \
    trim_codes [list_table {Code tt ss_cold ss_hot ff_hot} $trim_rows "20 20 20 20 20"] \
    trim_steps [list_table $header $trim_steps $widths] \
    electrical [list_table $header $electrical $widths] \
    wake [list_table $header $wake $widths] \
    train [list_table $header $train $widths] \
    voltages [list_table $header $voltages $widths] \
    logic [list_table $header $logic $widths] \
    run $run]

# Template: a line @NAME@ is replaced by that table
set lines [list ".. Generated by scripts/datasheet.tcl from the figures of run $run and doc/datasheet_template.rst; do not edit." ""]
foreach line [split [read_text $template] \n] {
    if {[regexp {^@(\w+)@$} $line -> name]} {
        if {![dict exists $tables $name]} {
            error "the template asks for an unknown table $name"
        }
        lappend lines [dict get $tables $name]
    } else {
        lappend lines [string map [list @run@ $run] $line]
    }
}
set channel [open $output w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "wrote $output"
