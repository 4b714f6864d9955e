Dashu on-time trim bench: extension per code, rising edges, break before make and current
*
* Eight pairs of dashu_on_trim, one per code, run the sequencer's quarters:
* P, dead, N, dead. A ninth pair at code 7 sees a reset in a P quarter, where
* P falls and N rises at the same instant. Each output carries a shifter's
* input inverter. A tenth pair at code 7 has both phases held low.

.param tclk={1/3.928meg}
.param tper={4*tclk}
.param tstart=20n
.param treset={tstart + 0.8*tclk}
.csparam tclk={tclk}
.csparam tper={tper}
.csparam tstart={tstart}

vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}
vsup0 vdd0 0 {vdd}
vsup1 vdd1 0 {vdd}
vsup2 vdd2 0 {vdd}
vsup3 vdd3 0 {vdd}
vsup4 vdd4 0 {vdd}
vsup5 vdd5 0 {vdd}
vsup6 vdd6 0 {vdd}
vsup7 vdd7 0 {vdd}
vsup_reset vdd_reset 0 {vdd}
vsup_off vdd_off 0 {vdd}

* phase sources through kit buffers
vpp pp_src 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tclk - 0.5n} {tper})
vpn pn_src 0 pulse(0 {vdd} {tstart + 2*tclk} 0.5n 0.5n {tclk - 0.5n} {tper})
xbuf_p phase_p pp_src vdd_bench 0 sg13g2_buf_1
xbuf_n phase_n pn_src vdd_bench 0 sg13g2_buf_1

* reset case: P from 0.8 of a quarter before treset, then N at once
vrp rp_src 0 pwl(0 0 {treset - 0.8*tclk} 0 {treset - 0.8*tclk + 0.5n} {vdd} {treset} {vdd} {treset + 0.5n} 0)
vrn rn_src 0 pwl(0 0 {treset} 0 {treset + 0.5n} {vdd})
xbuf_rp reset_p rp_src vdd_bench 0 sg13g2_buf_1
xbuf_rn reset_n rn_src vdd_bench 0 sg13g2_buf_1

* code bits from the kit's tie cells
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* one pair per code, each on its own supply
xp0 phase_p out_n0 low low low out_p0 vdd0 0 dashu_on_trim
xn0 phase_n out_p0 low low low out_n0 vdd0 0 dashu_on_trim
xp1 phase_p out_n1 high low low out_p1 vdd1 0 dashu_on_trim
xn1 phase_n out_p1 high low low out_n1 vdd1 0 dashu_on_trim
xp2 phase_p out_n2 low high low out_p2 vdd2 0 dashu_on_trim
xn2 phase_n out_p2 low high low out_n2 vdd2 0 dashu_on_trim
xp3 phase_p out_n3 high high low out_p3 vdd3 0 dashu_on_trim
xn3 phase_n out_p3 high high low out_n3 vdd3 0 dashu_on_trim
xp4 phase_p out_n4 low low high out_p4 vdd4 0 dashu_on_trim
xn4 phase_n out_p4 low low high out_n4 vdd4 0 dashu_on_trim
xp5 phase_p out_n5 high low high out_p5 vdd5 0 dashu_on_trim
xn5 phase_n out_p5 high low high out_n5 vdd5 0 dashu_on_trim
xp6 phase_p out_n6 low high high out_p6 vdd6 0 dashu_on_trim
xn6 phase_n out_p6 low high high out_n6 vdd6 0 dashu_on_trim
xp7 phase_p out_n7 high high high out_p7 vdd7 0 dashu_on_trim
xn7 phase_n out_p7 high high high out_n7 vdd7 0 dashu_on_trim
xpr reset_p out_nr high high high out_pr vdd_reset 0 dashu_on_trim
xnr reset_n out_pr high high high out_nr vdd_reset 0 dashu_on_trim
xpo low out_no high high high out_po vdd_off 0 dashu_on_trim
xno low out_po high high high out_no vdd_off 0 dashu_on_trim

* next stage: each shifter's input inverter
.subckt shifter_input in vdd vss
xp in_bar in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn in_bar in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xwire in vss cparasitic c=5f
.ends
xload_p0 out_p0 vdd 0 shifter_input
xload_n0 out_n0 vdd 0 shifter_input
xload_p1 out_p1 vdd 0 shifter_input
xload_n1 out_n1 vdd 0 shifter_input
xload_p2 out_p2 vdd 0 shifter_input
xload_n2 out_n2 vdd 0 shifter_input
xload_p3 out_p3 vdd 0 shifter_input
xload_n3 out_n3 vdd 0 shifter_input
xload_p4 out_p4 vdd 0 shifter_input
xload_n4 out_n4 vdd 0 shifter_input
xload_p5 out_p5 vdd 0 shifter_input
xload_n5 out_n5 vdd 0 shifter_input
xload_p6 out_p6 vdd 0 shifter_input
xload_n6 out_n6 vdd 0 shifter_input
xload_p7 out_p7 vdd 0 shifter_input
xload_n7 out_n7 vdd 0 shifter_input
xload_pr out_pr vdd 0 shifter_input
xload_nr out_nr vdd 0 shifter_input
xload_po out_po vdd 0 shifter_input
xload_no out_no vdd 0 shifter_input

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/dashu_on_trim.spice

