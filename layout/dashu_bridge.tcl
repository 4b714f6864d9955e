# Dashu output stage: switch arrays and final driver stages, drawn from the kit's device generators

# Bus resistance, by hand. Sheet resistances are the maxima of the SG13G2
# Process Specification (section 2.13): TopMetal1 0.021 and TopMetal2 0.0145
# ohm/sq, so 0.0086 ohm/sq for a bus of both. Each of the seven fingers on a
# side carries a seventh of the 35 mA peak, and every tap takes an equal
# share, so a path counts its squares weighted by the square of the current
# it carries (the "effective" column). Limits from section 2.15: TopMetal1
# 15 mA/um, TopMetal2 16 mA/um.
#
#   path               metal    width  length  effective sq  ohm     mA/um
#   out bus            TM1+TM2  10     84      3.2           0.028   3.5
#   out fingers P x7   TM1      4.3    64      4.1 / 7       0.012   1.2
#   out fingers N x7   TM1      4.3    19      0.8 / 7       0.002   1.2
#   vhv bus            TM1+TM2  10     104     2.6           0.023   3.5
#   vhv fingers x7     TM1      4.3    59      3.9 / 7       0.012   1.2
#   vss bus            TM1+TM2  10     113     2.6           0.023   3.5
#   vss fingers x7     TM1      4.3    16      1.0 / 7       0.003   1.2
#
# P switch: out 0.040 and vhv 0.035 ohm. N switch: out 0.030 and vss 0.026
# ohm. Ron is 1.42 (P) and 1.44 ohm (N) at tt, so each path is under 3%.

# start clean: load would read an old cell from disk and draw over it
file delete -force build/layout
file mkdir build/layout
cd build/layout
drc off
snap internal

