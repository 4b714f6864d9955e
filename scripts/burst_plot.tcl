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
set nodes "'$data' skip 1 using (\$1*1e6):3 with lines lw 2 lc rgb '#6a1b9a' title 'out',\
 '' skip 1 using (\$1*1e6):4 with lines lc rgb '#1a7f37' title 'gp',\
 '' skip 1 using (\$1*1e6):5 with lines lc rgb '#d9730d' title 'gn'"
set commands [join [list \
    "set terminal pngcairo size 800,900 font ',9'" \
    "set output '$image'" \
    "set multiplot layout 4,1" \
    "set xlabel 'time (us)'" \
    "set key outside right" \
    "set ylabel 'V'" \
    "set title 'wake-up: park, dead quarter, first P quarter'" \
    "plot \[0:4\] $nodes" \
    "set title 'last three carrier cycles before the reset'" \
    "plot \[30.4:33.45\] $nodes" \
    "set title 'rst_n low for 50 ns late in a P quarter: straight to the park' noenhanced" \
    "plot \[33.3:34\] $nodes" \
    "set title 'motional current'" \
    "set ylabel 'mA'" \
    "plot '$data' skip 1 every 5 using (\$1*1e6):(\$7*1e3) with lines title 'i(Lm)'" \
    "unset multiplot"] \n]
exec gnuplot << $commands
puts "wrote $image"
