# Waveform measurements for the Dashu benches

namespace eval ::measure {}

# Table reading
#
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# a header of vector names, then one row of numbers a time point. Any line
# that does not parse, a short row or a time that runs backwards is an error,
# never a silent skip.
proc ::measure::read_table {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path holds fewer than two time points"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $number has [llength $fields] fields, not $count"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "$path line $number: time runs backwards"
        }
        set previous $time
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [lindex $fields $index]
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc ::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name in the waveform file"
    }
    return [dict get $table $name]
}

# Interpolation and crossings

# Linear interpolation of values at time t; times must rise.
proc ::measure::value_at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which values cross level, rising ("rise"), falling ("fall") or both.
proc ::measure::crossings {times values level direction {from -Inf} {to Inf}} {
    if {$direction ni {rise fall both}} {
        error "direction must be rise, fall or both"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from && $t <= $to} {
                lappend result $t
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Fourier analysis over whole periods
#
# Complex amplitude {real imaginary} of harmonic k of values over cycles whole
# periods from start, by trapezoidal integration on a uniform resampling. The
# amplitude is that of the cosine and sine terms, so a sine of peak A gives
# magnitude A.
proc ::measure::harmonic {times values start period cycles k {points 4096}} {
    if {$cycles < 1 || $period <= 0} {
        error "Fourier needs at least one whole period"
    }
    set span [expr {$period * $cycles}]
    set step [expr {$span / $points}]
    set omega [expr {2.0 * acos(-1) * $k / $period}]
    set real 0.0
    set imaginary 0.0
    for {set index 0} {$index <= $points} {incr index} {
        set t [expr {$start + $index * $step}]
        if {$index == $points} {
            set t [expr {$start + $span}]
        }
        set v [value_at $times $values $t]
        set weight [expr {($index == 0 || $index == $points) ? 0.5 : 1.0}]
        set phase [expr {$omega * ($t - $start)}]
        set real [expr {$real + $weight * $v * cos($phase)}]
        set imaginary [expr {$imaginary + $weight * $v * sin($phase)}]
    }
    set scale [expr {2.0 / $points}]
    return [list [expr {$real * $scale}] [expr {$imaginary * $scale}]]
}

proc ::measure::magnitude {pair} {
    lassign $pair real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Ratio of harmonic k to the fundamental, in dBc.
proc ::measure::harmonic_dbc {times values start period cycles k} {
    set first [magnitude [harmonic $times $values $start $period $cycles 1]]
    set other [magnitude [harmonic $times $values $start $period $cycles $k]]
    if {$first <= 0} {
        error "the waveform has no fundamental"
    }
    if {$other <= 0} {
        return -Inf
    }
    return [expr {20.0 * log10($other / $first)}]
}

# Fundamental power of a two-terminal element from its voltage and current.
proc ::measure::fundamental_power {times voltage current start period cycles} {
    lassign [harmonic $times $voltage $start $period $cycles 1] vr vi
    lassign [harmonic $times $current $start $period $cycles 1] ir ii
    return [expr {0.5 * ($vr * $ir + $vi * $ii)}]
}

# Mean of values over a window, by the trapezoid rule on the raw points.
proc ::measure::mean {times values from to} {
    if {$to <= $from} {
        error "an empty averaging window"
    }
    set area 0.0
    set t0 $from
    set v0 [value_at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $v0) * ($t - $t0)}]
        set t0 $t
        set v0 $v
    }
    set v [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($v + $v0) * ($to - $t0)}]
    return [expr {$area / ($to - $from)}]
}

# Switch events

