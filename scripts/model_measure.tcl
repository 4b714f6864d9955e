# Measurements of the model bench: characterisation logs, the load's values and the model's train
source [file join [file dirname [info script]] measure.tcl]

namespace eval ::model {}

# SPICE numbers

# A SPICE value with its scale suffix (1.388n, 100u, 31.88, 2meg) as a plain
# number. Anything else after the number is an error.
proc ::model::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$}
    if {![regexp -nocase $pattern [string trim $text] -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# The lines of a text file; a missing file is an error that names what it is
proc ::model::read_lines {path what} {
    if {![file exists $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# The transducer's element values from its subcircuit: c0, rm, lm, cm, r3, l3
# and c3, each from the line that names it, as numbers.
proc ::model::read_transducer {path} {
    set lines [read_lines $path "transducer model"]
    set values [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $fields 0]]
        if {$name in {c0 rm lm cm r3 l3 c3}} {
            if {[llength $fields] != 4} {
                error "$path: '$line' is not a two-terminal element with one value"
            }
            dict set values $name [spice_number [lindex $fields 3]]
        }
    }
    foreach name {c0 rm lm cm r3 l3 c3} {
        if {![dict exists $values $name]} {
            error "$path has no element $name"
        }
    }
    return $values
}

# Characterisation logs

# The figures that an ngspice log prints as "name = number", for the names
# asked for. An ngspice error line, a name not printed, or printed without a
# number, is an error.
proc ::model::read_figures {path names} {
    if {![file exists $path]} {
        error "no simulation log $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    foreach line $lines {
        if {[regexp {^(Error|ERROR)\M} $line] || [regexp -nocase {timestep too small|simulation\(s\) aborted} $line]} {
            error "$path: $line"
        }
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            dict set found $name [string trim $value]
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path does not print $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "$path prints $name as '$value', not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# A diode as a fixed drop and a slope, from its voltage at two currents:
# returns {drop resistance}. The currents must differ and the voltage must
# rise with the current.
proc ::model::diode_line {current_low voltage_low current_high voltage_high} {
    if {$current_high <= $current_low} {
        error "the second diode current must be the larger"
    }
    set resistance [expr {($voltage_high - $voltage_low) / ($current_high - $current_low)}]
    if {$resistance <= 0} {
        error "the diode voltage does not rise with its current"
    }
    return [list [expr {$voltage_low - $resistance * $current_low}] $resistance]
}

# The model's train

# The event file of a model run: "burst TIME" at each burst's first P quarter,
# and "p TIME PERCENT" or "n TIME PERCENT" at each switch's turn-on. Returns a
# list of bursts, each {start events} with events as measure::turn_on_events
# gives them. Any other line, an event before the first burst or a burst
# without events is an error.
proc ::model::read_events {path} {
    if {![file exists $path]} {
        error "no event file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set bursts {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        foreach field [lrange $fields 1 end] {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        if {$kind eq "burst" && [llength $fields] == 2} {
            lappend bursts [list [lindex $fields 1] {}]
        } elseif {$kind in {p n} && [llength $fields] == 3} {
            if {[llength $bursts] == 0} {
                error "$path line $number: a turn-on before the first burst"
            }
            lassign [lindex $bursts end] start events
            lappend events [list [lindex $fields 1] $kind [lindex $fields 2]]
            lset bursts end [list $start $events]
        } else {
            error "$path line $number: '$line' is no event"
        }
    }
    if {[llength $bursts] == 0} {
        error "$path holds no burst"
    }
    foreach burst $bursts {
        if {[llength [lindex $burst 1]] == 0} {
            error "$path: the burst at [lindex $burst 0] has no turn-on"
        }
    }
    return $bursts
}

# For each burst, the time from its first turn-on to the N turn-on of its first
# cycle whose two turn-ons both see at most limit percent of the supply. A
# burst with no such cycle gives its whole length, to its last turn-on, and
# found 0. Returns a list of {seconds found}.
proc ::model::first_zvs {bursts limit} {
    set result {}
    foreach burst $bursts {
        lassign $burst start events
        set first [lindex $events 0 0]
        set zvs {}
        foreach cycle [measure::cycles $events] {
            lassign $cycle pt pv nt nv
            if {$pv <= $limit && $nv <= $limit} {
                set zvs $nt
                break
            }
        }
        if {$zvs eq ""} {
            lappend result [list [expr {[lindex $events end 0] - $first}] 0]
        } else {
            lappend result [list [expr {$zvs - $first}] 1]
        }
    }
    return $result
}

# Mean power of a per-cycle energy column over the window from-to: the
# energies of the cycles that start in it, over its length. The window must
# hold whole cycles: its first cycle starts at from and its last ends at to,
# each within 1% of a cycle.
proc ::model::train_power {table column from to} {
    if {$to <= $from} {
        error "an empty window"
    }
    set times [measure::column $table time]
    set energies [measure::column $table $column]
    if {[llength $times] < 2} {
        error "fewer than two cycles"
    }
    set cycle [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set total 0.0
    set inside {}
    foreach t $times energy $energies {
        if {$t >= $from - 0.01 * $cycle && $t < $to - 0.01 * $cycle} {
            set total [expr {$total + $energy}]
            lappend inside $t
        }
    }
    if {[llength $inside] == 0} {
        error "no cycle starts in the window"
    }
    if {abs([lindex $inside 0] - $from) > 0.01 * $cycle || abs($to - [lindex $inside end] - $cycle) > 0.01 * $cycle} {
        error "the window does not hold whole cycles"
    }
    return [expr {$total / ($to - $from)}]
}

# Model parameters

# The model's parameter set, SI units, from the block figures as the decks
# print them (switch, shunt and drive dicts), the load's element values, and
# the trim block's figures (model::read_trim) at the given code.
proc ::model::parameters {vhv vdd switch shunt drive load trim code} {
    if {![dict exists $trim $code]} {
        error "the trim figures hold no code $code"
    }
    foreach side {p n} {
        if {[dict get $switch leak_${side}_na] <= 0} {
            error "the $side switch shows no leakage to turn into an off-resistance"
        }
        lassign [diode_line [expr {1e-3 * [dict get $switch diode_low_ma]}] [dict get $switch diode_${side}_low_v] \
            [expr {1e-3 * [dict get $switch diode_high_ma]}] [dict get $switch diode_${side}_high_v]] drop($side) slope($side)
    }
    set result [dict create vhv $vhv vdd $vdd \
        ron_p [dict get $switch ron_p_ohm] ron_n [dict get $switch ron_n_ohm] \
        roff_p [expr {$vhv / (1e-9 * [dict get $switch leak_p_na])}] \
        roff_n [expr {$vhv / (1e-9 * [dict get $switch leak_n_na])}] \
        diode_drop_p $drop(p) diode_res_p $slope(p) diode_drop_n $drop(n) diode_res_n $slope(n) \
        c0 [dict get $load c0] c_drain [expr {1e-12 * [dict get $switch cdrain_pf]}] \
        c_array [expr {1e-12 * [dict get $shunt carray_pf]}]]
    foreach name {rm lm cm r3 l3 c3} {
        dict set result $name [dict get $load $name]
    }
    foreach name {delay_p_on delay_p_off delay_n_on delay_n_off} {
        dict set result $name [expr {1e-9 * [dict get $drive ${name}_ns]}]
    }
    foreach name {gate_p_on gate_p_off gate_n_on gate_n_off} {
        dict set result $name [expr {1e-12 * [dict get $drive ${name}_pj]}]
    }
    dict set result i_bias [expr {1e-6 * [dict get $drive bias_ua]}]
    dict set result i_shift_hv [expr {1e-6 * [dict get $drive shift_hv_ua]}]
    dict set result i_shift_vdd [expr {1e-6 * [dict get $drive shift_vdd_ua]}]
    set figures [dict get $trim $code]
    foreach side {p n} {
        dict set result trim_rise_$side [expr {1e-9 * [dict get $figures rise_$side]}]
        dict set result trim_fall_$side [expr {1e-9 * [dict get $figures fall_$side]}]
    }
    dict set result i_trim [expr {1e-6 * [dict get $figures idd]}]
    return $result
}

# Trim

# The trim bench's figures for codes 0 to 7: a dict from code to rise_p,
# rise_n, fall_p, fall_n, extension_p, extension_n (ns) and idd (uA). A code
# that the log lacks is an error, as is a falling edge that comes before its
# rising edge's delay or a negative current.
proc ::model::read_trim {path} {
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        foreach name {extension_p extension_n rise_p rise_n fall_p fall_n} {
            lappend names $name${code}_ns
        }
        lappend names idd${code}_ua
    }
    set figures [read_figures $path $names]
    set result [dict create]
    for {set code 0} {$code < 8} {incr code} {
        foreach name {extension_p extension_n rise_p rise_n fall_p fall_n} {
            dict set result $code $name [dict get $figures $name${code}_ns]
        }
        dict set result $code idd [dict get $figures idd${code}_ua]
        foreach side {p n} {
            if {[dict get $result $code fall_$side] < 0 || [dict get $result $code rise_$side] < 0} {
                error "$path: code $code's $side delay is negative"
            }
        }
        if {[dict get $result $code idd] < 0} {
            error "$path: code $code draws a negative current"
        }
    }
    return $result
}

# The transducer spread: one case a line, "name code element value ...",
# where code (0 to 7) is the one the host sets and each element of the load
# (c0, rm, lm, cm, r3, l3, c3) named takes the value given. Returns a list of
# {name code changes}, changes a dict of numbers. # starts a comment. A
# repeated name or element, a bad code or value, or an empty file is an error.
proc ::model::read_spread {path} {
    set lines [read_lines $path "spread file"]
    set result {}
    set names {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name code
        if {![regexp {^\w+$} $name] || [llength $fields] % 2} {
            error "$path line $number: '$line' is not a name, a code and element value pairs"
        }
        if {$name in $names} {
            error "$path line $number: case $name is stated twice"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "$path line $number: '$code' is not a code from 0 to 7"
        }
        set changes [dict create]
        foreach {element value} [lrange $fields 2 end] {
            set element [string tolower $element]
            if {$element ni {c0 rm lm cm r3 l3 c3}} {
                error "$path line $number: '$element' is not an element of the transducer"
            }
            if {[dict exists $changes $element]} {
                error "$path line $number: $element is changed twice"
            }
            if {[spice_number $value] <= 0} {
                error "$path line $number: $element must be positive"
            }
            dict set changes $element [spice_number $value]
        }
        lappend names $name
        lappend result [list $name [expr {int($code)}] $changes]
    }
    if {[llength $result] == 0} {
        error "$path states no case"
    }
    return $result
}

# An expanded power deck's lines with the transducer's elements set to the
# values in changes (SI numbers) and the trim code set. The deck must hold
# each changed element once in the dashu_transducer subcircuit and one
# on_trim parameter, which is rewritten in place.
proc ::model::load_deck {changes code lines} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "'$code' is not a code from 0 to 7"
    }
    set result {}
    set inside 0
    set found [dict create]
    set codes 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string tolower [lindex $fields 1]] eq "dashu_transducer"} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [dict exists $changes $first]} {
            if {[llength $fields] != 4} {
                error "'$line' is not a two-terminal element with one value"
            }
            dict incr found $first
            set line [join [lreplace $fields 3 3 [format %.9g [dict get $changes $first]]] " "]
        } elseif {[regexp -nocase {^\.param\s+on_trim\s*=} $line]} {
            incr codes
            set line ".param on_trim=$code"
        }
        lappend result $line
    }
    dict for {element value} $changes {
        if {![dict exists $found $element] || [dict get $found $element] != 1} {
            error "the deck's transducer does not hold $element once"
        }
    }
    if {$codes != 1} {
        error "the deck sets on_trim $codes times, not once"
    }
    return $result
}