.options method=gear reltol=1e-4
.control
set num_threads=1
let stop = tstart + tper + 20n
tran 0.1n $&stop 0 0.5n
let half = 0.5*v(vdd)[0]

* delays in the first period, each copy against its own phase
let fall_p = vector(8)
let fall_n = vector(8)
let rise_p = vector(8)
let rise_n = vector(8)
foreach code 0 1 2 3 4 5 6 7
  meas tran dfp trig v(phase_p) val=$&half fall=1 targ v(out_p$code) val=$&half fall=1
  meas tran dfn trig v(phase_n) val=$&half fall=1 targ v(out_n$code) val=$&half fall=1
  meas tran drp trig v(phase_p) val=$&half rise=1 targ v(out_p$code) val=$&half rise=1
  meas tran drn trig v(phase_n) val=$&half rise=1 targ v(out_n$code) val=$&half rise=1
  let fall_p[$code] = dfp*1e9
  let fall_n[$code] = dfn*1e9
  let rise_p[$code] = drp*1e9
  let rise_n[$code] = drn*1e9
end
let ext_p = fall_p - fall_p[0]
let ext_n = fall_n - fall_n[0]
let step_p = vector(7)
let step_n = vector(7)
foreach code 1 2 3 4 5 6 7
  let step_p[$code - 1] = ext_p[$code] - ext_p[$code - 1]
  let step_n[$code - 1] = ext_n[$code] - ext_n[$code - 1]
end
let step_min_p = vecmin(step_p)
let step_min_n = vecmin(step_n)
let step_max_p = vecmax(step_p)
let step_max_n = vecmax(step_n)
let step_min_ns = min(step_min_p, step_min_n)
let step_max_ns = max(step_max_p, step_max_n)
let step_mean_ns = 0.5*(ext_p[7] + ext_n[7])/7
let extension_max_ns = max(ext_p[7], ext_n[7])
let code0_rise_ns = max(rise_p[0], rise_n[0])
let code0_fall_ns = max(fall_p[0], fall_n[0])
let rise_gap = abs(rise_p - rise_n)
let rise_match_ns = vecmax(rise_gap)
let rise_max_p = vecmax(rise_p)
let rise_max_n = vecmax(rise_n)
let rise_max_ns = max(rise_max_p, rise_max_n)

* current of each pair over the period
let from = tstart
let to = tstart + tper
let idd = vector(8)
foreach code 0 1 2 3 4 5 6 7
  meas tran icode avg i(vsup$code) from=$&from to=$&to
  let idd[$code] = -icode*1e6
end

* ngspice reads a letter after $code as part of the name, so the units
* are held in variables
set ns = "_ns"
set ua = "_ua"
foreach code 0 1 2 3 4 5 6 7
  let value = ext_p[$code]
  echo "extension_p$code$ns = $&value"
  let value = ext_n[$code]
  echo "extension_n$code$ns = $&value"
  let value = rise_p[$code]
  echo "rise_p$code$ns = $&value"
  let value = rise_n[$code]
  echo "rise_n$code$ns = $&value"
  let value = fall_p[$code]
  echo "fall_p$code$ns = $&value"
  let value = fall_n[$code]
  echo "fall_n$code$ns = $&value"
  let value = idd[$code]
  echo "idd$code$ua = $&value"
end

* dead time at code 7: P's output falling to N's rising, and N's to P's
meas tran dead_pn trig v(out_p7) val=$&half fall=1 targ v(out_n7) val=$&half rise=1
meas tran dead_np trig v(out_n7) val=$&half fall=1 targ v(out_p7) val=$&half rise=2
let dead_min_ns = 1e9*min(dead_pn, dead_np)

* reset case: N's output waits for P's
meas tran gap trig v(out_pr) val=$&half fall=1 targ v(out_nr) val=$&half rise=1
let interlock_ns = gap*1e9

* current of a pair at code 7 with both phases held low, as in power-down
meas tran ioff avg i(vsup_off) from=$&from to=$&to
let idd_ua = idd[7]
let idd_off_na = -ioff*1e9

echo "step_min_ns = $&step_min_ns"
echo "step_max_ns = $&step_max_ns"
echo "step_mean_ns = $&step_mean_ns"
echo "extension_max_ns = $&extension_max_ns"
echo "code0_rise_ns = $&code0_rise_ns"
echo "code0_fall_ns = $&code0_fall_ns"
echo "rise_max_ns = $&rise_max_ns"
echo "rise_match_ns = $&rise_match_ns"
echo "dead_min_ns = $&dead_min_ns"
echo "interlock_ns = $&interlock_ns"
echo "idd_ua = $&idd_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
