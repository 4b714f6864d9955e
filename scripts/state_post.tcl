# Upsets of the sequencer's flops and the power switch's latch on the recorded supply, against clean rails:
# tclsh scripts/state_post.tcl state_recorded.dat state_clean.dat
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    error "usage: state_post.tcl state_recorded.dat state_clean.dat"
}
lassign $argv recorded_path clean_path

set margin 5e-9
set signals {time clock release supply sequencer stop}
set latch good

# both runs, finished, with the same columns
set runs [dict create]
foreach run {recorded clean} path [list $recorded_path $clean_path] {
    set table [measure::read_table $path]
    foreach name [concat $signals $latch] {
        if {![dict exists $table $name]} {
            error "$path has no column $name"
        }
    }
    set times [dict get $table time]
    set stop [lindex [dict get $table stop] 0]
    if {[lindex $times end] < $stop - 1e-12} {
        error "$path ends at [lindex $times end] s, before the run's stop at $stop s"
    }
    dict set runs $run $table
}
set names [dict keys [dict get $runs clean]]
if {[lsort $names] ne [lsort [dict keys [dict get $runs recorded]]]} {
    error "the two runs wrote different columns"
}
set states {}
foreach name $names {
    if {$name ni $signals} {
        lappend states $name
    }
}
if {[llength $states] < 2} {
    error "the tables hold no flop beside the latch"
}

# Samples: a quarter period after each rising clock edge, while the master
# latches hold, and 5 ns before each later edge, while the slaves hold.
# Both runs must see the same clock.
set edges {}
foreach run {clean recorded} {
    set table [dict get $runs $run]
    set clock [dict get $table clock]
    set level [expr {0.5 * [measure::worst $clock max]}]
    dict set edges $run [measure::crossings [dict get $table time] $clock $level rise]
}
set clean_edges [dict get $edges clean]
if {[llength $clean_edges] < 2} {
    error "the clean run has fewer than two rising clock edges"
}
if {[llength $clean_edges] != [llength [dict get $edges recorded]]} {
    error "the two runs have different clocks"
}
foreach a $clean_edges b [dict get $edges recorded] {
    if {abs($a - $b) > 0.1e-9} {
        error "the two runs have different clocks"
    }
}
set period [expr {([lindex $clean_edges end] - [lindex $clean_edges 0]) / ([llength $clean_edges] - 1)}]
set end [expr {min([lindex [dict get $runs clean time] end], [lindex [dict get $runs recorded time] end])}]
set samples {}
foreach edge $clean_edges {
    if {$edge != [lindex $clean_edges 0]} {
        lappend samples [expr {$edge - $margin}]
    }
    lappend samples [expr {$edge + 0.25 * $period}]
}
set last [expr {[lindex $clean_edges end] + $period - $margin}]
if {$last <= $end} {
    lappend samples $last
}
set samples [lmap t $samples {expr {$t <= $end ? $t : [continue]}}]

# A node's state is its level as a share of the inside supply at that
# instant. The clean run must sit clear of the threshold at every sample.
proc share {table name t} {
    set times [dict get $table time]
    set value [measure::value_at $times [dict get $table $name] $t]
    set supply [measure::value_at $times [dict get $table supply] $t]
    if {$supply <= 0} {
        error "no inside supply at $t s"
    }
    return [expr {$value / $supply}]
}

set upsets [dict create]
set clean [dict get $runs clean]
set recorded [dict get $runs recorded]
set changed 0
foreach name $states {
    set previous ""
    foreach t $samples {
        set expected [share $clean $name $t]
        if {$expected > 0.2 && $expected < 0.8} {
            error "$name is at [format %.2f $expected] of the supply at [format %.4g $t] s in the clean run, not clear of a transition"
        }
        if {$previous ne "" && ($expected > 0.5) != $previous} {
            incr changed
        }
        set previous [expr {$expected > 0.5}]
        set seen [share $recorded $name $t]
        if {($seen > 0.5) != ($expected > 0.5)} {
            dict lappend upsets $name $t
        }
    }
}
if {$changed == 0} {
    error "no flop changes state in the clean run, so the sequencer never ran"
}

# The supply-good latch has no clock, and a flip can be set again by the
# comparator between two samples. So once it is set in the clean run, and
# from the first sample on, it is checked at every point of the recorded run.
set times [dict get $clean time]
set shares [lmap value [dict get $clean $latch] supply [dict get $clean supply] {expr {$value / $supply}}]
set set_at [lindex [measure::crossings $times $shares 0.8 rise] 0]
if {$set_at eq "" || $set_at > [lindex $clean_edges 0]} {
    error "the supply-good latch is not set by the first clock edge in the clean run"
}
set from [expr {max([lindex $samples 0], $set_at + $margin)}]
foreach t [dict get $recorded time] value [dict get $recorded $latch] supply [dict get $recorded supply] {
    if {$t >= $from && $t <= $end && $value < 0.5 * $supply} {
        dict lappend upsets $latch $t
        break
    }
}

foreach name [dict keys $upsets] {
    set first [measure::worst [dict get $upsets $name] min]
    puts stderr "upset: $name differs from the clean run from [format %.4f [expr {1e6 * $first}]] us"
}
measure::report upsets [dict size $upsets] %d
