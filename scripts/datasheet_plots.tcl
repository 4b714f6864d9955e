# Plots of the datasheet from the power and wake benches of a sign-off run
#
#   tclsh scripts/datasheet_plots.tcl POWER_DAT WAKE_DAT STEADY_PNG WAKE_PNG
#
# Needs gnuplot (Debian's gnuplot-nox).
if {$argc != 4} {
    error "usage: tclsh scripts/datasheet_plots.tcl POWER_DAT WAKE_DAT STEADY_PNG WAKE_PNG"
}
lassign $argv power wake steady_image wake_image
foreach path [list $power $wake] {
    if {![file exists $path]} {
        error "no data $path"
    }
}

# switch node, both gates and the motional current over the measured cycles
set steady [join [list \
    "set terminal pngcairo size 800,560 font ',9' noenhanced" \
    "set output '$steady_image'" \
    "set multiplot layout 2,1" \
    "set key outside right" \
    "set xlabel 'time (us)'" \
    "set title 'steady state at tt, extracted bridge: switch node and gates'" \
    "set ylabel 'V'" \
    "plot '$power' skip 1 using (\$1*1e6):4 with lines lw 2 lc rgb '#6a1b9a' title 'out',\
 '' skip 1 using (\$1*1e6):5 with lines lc rgb '#1a7f37' title 'gp',\
 '' skip 1 using (\$1*1e6):6 with lines lc rgb '#d9730d' title 'gn'" \
    "set title 'motional current'" \
    "set ylabel 'mA'" \
    "plot '$power' skip 1 using (\$1*1e6):(\$10*1e3) with lines lc rgb '#0b5394' title 'i(Rm)'" \
    "unset multiplot"] \n]
exec gnuplot << $steady

# wake-up from enable with out idling low
set wakeup [join [list \
    "set terminal pngcairo size 800,560 font ',9' noenhanced" \
    "set output '$wake_image'" \
    "set multiplot layout 2,1" \
    "set key outside right" \
    "set xlabel 'time (us)'" \
    "set title 'wake-up at tt: enable, sequencer supply and reset release, park, dead quarter, first P quarter'" \
    "set ylabel 'V'" \
    "plot '$wake' skip 1 using (\$1*1e6):2 with lines lc rgb '#444444' title 'en',\
 '' skip 1 using (\$1*1e6):11 with lines lc rgb '#c00000' title 'vdd_seq',\
 '' skip 1 using (\$1*1e6):10 with lines dt 2 lc rgb '#7f7f7f' title 'rst_seq_n',\
 '' skip 1 using (\$1*1e6):4 with lines lw 2 lc rgb '#6a1b9a' title 'out',\
 '' skip 1 using (\$1*1e6):6 with lines lc rgb '#1a7f37' title 'gp',\
 '' skip 1 using (\$1*1e6):7 with lines lc rgb '#d9730d' title 'gn'" \
    "set title 'reference current'" \
    "set ylabel 'uA'" \
    "plot '$wake' skip 1 using (\$1*1e6):(\$5*1e6) with lines lc rgb '#0b5394' title 'iref'" \
    "unset multiplot"] \n]
exec gnuplot << $wakeup
puts "wrote $steady_image and $wake_image"