# Turn-on voltages of the last cycle of a model run's bursts, {p n} in
# percent, once the last two cycles agree within limit points on each switch.
proc ::model::settled_turn_on {bursts limit} {
    set events {}
    foreach burst $bursts {
        lappend events {*}[lindex $burst 1]
    }
    set cycles [measure::cycles $events]
    if {[llength $cycles] < 2} {
        error "fewer than two whole cycles"
    }
    lassign [lindex $cycles end-1] -> p_before -> n_before
    lassign [lindex $cycles end] -> p -> n
    foreach side {p n} before [list $p_before $n_before] last [list $p $n] {
        if {abs($last - $before) > $limit} {
            error [format "not settled: the %s switch's turn-on voltage moved %.2f points in the last cycle" \
                $side [expr {abs($last - $before)}]]
        }
    }
    return [list $p $n]
}

# Of the two switches' turn-on voltages, the one of larger magnitude, signed
proc ::model::larger_turn_on {p n} {
    foreach value [list $p $n] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    expr {abs($n) > abs($p) ? $n : $p}
}

# The code whose turn-on voltage is smallest in magnitude, from a dict of
# code to that voltage; the lower code where two are equal
proc ::model::pick_code {voltages} {
    if {[dict size $voltages] == 0} {
        error "no code to pick from"
    }
    set best {}
    foreach code [lsort -integer [dict keys $voltages]] {
        set value [dict get $voltages $code]
        if {![string is double -strict $value]} {
            error "code $code: '$value' is not a number"
        }
        if {$best eq "" || abs($value) < abs([dict get $voltages $best])} {
            set best $code
        }
    }
    return $best
}

