# Decks of a command bench: the project's deck behind the corner's header and
# the signoff netlist, run in a folder of its own
#
# signoff supplies the listed blocks in its netlist, so the deck's own copies
# of them are dropped. The bench files that a deck includes are inlined, and
# every other relative path is made absolute.

namespace eval bench_deck {}

proc bench_deck::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_deck::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Subcircuits that the signoff netlist defines
proc bench_deck::supplied {netlist} {
    lmap {match name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read_text $netlist]] {
        string tolower $name
    }
}

# A deck's lines with its includes resolved, title line first. SWAPS maps a
# bench file's name to the bench file included in its place.
proc bench_deck::expand {path supplied {swaps {}} {depth 0}} {
    if {$depth > 4} {
        error "includes nested too deep at $path"
    }
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^\.include\s+(\S+)\s*$} $line -> target]} {
            lappend lines $line
            continue
        }
        if {[string match {$PDK_ROOT*} $target]} {
            lappend lines ".include [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $target]"
            continue
        }
        if {[dict exists $swaps $target]} {
            set target [dict get $swaps $target]
        }
        set target [file normalize [file join $folder $target]]
        if {![file exists $target]} {
            error "$path includes $target, which is missing"
        }
        set block [string tolower [file rootname [file tail $target]]]
        if {[file tail [file dirname $target]] eq "ip" && $block in $supplied} {
            continue
        }
        if {[file tail [file dirname $target]] eq "benches"} {
            lappend lines "* from [file tail $target]" {*}[expand $target $supplied $swaps [expr {$depth + 1}]]
            continue
        }
        lappend lines ".include $target"
    }
    return $lines
}

# Runs one deck in folder NAME under $SIGNOFF_DIR; an ngspice error fails.
# TRANSFORM, a command prefix, gets the expanded deck's lines and returns
# the lines to run; SWAPS is expand's.
proc bench_deck::run {deck name {transform {}} {swaps {}}} {
    global env
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            error "$variable is not set; the bench runs under signoff"
        }
    }
    set osdi [lsort [glob -nocomplain -directory [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {[llength $osdi] == 0} {
        error "no compact models under $env(PDK_ROOT)"
    }
    set spiceinit "set ng_nomodcheck\nset num_threads=1\n"
    foreach model $osdi {
        append spiceinit "osdi $model\n"
    }

    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] $spiceinit
    set lines [expand $deck [supplied $env(SIGNOFF_NETLIST)] $swaps]
    if {[llength $transform]} {
        set lines [{*}$transform $lines]
    }
    set text [join [concat [lrange $lines 0 0] \
        [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] [lrange $lines 1 end]] \n]
    write_text [file join $folder run.sp] $text

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name ($message), see $log"
    }
    set text [read_text $log]
    foreach pattern {{(?n)^Error} {(?n)^\s*Simulation interrupted} {(?i)timestep too small} {(?i)simulation\(s\) aborted}} {
        if {[regexp $pattern $text]} {
            error "ngspice reported an error on $name, see $log"
        }
    }
    return $folder
}
