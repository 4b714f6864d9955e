# Transistor-level sequencer from its gate-level netlist
#
# Reads the routed netlist that flow/run.tcl writes and the kit's
# standard-cell SPICE, and writes one subcircuit of X instances of the kit's
# cells, pins in each cell's .subckt order. Bus bits become NAME_INDEX. Any
# statement, cell, pin or constant that it does not know stops it.
# Usage: tclsh scripts/sequencer_spice.tcl NETLIST.v OUTPUT.spice

if {[llength $argv] != 2} {
    puts stderr "usage: sequencer_spice.tcl NETLIST.v OUTPUT.spice"
    exit 2
}
lassign $argv netlist output
set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set top dashu_sequencer
set ports {clk rst_n en on_cycles[0:11] off_cycles[0:11] phase_p phase_n}
set supplies {VDD vdd VSS vss}
set outputs {X Y Z Q Q_N GCLK L_HI L_LO}

proc fail {message} {
    puts stderr "sequencer_spice: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# kit cell pins
set cells [dict create]
set text [regsub -all {\n\+} [slurp $library] { }]
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set cells $name [regsub -all {\s+} [string trim $pins] { }]
    }
}
if {[dict size $cells] < 50} { fail "too few cells read from $library" }

# net names: name[3] and \name[3] become name_3
proc net_name {text} {
    set text [string trim $text]
    if {$text eq ""} { return "" }
    if {[regexp {^\d+'[bhdo]} $text]} { fail "constant $text on a cell pin" }
    if {[regexp {[{},]} $text]} { fail "concatenation $text on a cell pin" }
    if {[regexp {^\\(\S+)$} $text -> escaped]} { set text $escaped }
    if {[regexp {^([A-Za-z_][\w$]*)\[(\d+)\]$} $text -> base index]} {
        return ${base}_$index
    }
    if {![regexp {^[A-Za-z_][\w]*$} $text]} { fail "unexpected net name $text" }
    return $text
}

# net aliases from assign statements
array set alias {}
proc root {net} {
    global alias
    while {[info exists alias($net)]} { set net $alias($net) }
    return $net
}

# statements of the gate-level netlist
set text [slurp $netlist]
set text [regsub -all {/\*.*?\*/} $text {}]
set text [regsub -all {//[^\n]*} $text {}]
set module ""
set instances {}
set declared [dict create]
foreach statement [split $text \;] {
    set statement [string trim [regsub -all {\s+} $statement { }]]
    if {$statement eq ""} continue
    if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
        set statement [string trim $rest]
        if {$statement eq ""} continue
    }
    if {[regexp {^module (\S+) ?\(} $statement -> name]} {
        if {$module ne ""} { fail "more than one module" }
        set module $name
    } elseif {[regexp {^(input|output|wire) (?:\[(\d+):(\d+)\] )?(.+)$} $statement -> kind msb lsb names]} {
        foreach name [split $names ,] {
            dict set declared [string trim $name] [list $kind $msb $lsb]
        }
    } elseif {[regexp {^assign (\S+) = (\S+)$} $statement -> left right]} {
        set left [root [net_name $left]]
        set right [root [net_name $right]]
        if {$left ne $right} { set alias($right) $left }
    } elseif {[regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell instance connections]} {
        if {![dict exists $cells $cell]} { fail "cell $cell ($instance) is not in the kit's SPICE" }
        set pins [dict create]
        foreach connection [regexp -all -inline {\.\w+\s*\([^()]*\)} $connections] {
            regexp {^\.(\w+)\s*\((.*)\)$} $connection -> pin net
            dict set pins $pin [net_name $net]
        }
        set rest [string trim [regsub -all {\.\w+\s*\([^()]*\)} $connections {}]]
        if {[string trim $rest ", "] ne ""} { fail "unparsed connections of $instance: $rest" }
        lappend instances [list $cell [regsub -all {[^\w]} $instance {_}] $pins]
    } else {
        fail "unparsed statement: $statement"
    }
}
if {$module ne $top} { fail "module $top not found in $netlist" }

# the subcircuit's ports, as declared
set port_nets {}
foreach port $ports {
    if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $port -> base first last]} {
        if {![dict exists $declared $base] || [lrange [dict get $declared $base] 1 2] ne [list [expr {$last}] $first]} {
            fail "port $base is not declared \[$last:$first\]"
        }
        for {set index $first} {$index <= $last} {incr index} { lappend port_nets ${base}_$index }
    } else {
        if {![dict exists $declared $port] || [lindex [dict get $declared $port] 1] ne ""} {
            fail "port $port is not declared as one bit"
        }
        lappend port_nets $port
    }
}
set port_bases [lmap port $ports {regsub {\[.*} $port {}}]
dict for {name details} $declared {
    if {[lindex $details 0] ne "wire" && $name ni $port_bases} { fail "unexpected port $name" }
}
foreach net $port_nets {
    if {[root $net] ne $net} {
        foreach other $port_nets {
            if {$other ne $net && [root $other] eq [root $net]} { fail "ports $net and $other are joined" }
        }
        set alias([root $net]) $net
        unset alias($net)
    }
}

# instances in the kit's pin order
set lines {}
set used [dict create]
set reached [dict create]
foreach entry $instances {
    lassign $entry cell instance pins
    set order [dict get $cells $cell]
    set nodes {}
    foreach pin $order {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
            lappend nodes [root [dict get $pins $pin]]
        } elseif {$pin in $outputs} {
            lappend nodes open_${instance}_$pin
        } else {
            fail "input $pin of $cell $instance is not connected"
        }
        dict unset pins $pin
    }
    if {[dict size $pins] > 0} { fail "$cell $instance has pins [dict keys $pins] that the kit's cell lacks" }
    dict incr used $cell
    foreach node $nodes { dict set reached $node 1 }
    lappend lines "x$instance [join $nodes { }] $cell"
}

# every port reaches a cell
foreach net $port_nets {
    if {![dict exists $reached $net]} { fail "port $net reaches no cell" }
}

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* Generated by scripts/sequencer_spice.tcl from $netlist; do not edit"
puts $channel "* [llength $instances] kit cells: [join [lmap {cell count} [lsort -stride 2 $used] {format {%s %d} $cell $count}] {, }]"
puts $channel ".subckt $top [join $port_nets { }] vdd vss"
puts $channel [join $lines \n]
puts $channel ".ends $top"
close $channel
