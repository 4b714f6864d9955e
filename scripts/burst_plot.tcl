# Plots a burst run: tclsh scripts/burst_plot.tcl burst.dat image.png
#
# Needs gnuplot (Debian's gnuplot-nox).
if {$argc != 2} {
    error "usage: tclsh scripts/burst_plot.tcl DATA IMAGE"
}
lassign $argv data image
if {![file exists $data]} {
    error "no burst data $data"
}
set commands [join [list \
    "set terminal pngcairo size 900,600 font ',10'" \
    "set output '$image'" \
    "set multiplot layout 2,1" \
    "set xlabel 'time (us)'" \
    "set ylabel 'volts'" \
    "set key outside right" \
    "plot '$data' skip 1 using (\$1*1e6):3 with lines title 'out', '' skip 1 using (\$1*1e6):4 with lines title 'gp', '' skip 1 using (\$1*1e6):5 with lines title 'gn'" \
    "set ylabel 'mA'" \
    "plot '$data' skip 1 using (\$1*1e6):(\$7*1e3) with lines title 'motional current'" \
    "unset multiplot"] \n]
exec gnuplot << $commands
puts "wrote $image"