# Figures of the trim bench over the spread, from one dict per case: stated
# and choice (codes), the model's turn-on voltages at those two codes
# (stated_model, choice_model), and at the stated code the transistors'
# vds_on, efficiency and pout with the model's model_efficiency. The worst
# turn-on voltage is the largest signed one, the worst efficiency and power
# the smallest, the model error the largest difference either way, and the
# code loss the most that a stated code's turn-on magnitude exceeds the best
# code's in the model.
proc ::model::trim_figures {cases} {
    if {[llength $cases] == 0} {
        error "no case"
    }
    set columns {vds_on {} efficiency {} pout {} error {} loss {}}
    set changes 0
    foreach case $cases {
        foreach name {stated choice stated_model choice_model vds_on efficiency pout model_efficiency} {
            if {![dict exists $case $name]} {
                error "a case lacks $name"
            }
            if {![string is double -strict [dict get $case $name]]} {
                error "a case's $name '[dict get $case $name]' is not a number"
            }
        }
        foreach name {vds_on efficiency pout} {
            dict lappend columns $name [dict get $case $name]
        }
        dict lappend columns error [expr {abs([dict get $case model_efficiency] - [dict get $case efficiency])}]
        dict lappend columns loss [expr {abs([dict get $case stated_model]) - abs([dict get $case choice_model])}]
        if {[dict get $case choice] != [dict get $case stated]} {
            incr changes
        }
    }
    dict create vds_on_pct [measure::worst [dict get $columns vds_on] max] \
        efficiency_pct [measure::worst [dict get $columns efficiency] min] \
        pout_mw [measure::worst [dict get $columns pout] min] \
        model_error_pp [measure::worst [dict get $columns error] max] \
        code_loss_pp [measure::worst [dict get $columns loss] max] \
        code_changes $changes
}
