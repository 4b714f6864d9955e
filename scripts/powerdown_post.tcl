# Power-down current, worst over the cases of the powerdown bench
#
# The macro's figure is the core's worst case plus the sequencer's worst idle
# share, from its cases with the clock running and stopped and with vdd lost.
# The share is the power switch's vdd current (the header feeds the
# sequencer), what the clock source delivers and the count inputs' current;
# the core's cases leave the switch out. The sequencer's outputs are isolated
# in power-down, so the sum can only overstate the macro. A header case, the
# sequencer woken and clocked into a burst, gives the header's drop.
source [file join [file dirname [info script]] measure.tcl]

set paths [measure::case_files $argv {[ps][oe]*_*.dat}]

# Header case: from the enable to the first clock edge the sequencer's supply
# ramps with the clock stopped, so the charge into its pin, less its leakage
# over the same time, gives its capacitance. From that edge on, through the
# first P quarter, the header's largest drop and the block's peak current.
proc header_figures {table} {
    set times [measure::column $table time]
    set supply [measure::column $table supply]
    set seq [measure::column $table vdd_seq]
    set current [measure::column $table iblock]
    set start [measure::first_rise $table en]
    set clock [measure::first_rise $table clk]
    set rail [measure::value_at $times $supply $start]
    set release [lindex [measure::crossings $times [measure::column $table release] [expr {0.5 * $rail}] rise $start] 0]
    if {$release eq "" || $release >= $clock} {
        error "header: rst_seq_n must rise after the enable and before the first clock edge"
    }
    set first_p [lindex [measure::crossings $times [measure::column $table phase] [expr {0.5 * $rail}] rise $clock] 0]
    if {$first_p eq ""} {
        error "header: no P quarter after the clock starts"
    }
    set end [lindex $times end]

    set leak_from [expr {$clock - 0.4 * ($clock - $release)}]
    set leakage [measure::mean $times $current $leak_from $clock]
    set charge [expr {([measure::mean $times $current $start $clock] - $leakage) * ($clock - $start)}]
    set level [measure::value_at $times $seq $clock]

    set drops {}
    set peaks {}
    foreach t $times s $supply v $seq i $current {
        if {$t >= $clock} {
            lappend drops [expr {$s - $v}]
            lappend peaks $i
        }
    }
    measure::report header_release_ns [expr {1e9 * ($release - $start)}]
    measure::report sequencer_cap_pf [expr {1e12 * $charge / $level}]
    measure::report header_settle_mv [expr {1e3 * ([measure::value_at $times $supply $clock] - $level)}]
    measure::report header_drop_mv [expr {1e3 * [measure::worst $drops max]}]
    measure::report sequencer_peak_ma [expr {1e3 * [measure::worst $peaks max]}]
    measure::report first_p_us [expr {1e6 * ($first_p - $start)}]
}

# Idle current is the mean over the last clock period of each case, from a
# transient, because an operating point can leave a latch metastable. A
# whole period matters: the running clock charges the sequencer's pins.
set window [expr {1.0 / 3.928e6}]

set cores {}
set shares {}
set running {}
set stopped {}
set gates {}
set worst_core {}
set worst_total -Inf
set headers 0
foreach path $paths {
    set case [file rootname [file tail $path]]
    set table [measure::read_table $path]
    set times [measure::column $table time]
    if {[string match header* $case]} {
        header_figures $table
        incr headers
        continue
    }
    set end [lindex $times end]
    set from [expr {$end - $window}]
    if {$from < [lindex $times 0]} {
        error "$case: the run is shorter than the averaging window"
    }
    set high [measure::mean $times [measure::column $table ihv] $from $end]
    set low [measure::mean $times [measure::column $table ivdd] $from $end]
    set total [expr {$high + $low}]
    measure::report ${case}_core_ua [expr {1e6 * $total}]
    measure::report ${case}_hv_ua [expr {1e6 * $high}]
    measure::report ${case}_vdd_ua [expr {1e6 * $low}]
    if {[string match sequencer_* $case]} {
        set share [measure::mean $times [measure::column $table iseq] $from $end]
        measure::report ${case}_switch_ua [expr {1e6 * $share}]

        # A host's clock driver draws from its supply only while it charges
        # the pin, so the clock's part is the positive part of its current.
        if {[dict exists $table iclk]} {
            set charging [lmap i [measure::column $table iclk] {expr {max($i, 0.0)}}]
            set clock [measure::mean $times $charging $from $end]
            measure::report ${case}_clock_pin_ua [expr {1e6 * $clock}]
            set share [expr {$share + $clock}]
        }
        if {[dict exists $table iinput]} {
            set input [measure::mean $times [measure::column $table iinput] $from $end]
            measure::report ${case}_input_ua [expr {1e6 * $input}]
            set share [expr {$share + $input}]
        }
        measure::report ${case}_sequencer_ua [expr {1e6 * $share}]
        lappend shares $share
        if {[string match sequencer_running* $case]} {
            lappend running $share
        } elseif {[string match sequencer_stopped* $case]} {
            lappend stopped $share
        }
    }
    set supply [measure::value_at $times [measure::column $table vhv] $end]
    set gp [measure::value_at $times [measure::column $table gp] $end]
    set gn [measure::value_at $times [measure::column $table gn] $end]
    lappend cores $total
    lappend gates [expr {$supply - $gp}] $gn
    if {$total > $worst_total} {
        set worst_total $total
        set worst_core [list $high $low]
    }
}
if {$headers > 1} {
    error "more than one header case"
}
if {[llength $running] == 0 || [llength $stopped] == 0} {
    error "the sequencer needs a case with the clock running and one with it stopped"
}

set core [measure::worst $cores max]
set share [measure::worst $shares max]
measure::report idd_ua [expr {1e6 * ($core + $share)}]
measure::report idd_hv_ua [expr {1e6 * [lindex $worst_core 0]}]
measure::report idd_vdd_ua [expr {1e6 * [lindex $worst_core 1]}]
measure::report sequencer_ua [expr {1e6 * $share}]

# The clock's part of the share: what the clock adds to the leakage while the
# sequencer waits in its reset state, the current that the clock gate is for.
set clocked [expr {[measure::worst $running max] - [measure::worst $stopped min]}]
measure::report sequencer_clock_ua [expr {1e6 * $clocked}]
measure::report gate_on_v [measure::worst $gates max]