# Turn-on instants of both switches and the drain-source voltage of each, as
# a share of the supply in percent. A switch is taken as on once its gate-source
# voltage passes threshold, which sits at or below the switches' threshold at
# every corner, so the figure is the voltage the channel first sees. The
# voltage is signed: where the body diode still holds the node past the
# switch's own rail it is negative, a turn-on with no loss at all.
# Returns a time-ordered list of {time side percent}, side p or n.
proc ::measure::turn_on_events {table threshold {from -Inf} {to Inf}} {
    set times [column $table time]
    set out [column $table out]
    set gp [column $table gp]
    set gn [column $table gn]
    set supply [column $table vhv]
    set pgate {}
    foreach g $gp s $supply {
        lappend pgate [expr {$s - $g}]
    }
    set events {}
    foreach t [crossings $times $pgate $threshold rise $from $to] {
        set s [value_at $times $supply $t]
        set v [value_at $times $out $t]
        lappend events [list $t p [expr {100.0 * ($s - $v) / $s}]]
    }
    foreach t [crossings $times $gn $threshold rise $from $to] {
        set s [value_at $times $supply $t]
        set v [value_at $times $out $t]
        lappend events [list $t n [expr {100.0 * $v / $s}]]
    }
    return [lsort -real -index 0 $events]
}

# Whether the node has settled at each sample: its slew, taken over the
# neighbouring samples, at most limit (V/s). Returns a list of 0 and 1.
proc ::measure::settled {times values limit} {
    set count [llength $times]
    if {$count < 3} {
        error "too few samples to take a slew"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set before [expr {max($index - 1, 0)}]
        set after [expr {min($index + 1, $count - 1)}]
        set span [expr {[lindex $times $after] - [lindex $times $before]}]
        if {$span <= 0} {
            error "time does not advance at sample $index"
        }
        set slew [expr {abs([lindex $values $after] - [lindex $values $before]) / $span}]
        lappend result [expr {$slew <= $limit}]
    }
    return $result
}

# Carrier cycles from turn-on events: each P turn-on with the N turn-on that
# follows it before the next P turn-on. Returns {p_time p_percent n_time
# n_percent} for each complete cycle.
proc ::measure::cycles {events} {
    set result {}
    set pending {}
    foreach event $events {
        lassign $event t side percent
        if {$side eq "p"} {
            set pending [list $t $percent]
        } elseif {[llength $pending]} {
            lappend result [concat $pending [list $t $percent]]
            set pending {}
        }
    }
    return $result
}

# Time in which both switches are on at once: the PMOS gate more than margin
# below the supply while the NMOS gate is more than margin above ground.
proc ::measure::overlap_time {table margin {from -Inf} {to Inf}} {
    set times [column $table time]
    set gp [column $table gp]
    set gn [column $table gn]
    set supply [column $table vhv]
    set total 0.0
    set previous_t {}
    set previous_on 0
    foreach t $times p $gp n $gn s $supply {
        set on [expr {($s - $p) > $margin && $n > $margin}]
        if {$previous_t ne "" && ($on || $previous_on) && $t > $from && $previous_t < $to} {
            set a [expr {max($previous_t, $from)}]
            set b [expr {min($t, $to)}]
            set total [expr {$total + 0.5 * ($on + $previous_on) * ($b - $a)}]
        }
        set previous_t $t
        set previous_on $on
    }
    return $total
}

# Worst of a set of cases

# The worst of a list of numbers: mode max or min. Any entry that is not a
# number, or an empty list, is an error.
proc ::measure::worst {values mode} {
    if {$mode ni {max min}} {
        error "mode must be max or min"
    }
    if {[llength $values] == 0} {
        error "no values to pick the worst from"
    }
    set best {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$best eq "" || ($mode eq "max" && $value > $best) || ($mode eq "min" && $value < $best)} {
            set best $value
        }
    }
    return $best
}

# Largest value of any of the lists given.
proc ::measure::peak {args} {
    return [worst [concat {*}$args] max]
}

# Bench inputs

# The case files a bench wrote, or the paths given on the command line.
proc ::measure::case_files {arguments pattern} {
    if {[llength $arguments]} {
        return $arguments
    }
    set paths [lsort [glob -nocomplain -directory $::env(SIGNOFF_DIR) $pattern]]
    if {[llength $paths] == 0} {
        error "no case matching $pattern was written"
    }
    return $paths
}

# Time at which a column first rises through half its peak.
proc ::measure::first_rise {table name} {
    set values [column $table $name]
    set rises [crossings [column $table time] $values [expr {0.5 * [peak $values]}] rise]
    if {[llength $rises] == 0} {
        error "$name never rises"
    }
    return [lindex $rises 0]
}

# Output

proc ::measure::report {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