proc rect {layers x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    foreach layer $layers {paint $layer}
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# one device cell from the kit's generator
proc device {cell type params} {
    load $cell
    set common {conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0}
    sg13g2::sg13_hv_${type}_draw [dict merge [sg13g2::sg13_hv_${type}_defaults] $common $params]
    save $cell
}

# via stack from Metal2 up to TopMetal1 over a box. TopVia1 goes only under
# the TopMetal1 from t0 to t1 (default: the whole box), 0.32 um inside it.
proc stack {x0 y0 x1 y1 {t0 ""} {t1 ""}} {
    if {$t0 eq ""} {lassign [list $x0 $x1] t0 t1}
    rect {m3 m4 m5} $x0 $y0 $x1 $y1
    rect {via2 via3 via4} [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    rect via5 [expr {max($x0, $t0 + 0.32)}] [expr {$y0 + 0.35}] [expr {min($x1, $t1 - 0.32)}] [expr {$y1 - 0.35}]
}

# bus: TopMetal1 and TopMetal2, with TopVia2 only in the band v0 v1, which
# must stay clear of TopVia1 below (stacked, Magic cuts them wrongly)
proc bus {x0 y0 x1 y1 v0 v1} {
    rect {m6 m7} $x0 $y0 $x1 $y1
    rect via6 $x0 $v0 $x1 $v1
}

# Metal2 straps over a device centred at x y: drains on side (+1 upper half,
# -1 lower half), sources on the other. Contact k is a drain when k is even.
proc straps {x y nf pitch w side} {
    set half [expr {$w / 2.0 - 0.2}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    set right [expr {$x + $nf * $pitch / 2.0}]
    foreach net {drain source} sign [list $side [expr {-$side}]] {
        set y0 [expr {$y + ($sign > 0 ? 0.15 : -$half)}]
        set y1 [expr {$y + ($sign > 0 ? $half : -0.15)}]
        rect m2 [expr {$left - 0.13}] $y0 [expr {$right + 0.13}] $y1
        for {set k [expr {$net eq "drain" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
            set xk [expr {$left + $k * $pitch}]
            rect via1 [expr {$xk - 0.105}] [expr {$y0 + 0.1}] [expr {$xk + 0.105}] [expr {$y1 - 0.1}]
        }
    }
}

# guard ring tab: Metal1 out from a ring side at xr (dir -1 left, +1 right),
# via1 to Metal2 and the stack to the supply above
proc tab {xr dir y0 y1} {
    set xa [expr {$xr + $dir * 0.2}]
    set xb [expr {$xr + $dir * 1.7}]
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    rect m1 [expr {min($xr, $xb)}] $y0 [expr {max($xr, $xb)}] $y1
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    stack $x0 $y0 $x1 $y1
}

# tap line: a contact strip in diffusion 2 * grow wide; Metal1 runs on past
# the ends so that a corner contact has its end cap
proc tapline {diff cont x0 y0 x1 y1 {grow 0.15}} {
    rect $diff [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $cont [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    set ex [expr {$x0 == $x1 ? 0.08 : 0.13}]
    set ey [expr {$y0 == $y1 ? 0.08 : 0.13}]
    rect m1 [expr {$x0 - $ex}] [expr {$y0 - $ey}] [expr {$x1 + $ex}] [expr {$y1 + $ey}]
}

# Devices, sized as in the schematic. A switch unit is ten 10 um fingers
# (42 P units, 13 N units) with no ring of its own, because the array's tap
# strips and ring tie its well. Finger pitch is L + 0.38 um: 0.88 um (P) and
# 0.98 um (N).
device switch_p pmos {w 10 l 0.5 nf 10 guard 0}
device switch_n nmos {w 10 l 0.6 nf 10 guard 0}

# final stages, each in its own ring
device final_p_p pmos {w 10 l 0.5 nf 10 guard 1}
device final_p_n nmos {w 10 l 0.6 nf 4 guard 1}
device final_n_p pmos {w 7.5 l 0.5 nf 5 guard 1}
device final_n_n nmos {w 5 l 0.6 nf 3 guard 1}

load dashu_bridge
set pitch {p 0.88 n 0.98}

# Array grid. Units sit 12 um apart, so that each carries one out finger and
# one supply finger of TopMetal1, 4.3 um wide with 1.7 um gaps. Rows sit
# 11.18 um apart, which puts a tap strip exactly where the generator would
# put a unit's own ring.
set unit 12.0
set row 11.18
set columns 7
set units(p) 42
set units(n) 13
set rows(p) 6
set rows(n) 2
set first(p) 8.0
set first(n) -8.0
set dir(p) 1
set dir(n) -1
set ringleft -8.5
set ringright 78.0

# supply fingers stop 2 um short of the out bus; buses are 10 um tall
set outbus {-5.15 79}
set supplybus(p) {66 76}
set supplybus(n) {-33 -23}
foreach side {p n} {
    set d $dir($side)
    set out [expr {$side eq "p" ? -1 : 1}]
    set ylast [expr {$first($side) + $d * ($rows($side) - 1) * $row}]
    set yedge [expr {$ylast + $d * ($row / 2.0 + 0.1)}]
    set ybottom [expr {$first($side) - $d * ($row / 2.0 + 0.1)}]
    lassign $supplybus($side) bus0 bus1

    # the N array's second row holds six units
    set count 0
    for {set r 0} {$r < $rows($side)} {incr r} {
        set y [expr {$first($side) + $d * $r * $row}]
        for {set c 0} {$c < $columns && $count < $units($side)} {incr c} {
            set x [expr {$c * $unit}]
            place switch_$side $x $y
            straps $x $y 10 [dict get $pitch $side] 10 $out
            incr count

            # drains to the out finger, sources to the supply finger
            set sy0 [expr {$y + ($out > 0 ? 0.15 : -4.8)}]
            set sy1 [expr {$y + ($out > 0 ? 4.8 : -0.15)}]
            set pad [expr {5 * [dict get $pitch $side]}]
            stack [expr {$x - $pad}] $sy0 [expr {$x + $pad}] $sy1 [expr {$x - 5.15}] [expr {$x - 0.85}]
            stack [expr {$x - $pad}] [expr {2 * $y - $sy1}] [expr {$x + $pad}] [expr {2 * $y - $sy0}] \
                [expr {$x + 0.85}] [expr {$x + 5.15}]

            # gate bars on to the next unit or to the gate spine
            set xnext [expr {$c == 0 ? $ringleft + 1.1 : $x - $unit + 4}]
            foreach g {5.12 -5.32} {
                rect m2 $xnext [expr {$y + $g}] [expr {$x - 4}] [expr {$y + $g + 0.2}]
            }
        }
    }

    # tap strips between rows, then the ring. Ring sides are 0.4 um wide,
    # since 0.3 um leaves the thick oxide around them under its 0.86 um
    # width; the long sides sit 0.1 um further out for Metal1 spacing to the
    # wide tie.
    set diff [expr {$side eq "p" ? "hvnsd" : "hvpsd"}]
    set cont [expr {$side eq "p" ? "hvnsc" : "hvpsc"}]
    for {set r 1} {$r < $rows($side)} {incr r} {
        set y [expr {$first($side) + $d * ($r - 0.5) * $row}]
        tapline $diff $cont $ringleft $y $ringright $y
    }
    set y0 [expr {min($ybottom, $yedge)}]
    set y1 [expr {max($ybottom, $yedge)}]
    foreach {xa ya xb yb} [list $ringleft $y0 $ringright $y0  $ringleft $y1 $ringright $y1 \
                               $ringleft $y0 $ringleft $y1  $ringright $y0 $ringright $y1] {
        tapline $diff $cont $xa $ya $xb $yb 0.2
    }
    if {$side eq "p"} {
        rect nwell [expr {$ringleft - 0.82}] [expr {$ybottom - 0.82}] [expr {$ringright + 0.82}] [expr {$yedge + 0.82}]
    }

    # ring tied to its supply bus along the outer side
    set t0 [expr {$yedge + $d * 0.16}]
    set t1 [expr {$yedge + $d * 1.66}]
    rect m1 $ringleft [expr {min($yedge, $t1)}] $ringright [expr {max($yedge, $t1)}]
    rect m2 $ringleft [expr {min($t0, $t1)}] $ringright [expr {max($t0, $t1)}]
    rect via1 [expr {$ringleft + 0.2}] [expr {min($t0, $t1) + 0.15}] [expr {$ringright - 0.2}] [expr {max($t0, $t1) - 0.15}]
    stack $ringleft [expr {min($t0, $t1)}] $ringright [expr {max($t0, $t1)}]

    # gate spine inside the ring, fed from the middle
    set spine0 [expr {min($first($side), $ylast) - 5.32}]
    set spine1 [expr {max($first($side), $ylast) + 5.32}]
    rect m2 [expr {$ringleft + 1.1}] $spine0 [expr {$ringleft + 2.1}] $spine1

    # comb: out fingers down or up into the out bus, supply fingers into their bus
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $unit}]
        rect m6 [expr {$x - 5.15}] [expr {min(0, $ylast)}] [expr {$x - 0.85}] [expr {max(0, $ylast)}]
        rect m6 [expr {$x + 0.85}] [expr {min(7 * $d, $bus0)}] [expr {$x + 5.15}] [expr {max(7 * $d, $bus1)}]
    }
}
bus [lindex $outbus 0] -5 [lindex $outbus 1] 5 -2.8 2.8

# final inverters: N device at x -29, P device at x -17.5, beside each array
set xn -29.0
set xp -17.5
foreach {side y w_n nf_n w_p nf_p ydrive} {
    p 38.5 10 4 10 10 5.22
    n -14.8 5 3 7.5 5 -2.72
} {
    set s [expr {$side eq "p" ? -1 : 1}]
    place final_${side}_n $xn $y
    place final_${side}_p $xp $y
    straps $xn $y $nf_n 0.98 $w_n $s
    straps $xp $y $nf_p 0.88 $w_p $s

    # sources up to the supply spines, rings tied by tabs
    set ring_n [expr {$xn - (($nf_n - 1) * 0.98 + 1.28) / 2.0 - 0.36}]
    set ring_p [expr {$xp + (($nf_p - 1) * 0.88 + 1.18) / 2.0 + 0.36}]
    set h_n [expr {$w_n / 2.0 - 0.2}]
    set h_p [expr {$w_p / 2.0 - 0.2}]
    set src_n [expr {$s > 0 ? [list [expr {$y - $h_n}] [expr {$y - 0.15}]] : [list [expr {$y + 0.15}] [expr {$y + $h_n}]]}]
    set src_p [expr {$s > 0 ? [list [expr {$y - $h_p}] [expr {$y - 0.15}]] : [list [expr {$y + 0.15}] [expr {$y + $h_p}]]}]
    stack [expr {$xn - $nf_n * 0.49 - 0.13}] [lindex $src_n 0] [expr {$xn + $nf_n * 0.49 + 0.13}] [lindex $src_n 1]
    stack [expr {$xp - $nf_p * 0.44 - 0.13}] [lindex $src_p 0] [expr {$xp + $nf_p * 0.44 + 0.13}] [lindex $src_p 1]
    tab $ring_n -1 [expr {[lindex $src_n 0] + 0.2}] [expr {[lindex $src_n 1] - 0.2}]
    tab $ring_p 1 [expr {[lindex $src_p 0] + 0.2}] [expr {[lindex $src_p 1] - 0.2}]

    # output: both drain straps joined and run to the gate spine
    set d0 [expr {$s > 0 ? $y + 0.15 : $y - min($h_n, $h_p)}]
    set d1 [expr {$s > 0 ? $y + min($h_n, $h_p) : $y - 0.15}]
    rect m2 [expr {$xn}] $d0 [expr {$ringleft + 2.1}] $d1
    label [expr {$side eq "p" ? "gp" : "gn"}] c m2

    # gate bars joined top and bottom, input from the left on the bar away
    # from the out bus
    set g_n [expr {$w_n / 2.0 + 0.22}]
    set g_p [expr {$w_p / 2.0 + 0.22}]
    foreach sign {1 -1} {
        set yn [expr {$y + $sign * $g_n}]
        set yp [expr {$y + $sign * $g_p}]
        set xj [expr {($xn + $xp) / 2.0 - 1}]
        rect m2 [expr {$xn}] [expr {$yn - 0.1}] [expr {$xj + 0.3}] [expr {$yn + 0.1}]
        rect m2 $xj [expr {min($yn, $yp) - 0.1}] [expr {$xj + 0.3}] [expr {max($yn, $yp) + 0.1}]
        rect m2 $xj [expr {$yp - 0.1}] [expr {$xp}] [expr {$yp + 0.1}]
    }
    set input($side) [expr {$y + $ydrive}]
    rect m2 -36 [expr {$input($side) - 0.1}] $xn [expr {$input($side) + 0.1}]
}

# supply spines over the inverter columns
rect m6 -34 -33 -26.5 44
rect m6 -24.5 -19 -10.5 76
lassign $supplybus(n) vss0 vss1
lassign $supplybus(p) vhv0 vhv1
bus -34 $vss0 79 $vss1 $vss0 -27
bus -24.5 $vhv0 79 $vhv1 71.6 $vhv1

# ports in the schematic's order
set index 0
foreach {name layer x0 y0 x1 y1} [list \
    drive_p m2 -36 [expr {$input(p) - 0.1}] -35 [expr {$input(p) + 0.1}] \
    drive_n m2 -36 [expr {$input(n) - 0.1}] -35 [expr {$input(n) + 0.1}] \
    out m7 75 -2 79 2 \
    vhv m7 75 $vhv0 79 $vhv1 \
    vss m7 75 $vss0 79 $vss1] {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    port make [incr index]
    select clear
}

select top cell
save dashu_bridge
gds write dashu_bridge
quit -noprompt
