# Power bench on a transducer with some element values changed, outside CI
#
# Usage: tclsh scripts/load_variant.tcl CASE.txt FOLDER [CODE]
# CASE.txt holds lines "element value" (c0, rm, lm, cm, r3, l3, c3) and
# # comments. FOLDER gets the transducer with those values, copies of the
# power deck and its trim fixture that include it, and variant.toml, the
# sign-off configuration that runs them with `signoff sim`. CODE (0 to 7,
# default 0) is the on-time trim the deck copy runs.
source [file join [file dirname [info script]] model_measure.tcl]
source [file join [file dirname [info script]] bench_deck.tcl]

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: load_variant.tcl CASE.txt FOLDER \[CODE\]"
    exit 2
}
lassign $argv case folder code
if {$code eq ""} {
    set code 0
}
if {![string is integer -strict $code] || $code < 0 || $code > 7} {
    error "the trim code '$code' is not one of 0 to 7"
}
set root [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    return [bench_deck::read_text $path]
}

interp alias {} write_text {} bench_deck::write_text

# changed values
set changes [dict create]
foreach line [split [read_text $case] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    set name [string tolower [lindex $fields 0]]
    if {[llength $fields] != 2 || $name ni {c0 rm lm cm r3 l3 c3}} {
        error "$case: '$line' is not an element of the transducer and one value"
    }
    model::spice_number [lindex $fields 1]
    dict set changes $name [lindex $fields 1]
}
if {[dict size $changes] == 0} {
    error "$case changes no element"
}

# the transducer with the changed values
set lines {}
set changed {}
foreach line [split [read_text [file join $benches transducer.spice]] \n] {
    set fields [regexp -all -inline {\S+} $line]
    set name [string tolower [lindex $fields 0]]
    if {[dict exists $changes $name]} {
        set line [join [lreplace $fields 3 3 [dict get $changes $name]] " "]
        lappend changed $name
    }
    lappend lines $line
}
foreach name [dict keys $changes] {
    if {$name ni $changed} {
        error "the transducer has no element $name"
    }
}
file mkdir $folder
write_text [file join $folder transducer.spice] [join $lines \n]

# deck copies: the blocks are included from the project, the load from here
set ip [file join $root ip]
set text [read_text [file join $benches blocks.spice]]
set text [string map [list ../ip/ $ip/] $text]
write_text [file join $folder blocks.spice] $text
file copy -force [file join $benches fixture_trim.spice] [file join $benches power.sp] $folder
foreach {path pattern} [list [file join $folder blocks.spice] {(?n)^\.include transducer\.spice$} \
        [file join $folder fixture_trim.spice] {(?n)^\.include blocks\.spice$} \
        [file join $folder fixture_trim.spice] {(?n)^\.include trim_pins\.spice$} \
        [file join $folder power.sp] {(?n)^\.include fixture\.spice$}] {
    if {![regexp $pattern [read_text $path]]} {
        error "[file tail $path] no longer has the include that the copy relies on"
    }
}
file copy -force [file join $benches trim_pins.spice] $folder

# the fixture with the trim pair, and the code set after it because ngspice
# keeps a parameter's last definition
set deck [file join $folder power.sp]
write_text $deck [regsub {(?n)^\.include fixture\.spice$} [read_text $deck] ".include fixture_trim.spice\n.param on_trim=$code"]

# configuration: the sign-off's, with the power bench alone. The turn-on
# voltage is negative where the body diode holds the node past its rail.
set config [read_text [file join $root signoff dashu.toml]]
set bench [string first {[[bench]]} $config]
if {$bench < 0} {
    error "signoff/dashu.toml has no bench"
}
if {![string match $root/* [file normalize $folder]]} {
    error "$folder is not inside the project, where signoff looks for the deck"
}
set relative [string range [file normalize $folder] [string length $root/] end]
write_text [file join $folder variant.toml] [string cat [string range $config 0 [expr {$bench - 1}]] \
    "\[\[bench\]\]\nname = \"power\"\ndeck = \"$relative/power.sp\"\n" \
    "post = \"tclsh scripts/power_post.tcl\"\n" \
    "as_printed = \[\"vds_on_pct\", \"vds_on_p_pct\", \"vds_on_n_pct\"\]\n"]
puts "[file tail $case]: [join [lmap {name value} $changes {format {%s %s} $name $value}] {, }], trim code $code, in $folder"
