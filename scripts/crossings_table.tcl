# Writes doc/crossings.rst from the values of a signoff run of the crossings
#
#   tclsh scripts/crossings_table.tcl CONFIG VALUES RUN OUTPUT

if {$argc != 4} {
    puts stderr "usage: tclsh scripts/crossings_table.tcl CONFIG VALUES RUN OUTPUT"
    exit 2
}
lassign $argv config_path values_path run output_path

set blocks {
    bias    reference
    startup reference
    shifter shifters
    driver  {drivers and bridge}
    power   {shunt array and output stage}
    wake    wake-up
    power_switch {power switch}
    on_trim {on-time trim}
}

# Configuration
#
# Only the [[corner]], [[bench]] and [[spec]] tables are read, and only
# one-line values. Anything there that the table cannot show (mismatch
# samples, sweeps, stretch rows) or cannot read stops the script, so that a
# row is never left out unseen.

proc parse_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] eq ""} {
                continue
            }
            lappend items [parse_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach pair [split $inner ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                error "$where: cannot read '$pair'"
            }
            dict set table $key [parse_value $value $where]
        }
        return $table
    }
    error "$where: cannot read the value '$text'"
}

proc read_config {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set allowed(corner) {name process vdd temp res cap hbt params}
    set allowed(bench) {name deck post command cell minutes may_fail as_printed no_corners}
    set allowed(spec) {name figure min max unit about corners reason}
    set tables [dict create corner {} bench {} spec {}]
    set section ""
    set current {}
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            if {[dict exists $tables $section]} {
                dict lappend tables $section $current
            }
            set section $name
            set current [dict create]
            continue
        }
        if {$section eq "" && [regexp {^include\s*=} $line]} {
            error "$path: included files are not read, so their rows would be missing"
        }
        if {![dict exists $tables $section]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*?)(\s+#.*)?$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        if {$key ni $allowed($section)} {
            error "$path line $number: the table does not cover the key $key of a \[\[$section\]\]"
        }
        dict set current $key [parse_value $value "$path line $number"]
    }
    return $tables
}

set config [read_config $config_path]
set corners {}
foreach corner [dict get $config corner] {
    lappend corners [dict get $corner name]
}
set benches {}
foreach bench [dict get $config bench] {
    lappend benches [dict get $bench name]
}
if {[llength $corners] == 0 || [llength [dict get $config spec]] == 0} {
    error "$config_path holds no crossing or no row"
}

# Values
#
# spec/values.csv has one line for each row and corner that gave a value.
# Its header is checked, so that a change of the file's layout stops here.

if {![file exists $values_path]} {
    error "no values file $values_path: the run did not finish"
}
set channel [open $values_path r]
set lines [split [string trim [read $channel]] \n]
close $channel
set header [lindex $lines 0]
if {$header ne "row,where,value,unit,netlist"} {
    error "$values_path: unexpected header '$header'"
}
set values [dict create]
set netlists {}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    if {[string first \" $line] >= 0} {
        error "$values_path line $number: quoted fields are not read"
    }
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        error "$values_path line $number has [llength $fields] fields, not 5"
    }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} {
        error "$values_path line $number: '$value' is not a number"
    }
    dict lappend values $row,$where $value
    if {$netlist ni $netlists} {
        lappend netlists $netlist
    }
}

# Entries
#
# A value passes when it lies within the row's bounds. As in signoff, a
# value that meets a lone maximum only by being negative is a miss. Where a
# row has more than one value at a crossing, every one must pass and all are
# shown.

proc bound_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high$unit"
    } elseif {$low ne ""} {
        return "at least $low$unit"
    }
    return "at most $high$unit"
}

proc passes {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return 0
    }
    if {[dict exists $spec max]} {
        set high [dict get $spec max]
        if {$value > $high} {
            return 0
        }
        if {![dict exists $spec min] && $value < 0 && $high >= 0} {
            return 0
        }
    }
    return 1
}

