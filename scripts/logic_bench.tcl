# Sequencer's Icarus benches on the RTL and on the routed netlist
#
# Prints failures and reset_unknowns, which signoff reads as logic.failures
# and logic.reset_unknowns, each the sum over both netlists. It exits non-zero
# when a bench fails to build or run to its end, or prints no figure or a
# malformed one. Everything else goes to stderr.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/logic
}
file mkdir $work

# cell copy and the stock flow's routed netlist
if {[catch {exec make -s cells flow >@ stderr 2>@ stderr}]} {
    fail "make cells flow failed"
}

set cells build/cells/sg13g2_cells.v
set designs [dict create rtl ip/dashu_sequencer.sv routed build/flow/results/ihp-sg13g2/dashu_sequencer/base/6_final.v]
set benches [dict create \
    dashu_sequencer_tb failures \
    dashu_sequencer_reset reset_unknowns]

# One figure line, then Icarus's own line for $finish, shows a whole run.
proc run_bench {work bench design_name design cells figure} {
    set image [file join $work ${bench}_$design_name.vvp]
    set log [file join $work ${bench}_$design_name.log]
    foreach path [list benches/logic/$bench.sv $design $cells] {
        if {![file exists $path]} { fail "$path is missing" }
    }
    if {[catch {exec iverilog -g2012 -o $image benches/logic/$bench.sv $design $cells 2>@ stderr} message]} {
        fail "$bench on $design_name does not compile: $message"
    }
    if {[catch {exec vvp -n $image 2>@ stderr} output]} {
        fail "$bench on $design_name stopped: [lindex [split $output \n] end]"
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    puts stderr $output

    set values {}
    set finished 0
    foreach line [split $output \n] {
        if {[string match {logic.*} $line]} {
            if {![regexp {^logic\.(\w+) = (\d+)$} $line -> name value]} { fail "$bench on $design_name printed '$line'" }
            if {$name ne $figure} { fail "$bench on $design_name printed logic.$name in place of logic.$figure" }
            if {$finished} { fail "$bench on $design_name printed a figure after its end" }
            lappend values $value
        } elseif {[regexp {\$finish called} $line]} {
            set finished 1
        }
    }
    if {[llength $values] != 1} { fail "$bench on $design_name printed [llength $values] logic.$figure lines" }
    if {!$finished} { fail "$bench on $design_name did not run to its end" }
    return [lindex $values 0]
}

set results {}
dict for {bench figure} $benches {
    set total 0
    dict for {design_name design} $designs {
        set value [run_bench $work $bench $design_name $design $cells $figure]
        puts stderr "logic_bench: $bench on $design_name: $figure $value"
        incr total $value
    }
    lappend results "$figure = $total"
}
puts [join $results \n]
