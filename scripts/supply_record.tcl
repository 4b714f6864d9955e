# Internal supply record for the state bench, from the wake bench's cases:
# tclsh scripts/supply_record.tcl ?--corner NAME? ?--output PATH? wake_CASE.dat ...
source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root tests cases internal_supply.txt]
set corner ""
set paths {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments word]
    switch -- $word {
        --corner { set arguments [lassign $arguments corner] }
        --output { set arguments [lassign $arguments output] }
        default { lappend paths $word }
    }
}
if {[llength $paths] == 0} {
    error "usage: supply_record.tcl ?--corner NAME? ?--output PATH? wake_CASE.dat ..."
}
if {$corner eq ""} {
    set corner [file tail [file dirname [file normalize [lindex $paths 0]]]]
}

set tolerance 1e-3
set band [expr {$tolerance - 1e-5}]
set period [expr {1.0 / 3.928e6}]

# worst case
set worst ""
foreach path $paths {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set ratios [lmap supply [measure::column $table supply] board [measure::column $table vdd_board] {
        expr {$supply / $board}
    }]
    set lowest [measure::worst $ratios min]
    if {$worst eq "" || $lowest < [dict get $worst ratio]} {
        set worst [dict create path $path table $table ratio $lowest \
            at [lindex $times [lsearch -exact -real $ratios $lowest]]]
    }
}
set path [dict get $worst path]
set table [dict get $worst table]
set case [regsub {^wake_} [file rootname [file tail $path]] {}]
set times [measure::column $table time]
set ground [measure::column $table vss_in]
set inside [lmap supply [measure::column $table supply] vss $ground {expr {$supply + $vss}}]
set board [measure::column $table vdd_board]

# Release and first clock edge. The wake bench reads rst_seq_n against the
# board's ground through an adc_bridge at half vdd, whose output lags by its
# default 1 ns, at the first analog point past the threshold. Its ring then
# starts the clock after a nand's falling delay and a 1 ps inverter.
set release ""
foreach t $times level [measure::column $table release] vss $ground rail $board {
    if {$level + $vss > 0.5 * $rail} {
        set release $t
        break
    }
}
if {$release eq ""} {
    error "$path: rst_seq_n never rises"
}
switch -glob -- $case {
    *_after { set delay 1e-9 }
    *_before { set delay [expr {$period - 1e-9}] }
    default { error "$path: case $case is neither an _after nor a _before case" }
}
set edge [expr {$release + 1e-9 + $delay + 1e-12}]

# Turning points of each waveform that reverse by more than the tolerance
proc turning_points {values tolerance} {
    set points {}
    set extreme 0
    set direction 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        set held [lindex $values $extreme]
        if {$direction >= 0 && $value >= $held || $direction <= 0 && $value <= $held} {
            set extreme $index
            continue
        }
        if {abs($value - $held) > $tolerance} {
            if {$direction != 0} {
                lappend points $extreme
            }
            set direction [expr {$value > $held ? 1 : -1}]
            set extreme $index
        }
    }
    return $points
}

set keep [dict create 0 1 [expr {[llength $times] - 1}] 1]
set supply [measure::column $table supply]
foreach values [list $inside $ground $supply] {
    foreach index [turning_points $values $tolerance] {
        dict set keep $index 1
    }
    foreach mode {min max} {
        dict set keep [lsearch -exact -real $values [measure::worst $values $mode]] 1
    }
}

# Thinning: a point goes when the line between the points kept on either
# side passes within the tolerance of it in both channels. Each channel
# keeps the band of slopes from the last kept point that meets every point
# passed since. The band is 10 uV narrower than the tolerance to leave room
# for the record's rounding.
set kept [list 0]
set anchor 0
set bands {}
for {set index 1} {$index < [llength $times]} {incr index} {
    set span [expr {[lindex $times $index] - [lindex $times $anchor]}]
    if {$span < 1e-15} {
        continue
    }
    set fits 1
    if {[llength $bands]} {
        foreach values [list $inside $ground] {low high} $bands {
            set slope [expr {([lindex $values $index] - [lindex $values $anchor]) / $span}]
            if {$slope < $low || $slope > $high} {
                set fits 0
            }
        }
    }
    if {!$fits || [dict exists $keep $index]} {
        if {$fits} {
            set anchor $index
        } else {
            set anchor [expr {$index - 1}]
            incr index -1
        }
        if {[lindex $kept end] != $anchor} {
            lappend kept $anchor
        }
        set bands {}
        continue
    }
    set narrowed {}
    foreach values [list $inside $ground] {low high} [expr {[llength $bands] ? $bands : {-Inf Inf -Inf Inf}}] {
        set rise [expr {[lindex $values $index] - [lindex $values $anchor]}]
        lappend narrowed [expr {max($low, ($rise - $band) / $span)}] \
            [expr {min($high, ($rise + $band) / $span)}]
    }
    set bands $narrowed
}
if {[lindex $kept end] != [llength $times] - 1} {
    lappend kept [expr {[llength $times] - 1}]
}

# record
set relative [lmap word $argv {
    expr {[string match $root/* $word] ? [string range $word [string length $root/] end] : $word}
}]
set channel [open $output w]
puts $channel "# Generated by scripts/supply_record.tcl from the wake bench; do not edit"
puts $channel "# command: tclsh scripts/supply_record.tcl $relative"
puts $channel "# corner $corner, case $case, supply/vdd_board [format %.4f [dict get $worst ratio]] at [format %.4e [dict get $worst at]] s"
puts $channel "# release_s = [format %.6e $release]"
puts $channel "# clock_edge_s = [format %.6e $edge]"
puts $channel "# time (s), vdd inside and vss inside against the board's ground (V), thinned to $tolerance V"
set previous ""
foreach index $kept {
    set time [format %.9e [lindex $times $index]]
    if {$time eq $previous} {
        continue
    }
    puts $channel [format "%s %.5f %.5f" $time [lindex $inside $index] [lindex $ground $index]]
    set previous $time
}
close $channel
puts "[llength $kept] of [llength $times] points, case $case, release [format %.4e $release] s, first clock edge [format %.4e $edge] s"