set entries {}
set misses 0
set missing 0
set empty {}
foreach spec [dict get $config spec] {
    foreach key {name figure about} {
        if {![dict exists $spec $key]} {
            error "a row of $config_path has no $key"
        }
    }
    if {![dict exists $spec min] && ![dict exists $spec max]} {
        error "row [dict get $spec name] has no bound"
    }
    set name [dict get $spec name]
    lassign [split [dict get $spec figure] .] bench figure
    if {![dict exists $blocks $bench]} {
        error "row $name: the bench $bench belongs to no block of the table"
    }
    if {$bench ni $benches} {
        error "row $name: the bench $bench is not in $config_path"
    }
    if {![regexp {^([a-z ]+):} [dict get $spec about] -> source]} {
        error "row $name: its about text does not start with specification, budget or own row"
    }
    set limit "[bound_text $spec] ($source)"
    set row_corners [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
    set found 0
    foreach corner $row_corners {
        if {$corner ni $corners} {
            error "row $name names the crossing $corner, which the configuration lacks"
        }
        if {![dict exists $values $name,$corner]} {
            lappend entries [list [dict get $blocks $bench] $bench $corner $figure $limit "none" miss]
            incr misses
            incr missing
            continue
        }
        set found 1
        set result pass
        foreach value [dict get $values $name,$corner] {
            if {![passes $spec $value]} {
                set result miss
            }
        }
        set shown [join [dict get $values $name,$corner] ", "]
        if {$result eq "miss"} {
            incr misses
        }
        lappend entries [list [dict get $blocks $bench] $bench $corner $figure $limit $shown $result]
    }
    if {!$found} {
        lappend empty $name
    }
}

# Document
#
# One simple table. Column widths follow the longest cell, because a
# reStructuredText simple table may not let text run past its column.

proc describe_corner {corner} {
    set passives [expr {[dict exists $corner res] ? "[dict get $corner res] passives" : "typical passives"}]
    set vhv [dict get [dict get $corner params] vhv]
    return "[dict get $corner name]: [dict get $corner process], [dict get $corner temp] C,\
        vdd [dict get $corner vdd] V, vhv $vhv V, $passives"
}

set date [clock format [file mtime $values_path] -format {%d %B %Y} -gmt 1]
set date [string trimleft $date 0]
set heads {Block Bench Crossing Figure {Limit or budget} Value Result}
set widths {}
foreach head $heads {
    lappend widths [string length $head]
}
foreach entry $entries {
    set index 0
    foreach cell $entry {
        if {[string length $cell] > [lindex $widths $index]} {
            lset widths $index [string length $cell]
        }
        incr index
    }
}
proc wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc table_line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format %-*s $width $cell]
    }
    return [string trimright [join $parts "  "]]
}
set rule {}
foreach width $widths {
    lappend rule [string repeat = $width]
}
set rule [join $rule "  "]

set total [llength $entries]
set text {}
lappend text ".. Generated by scripts/crossings_table.tcl from $values_path of run $run; do not edit."
lappend text ""
lappend text "Crossings"
lappend text "========="
lappend text ""
lappend text [wrap "Before the corners count as closed, each block's shortest testbench runs once at\
    the crossings of the corners that the specification's ranges allow. The run, named\
    **$run**, is ``make crossings`` of $date, which runs ``signoff run $config_path`` and\
    then writes this file from the run's values. Every value comes from the\
    [join $netlists { and }] netlists. The crossings are:"]
lappend text ""
foreach corner [dict get $config corner] {
    lappend text "- [describe_corner $corner]"
}
lappend text ""
lappend text [wrap "Each row holds a figure that the testbench prints to the specification's limit,\
    to the design budget that the row names (marked budget), or to a row of\
    the design review. A crossing is one run at its own supplies, so the\
    efficiency and output power, which the specification states at vhv 3.0 V, are\
    read at 3.6 V on the crossings with the high supply. A crossing that gave no\
    value (shown as none) is a miss. Of $total entries, $misses are misses, $missing of\
    them without a value."]
lappend text ""
if {[llength $empty] > 0} {
    set report [file join [file dirname [file dirname $values_path]] report.json]
    lappend text [wrap "No crossing gave a value for the rows [join $empty {, }]. The\
        signoff tool leaves out every value of a row when one of its runs fails, so\
        such a row is listed as none even where its bench did run. The run's report\
        ($report) names the runs that failed."]
    lappend text ""
}
lappend text $rule
lappend text [table_line $heads $widths]
lappend text $rule
foreach entry $entries {
    lappend text [table_line $entry $widths]
}
lappend text $rule

set channel [open $output_path w]
puts $channel [join $text \n]
close $channel
puts "wrote $output_path: $total entries, $misses misses ($missing without a value)"
