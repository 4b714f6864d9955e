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

# The transducer's element values from its subcircuit: c0, rm, lm, cm, r3, l3
# and c3, each from the line that names it, as numbers.
proc ::model::read_transducer {path} {
    if {![file exists $path]} {
        error "no transducer model $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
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
