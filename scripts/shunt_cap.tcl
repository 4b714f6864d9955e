# Writes ip/dashu_shunt_cap.spice: tclsh scripts/shunt_cap.tcl UNITS
#
# The array is sized from the whole load: 1/(pi omega Re Z) = 1.582 nF at the
# switch node for Re Z = 32.61 ohm, less the transducer's 1.388 nF, the
# switches' drain capacitance and the wire estimate.
if {$argc != 1 || ![string is integer -strict [lindex $argv 0]]} {
    error "usage: tclsh scripts/shunt_cap.tcl UNITS"
}
set units [lindex $argv 0]
set path [file join [file dirname [file dirname [file normalize [info script]]]] ip dashu_shunt_cap.spice]
set channel [open $path w]
puts $channel "* Switch-node shunt array, written by scripts/shunt_cap.tcl $units"
puts $channel ".subckt dashu_shunt_cap out vss"
puts $channel ""
puts $channel "* $units units of 30 x 30 um, 1.35 pF each at 1.5 fF/um2, repeated so that each"
puts $channel "* unit keeps its own mismatch draw"
for {set index 0} {$index < $units} {incr index} {
    puts $channel "xunit$index out vss cap_cmim w=30u l=30u"
}
puts $channel ""
puts $channel "* array top-plate strap, about 4 mm of Metal5 across the array"
puts $channel "xwire out vss cparasitic c=0.4p"
puts $channel ".ends dashu_shunt_cap"
close $channel
