# Dashu output stage: switch arrays and final driver stages, drawn from the kit's device generators

# Guard rings follow the SG13G2 Layout Rules, section 7.2.1 (Latch-up
# Protection on Output Buffers): each array keeps its own ring to its own
# supply, and double rings (an NWell isolator to vhv round the N array, a
# p+ isolator to vss round the P array) separate the two arrays and both
# from the final inverters. Every ring carries Metal1 to Metal5 along its
# whole length, about 0.016 ohm/um, so no point of a ring is more than about
# 1.3 ohm from its supply.

# Loop resistance, by hand, at the typical sheet and via resistances of the
# SG13G2 Process Specification (sections 2.13 and 2.14), each segment
# weighted by the square of the current it carries at the 35 mA peak:
#
#   path                          P (ohm)  N (ohm)
#   supply bus                    0.003    0.002
#   supply fingers, TopVia2       0.006    0.006
#   units (per net 0.49/units)    0.023    0.076
#   out fingers, TopVia2          0.006    0.006
#   out bus                       0.011    0.011
#   loop                          0.048    0.101   (3.4% and 7.0% of Ron)
#
# At the maximum values the loops are 0.077 and 0.178 ohm. Every segment is
# within the current-density limits of section 2.15.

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
# the TopMetal1 from t0 to t1 (default: the whole box), 0.32 um inside it,
# which leaves room for five rows of cuts over a 10 um finger's strap.
proc stack {x0 y0 x1 y1 {t0 ""} {t1 ""} {vias {via2 via3 via4}}} {
    if {$t0 eq ""} {lassign [list $x0 $x1] t0 t1}
    rect {m3 m4 m5} $x0 $y0 $x1 $y1
    rect $vias [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    rect via5 [expr {max($x0, $t0 + 0.32)}] [expr {$y0 + 0.32}] [expr {min($x1, $t1 - 0.32)}] [expr {$y1 - 0.32}]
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

# Switch unit straps: Metal2 over each contact column along the whole
# finger, then Metal3 straps with drains on side (+1 upper half, -1 lower
# half) and sources on the other, each joined to its own columns. Two
# columns of via2 need the Metal2 0.64 um wide, which leaves the P pitch
# the 0.24 um Metal2 space.
proc columns {x y nf pitch side} {
    set left [expr {$x - $nf * $pitch / 2.0}]
    set right [expr {$x + $nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$left + $k * $pitch}]
        rect m2 [expr {$xk - 0.32}] [expr {$y - 4.8}] [expr {$xk + 0.32}] [expr {$y + 4.8}]
        rect via1 [expr {$xk - 0.105}] [expr {$y - 4.75}] [expr {$xk + 0.105}] [expr {$y + 4.75}]
    }
    foreach net {drain source} sign [list $side [expr {-$side}]] {
        set y0 [expr {$y + ($sign > 0 ? 0.15 : -4.8)}]
        set y1 [expr {$y + ($sign > 0 ? 4.8 : -0.15)}]
        rect m3 [expr {$left - 0.32}] $y0 [expr {$right + 0.32}] $y1
        for {set k [expr {$net eq "drain" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
            set xk [expr {$left + $k * $pitch}]
            rect via2 [expr {$xk - 0.315}] [expr {$y0 + 0.1}] [expr {$xk + 0.315}] [expr {$y1 - 0.1}]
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

# Ring of rectangles around the box x0 y0 x1 y1 (the ring's centre lines):
# each layer spans offsets a to b across a side, positive outward. Gaps
# {layers yg0 yg1} leave those layers off the left side between yg0 and yg1,
# where a gate strap crosses on Metal2.
proc ring {x0 y0 x1 y1 bands {gaps {}}} {
    foreach {layers a b} $bands {
        rect $layers [expr {$x0 - $b}] [expr {$y0 - $b}] [expr {$x1 + $b}] [expr {$y0 - $a}]
        rect $layers [expr {$x0 - $b}] [expr {$y1 + $a}] [expr {$x1 + $b}] [expr {$y1 + $b}]
        rect $layers [expr {$x1 + $a}] [expr {$y0 - $b}] [expr {$x1 + $b}] [expr {$y1 + $b}]
        set edges [list [expr {$y0 - $b}]]
        foreach {cut yg0 yg1} $gaps {
            if {[llength [lmap layer $layers {expr {$layer in $cut ? 1 : [continue]}}]]} {
                lappend edges $yg0 $yg1
            }
        }
        lappend edges [expr {$y1 + $b}]
        foreach {ya yb} [lsort -real $edges] {
            if {$yb > $ya} {rect $layers [expr {$x0 - $b}] $ya [expr {$x0 - $a}] $yb}
        }
    }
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
# one supply finger, each TopMetal1 3.9 um wide (four columns of TopVia1)
# under TopMetal2 4 um wide, with 2 um gaps. Rows sit 11.18 um apart, which
# puts a tap strip exactly where the generator would put a unit's own ring.
# The first rows sit 10 um from the out bus's centre to leave room for the
# isolators.
set unit 12.0
set row 11.18
set columns 7
set units(p) 42
set units(n) 13
set rows(p) 6
set rows(n) 2
set first(p) 10.0
set first(n) -10.0
set dir(p) 1
set dir(n) -1
set ringleft -8.5
set ringright 78.0
set right 82.0

# Ring bands across each side, offsets from the inner ring's centre line.
# The isolator's diffusion is 1 um wide, 0.68 um from the P array's NWell
# and from the N array's ring.
set iso 2.0
set inner {m1 -0.13 0.81  m2 -0.04 0.81  {m3 m4 m5} -0.45 0.85  via1 0.04 0.71  {via2 via3 via4} 0.04 0.71}
set outer {m1 1.5 2.5  m2 1.5 2.5  {m3 m4 m5} 1.4 2.6  via1 1.6 2.4  {via2 via3 via4} 1.6 2.4}

# final inverters: N device at x -32, P device at x -20.5, beside each array
set xn -32.0
set xp -20.5
set inverters {
    p 39.5 10 4 10 10 5.22
    n -15.8 5 3 7.5 5 -2.72
}

# gate straps of the inverters cross the rings' left sides on Metal2
foreach {side y w_n nf_n w_p nf_p ydrive} $inverters {
    set s [expr {$side eq "p" ? -1 : 1}]
    set h [expr {min($w_n, $w_p) / 2.0 - 0.2}]
    set d0 [expr {$s > 0 ? $y + 0.15 : $y - $h}]
    set d1 [expr {$s > 0 ? $y + $h : $y - 0.15}]
    set crossing($side) [list {m2 via1 via2} [expr {$d0 - 0.3}] [expr {$d1 + 0.3}]]
}

# Buses. TopMetal2 of a finger only reaches its last TopVia2, so the out
# bus's TopMetal2 runs 2 um short of the supply fingers' TopMetal2 (root)
# and the vss bus's 2 um short of the N out fingers' (tip). The vss bus is
# 18 um tall against 14 um for vhv, because the N switch's 13 units leave
# it the larger share of its loop.
set outbus [list -5.0 -8.0 $right 8.0]
foreach side {p n} {
    set d $dir($side)
    set ylast [expr {$first($side) + $d * ($rows($side) - 1) * $row}]
    set tip($side) [expr {$ylast - $d * ($row - 6.75)}]
    set root($side) [expr {$first($side) + $d * ($row - 6.75)}]
    set supplybus($side) [expr {$d > 0 ? [list [expr {$ylast + 2.0}] [expr {$ylast + 16.0}]] \
                                       : [list [expr {$ylast - 20.0}] [expr {$ylast - 2.0}]]}]
}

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
            columns $x $y 10 [dict get $pitch $side] $out
            incr count

            # drains to the out finger, sources to the supply finger
            set sy0 [expr {$y + ($out > 0 ? 0.15 : -4.8)}]
            set sy1 [expr {$y + ($out > 0 ? 4.8 : -0.15)}]
            set pad [expr {5 * [dict get $pitch $side] + 0.32}]
            stack [expr {$x - $pad}] $sy0 [expr {$x + $pad}] $sy1 [expr {$x - 4.95}] [expr {$x - 1.05}] {via3 via4}
            stack [expr {$x - $pad}] [expr {2 * $y - $sy1}] [expr {$x + $pad}] [expr {2 * $y - $sy0}] \
                [expr {$x + 1.05}] [expr {$x + 4.95}] {via3 via4}

            # gate bars on to the next unit or to the gate spine
            set xnext [expr {$c == 0 ? $ringleft + 1.1 : $x - $unit + 4}]
            foreach g {5.12 -5.32} {
                rect m2 $xnext [expr {$y + $g}] [expr {$x - 4}] [expr {$y + $g + 0.2}]
            }
        }
    }

    # tap strips between rows, then the inner ring. Its sides are 0.4 um
    # wide, since 0.3 um leaves the thick oxide around them under its
    # 0.86 um width.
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
        rect nwell [expr {$ringleft - 0.82}] [expr {$y0 - 0.82}] [expr {$ringright + 0.82}] [expr {$y1 + 0.82}]
    }
    ring $ringleft $y0 $ringright $y1 $inner $crossing($side)

    # isolator: p+ to vss round the P array, n+ in an NWell ring to vhv
    # round the N array
    set idiff [expr {$side eq "p" ? "hvpsd" : "hvnsd"}]
    set icont [expr {$side eq "p" ? "hvpsc" : "hvnsc"}]
    ring $ringleft $y0 $ringright $y1 [list $idiff [expr {$iso - 0.5}] [expr {$iso + 0.5}] \
                                            $icont [expr {$iso - 0.25}] [expr {$iso + 0.25}]]
    ring $ringleft $y0 $ringright $y1 $outer $crossing($side)
    if {$side eq "n"} {
        ring $ringleft $y0 $ringright $y1 [list nwell [expr {$iso - 1.12}] [expr {$iso + 1.12}]]
    }

    # inner ring tied to its supply bus along the outer side, one row of
    # TopVia1 under the bus
    set ta [expr {$yedge + $d * -0.5}]
    set tb [expr {$yedge + $d * 0.75}]
    rect via5 $ringleft [expr {min($ta, $tb)}] $ringright [expr {max($ta, $tb)}]

    # gate spine inside the ring, fed from the middle
    set spine0 [expr {min($first($side), $ylast) - 5.32}]
    set spine1 [expr {max($first($side), $ylast) + 5.32}]
    rect m2 [expr {$ringleft + 1.1}] $spine0 [expr {$ringleft + 2.1}] $spine1

    # comb: out fingers down or up into the out bus, supply fingers into
    # their bus, each of TopMetal1 and TopMetal2 joined by TopVia2 where no
    # TopVia1 lies below
    set ys [expr {$first($side)}]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $unit}]
        set o0 [expr {min(0, $ylast)}]
        set o1 [expr {max(0, $ylast)}]
        set s0 [expr {min($ys, $bus0)}]
        set s1 [expr {max($ys, $bus1)}]
        rect m6 [expr {$x - 4.95}] $o0 [expr {$x - 1.05}] $o1
        rect m7 [expr {$x - 5.0}] [expr {min(0, $tip($side))}] [expr {$x - 1.0}] [expr {max(0, $tip($side))}]
        rect m6 [expr {$x + 1.05}] $s0 [expr {$x + 4.95}] $s1
        rect m7 [expr {$x + 1.0}] [expr {min($root($side), $bus0)}] [expr {$x + 5.0}] [expr {max($root($side), $bus1)}]
        for {set r 0} {$r < $rows($side)} {incr r} {
            set y [expr {$first($side) + $d * $r * $row}]
            set a [expr {$y - $out * 0.35}]
            set b [expr {$y - $out * 6.25}]
            if {$r < $rows($side) - 1} {
                rect via6 [expr {$x - 4.95}] [expr {min($a, $b)}] [expr {$x - 1.05}] [expr {max($a, $b)}]
            }
            set a [expr {$y + $out * 0.35}]
            set b [expr {$y + $out * 6.25}]
            if {$r > 0} {
                rect via6 [expr {$x + 1.05}] [expr {min($a, $b)}] [expr {$x + 4.95}] [expr {max($a, $b)}]
            }
        }
    }
}
lassign $outbus x0 y0 x1 y1
bus $x0 $y0 $x1 $y1 -5.2 5.2
rect m7 $x0 [expr {-$root(p) + 2.0}] $x1 [expr {$root(p) - 2.0}]

