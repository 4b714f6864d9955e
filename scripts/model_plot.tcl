# Plots the model's 1 kHz train: tclsh scripts/model_plot.tcl MODEL_FOLDER image.png
#
# Needs gnuplot (Debian's gnuplot-nox). MODEL_FOLDER is the model folder of a
# model bench run, which holds train_record.dat and train_events.dat.
source [file join [file dirname [info script]] model_measure.tcl]

if {$argc != 2} {
    error "usage: tclsh scripts/model_plot.tcl MODEL_FOLDER IMAGE"
}
lassign $argv folder image
set record [file join $folder train_record.dat]
set events [file join $folder train_events.dat]
set bursts [model::read_events $events]
measure::read_table $record
set first [lindex $bursts 0 1 0 0]
set period [expr {4.0 / 3.928e6}]

set commands [join [list \
    "set terminal pngcairo size 800,560 font ',9'" \
    "set output '$image'" \
    "set multiplot layout 2,1" \
    "set key outside right" \
    "set title '1 kHz train at 20% duty, three bursts from rest: power per carrier cycle'" \
    "set xlabel 'time (ms)'" \
    "set ylabel 'mW'" \
    "plot \[0:3\] '$record' skip 1 using (\$1*1e3):(\$3/$period*1e3) with lines lc rgb '#6a1b9a' title 'supply',\
 '' skip 1 using (\$1*1e3):(\$4/$period*1e3) with lines lc rgb '#1a7f37' title 'fundamental in Rm'" \
    "set title 'first burst: turn-on voltage of each switch'" \
    "set xlabel 'time from the first edge (us)'" \
    "set ylabel '% of vhv'" \
    "set arrow from 0,10 to 20,10 nohead dashtype 2 lc rgb '#888888'" \
    "plot \[0:20\] '$events' using ((\$2-$first)*1e6):(strcol(1) eq 'p' ? \$3 : NaN) with points pt 7 ps 0.6 lc rgb '#d9730d' title 'P',\
 '' using ((\$2-$first)*1e6):(strcol(1) eq 'n' ? \$3 : NaN) with points pt 5 ps 0.6 lc rgb '#1f6feb' title 'N'" \
    "unset multiplot"] \n]
exec gnuplot << $commands
puts "wrote $image"