# final inverters
foreach {side y w_n nf_n w_p nf_p ydrive} $inverters {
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
    rect m2 -39 [expr {$input($side) - 0.1}] $xn [expr {$input($side) + 0.1}]
}

# Supply spines and buses. The vhv spine runs on TopMetal2 to TopMetal1
# pads over the inverters. TopVia2 in the supply buses keeps clear of the
# TopVia1 of the last rows and ring ties.
lassign $supplybus(n) vss0 vss1
lassign $supplybus(p) vhv0 vhv1
rect m6 -37 $vss0 -29.5 48
rect m6 -27.5 33.0 -13.5 46.0
rect m6 -27.5 -19.6 -13.5 -11.0
rect m7 -19.5 -15.5 -13.5 $vhv1
rect via6 -19.5 33.0 -13.5 39.2
rect via6 -19.5 -15.5 -13.5 -11.0
bus -37 $vss0 $right $vss1 [expr {$vss0 + 0.5}] [expr {$vss1 - 7.2}]
bus -27.5 $vhv0 $right $vhv1 [expr {$vhv0 + 7.2}] [expr {$vhv1 - 0.5}]
rect m7 -37 $vss1 $right [expr {$tip(n) - 2.0}]

# NWell isolator tied to the vhv spine along its left side
set xi [expr {$ringleft - $iso}]
set yi0 [expr {$vss1 + 1.7}]
set yi1 [expr {-$first(p) + $row / 2.0 + 0.1 + $iso}]
rect m6 -13.5 $yi0 [expr {$xi + 1.0}] -0.5
rect via5 [expr {$xi - 0.35}] [expr {$yi0 + 0.5}] [expr {$xi + 0.35}] [expr {$yi1 - 0.6}]

# p+ isolator tied to the vss spine by two links under the vhv spine
foreach y {15.0 28.0} {
    rect {m2 m3 m4 m5} -36.5 [expr {$y - 1.0}] $xi [expr {$y + 1.0}]
    rect {via2 via3 via4} -36.4 [expr {$y - 0.9}] [expr {$xi - 0.8}] [expr {$y + 0.9}]
    rect via5 -36.2 [expr {$y - 0.7}] -30.3 [expr {$y + 0.7}]
}

# Ports in the schematic's order. The supplies enter at the middle of the
# top and bottom edges, where their pads' TopMetal2 lands, which halves the
# supply bus's run to the farthest finger; out leaves at the right edge.
set index 0
foreach {name layer x0 y0 x1 y1} [list \
    drive_p m2 -39 [expr {$input(p) - 0.1}] -38 [expr {$input(p) + 0.1}] \
    drive_n m2 -39 [expr {$input(n) - 0.1}] -38 [expr {$input(n) + 0.1}] \
    out m7 [expr {$right - 4}] -8 $right 8 \
    vhv m7 37 [expr {$vhv1 - 4}] 41 $vhv1 \
    vss m7 37 $vss0 41 [expr {$vss0 + 4}]] {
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
