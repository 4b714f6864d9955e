Dashu gate drivers into the half-bridge

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/dashu_bridge.spice
.include ../ip/dashu_driver_high.spice
.include ../ip/dashu_driver_low.spice

.param period = {1/0.982e6}
.param quarter = {period/4}
.param start = 50n
.param rload = 50

* supplies
* The drivers get their own source so the gate drive power can be read from it.
vsupply vhv 0 {vhv}
vdriver vdrv 0 {vhv}
vbench vbench 0 {vhv}

* phases at vdd through kit buffers
vphase_p phase_p_source 0 pulse(0 {vdd} {start} 1n 1n {quarter-1n} {period})
vphase_n phase_n_source 0 pulse(0 {vdd} {start+2*quarter} 1n 1n {quarter-1n} {period})
xbuffer_p phase_p phase_p_source vdd 0 sg13g2_buf_1
xbuffer_n phase_n phase_n_source vdd 0 sg13g2_buf_1
vcontrol vdd 0 {vdd}

* ratioed translators and latch stand-ins
* Only the bench uses these. A wide pull-down against a long PMOS load stands in for the shifter, and the small,
* long-channel inverter gives in the weak drive and 2 ns edges of the shifter latch.
xtranslate_p_n phase_p_b phase_p 0 0 sg13_hv_nmos w=20u l=0.6u ng=4
xtranslate_p_p phase_p_b 0 vbench vbench sg13_hv_pmos w=2u l=2u ng=1
xtranslate_n_n phase_n_b phase_n 0 0 sg13_hv_nmos w=20u l=0.6u ng=4
xtranslate_n_p phase_n_b 0 vbench vbench sg13_hv_pmos w=2u l=2u ng=1
xlatch_p_n in_p phase_p_b 0 0 sg13_hv_nmos w=1u l=5u ng=1
xlatch_p_p in_p phase_p_b vbench vbench sg13_hv_pmos w=2u l=3u ng=1
xlatch_n_n in_n phase_n_b 0 0 sg13_hv_nmos w=1u l=5u ng=1
xlatch_n_p in_n phase_n_b vbench vbench sg13_hv_pmos w=2u l=3u ng=1

* enable stand-in
vdisable disable 0 0
xenable_n en_hv disable 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xenable_p en_hv disable vbench vbench sg13_hv_pmos w=2u l=0.5u ng=1

* shifter to driver routes
xwire_in_p in_p 0 cparasitic c=20f
xwire_in_n in_n 0 cparasitic c=20f
xwire_en en_hv 0 cparasitic c=40f

* device under test
xdriver_high in_p en_hv drive_p vdrv 0 dashu_driver_high
xdriver_low in_n en_hv drive_n vdrv 0 dashu_driver_low
xbridge drive_p drive_n out vhv 0 dashu_bridge

* load
* The source sits at vhv/2 while a switch is on, which sets a known current for the on-resistance. In the dead
* quarters it pulls out to the other rail, so later turn-ons are near zero voltage as in class DE. The first P
* turn-on starts from vhv/2 and is hard-switched, which is the burst start.
cload out 0 1.5n
rload out load {rload}
vmid load down {vhv/2}
vdown down up pulse(0 {-vhv/2} {start+quarter} 2n 2n {quarter-2n} {period})
vup up 0 pulse(0 {vhv/2} {start+3*quarter} 2n 2n {quarter-2n} {period})

* disabled copy
* A second driver pair with en_hv low holds a second bridge off while its drain is ramped, which gives both the
* drain capacitance and the hold levels.
venable enable 0 {vhv}
xdisable_n en_off enable 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xdisable_p en_off enable vbench vbench sg13_hv_pmos w=2u l=0.5u ng=1
xlatch_p_off_n in_p_off phase_p_b 0 0 sg13_hv_nmos w=1u l=5u ng=1
xlatch_p_off_p in_p_off phase_p_b vbench vbench sg13_hv_pmos w=2u l=3u ng=1
xlatch_n_off_n in_n_off phase_n_b 0 0 sg13_hv_nmos w=1u l=5u ng=1
xlatch_n_off_p in_n_off phase_n_b vbench vbench sg13_hv_pmos w=2u l=3u ng=1
xdriver_high_off in_p_off en_off drive_p_off vbench 0 dashu_driver_high
xdriver_low_off in_n_off en_off drive_n_off vbench 0 dashu_driver_low
xbridge_off drive_p_off drive_n_off out_off vhv 0 dashu_bridge
vramp out_off 0 pwl(0 0 100n 0 300n {vhv})

.options method=gear reltol=1e-4
.tran 0.1n 2200n 0 0.5n

.control
set num_threads=1
save v(in_p) v(in_n) v(xbridge.gp) v(xbridge.gn) v(out) v(load) v(vhv) i(vdriver) i(vramp) i(vmid) v(xbridge_off.gp) v(xbridge_off.gn)
run

let vsup = v(vhv)[0]
let half = 0.5*vsup
let low = 0.1*vsup
let high = 0.9*vsup
let t_cycle = 50n + 1/0.982e6
let t_quarter = 0.25/0.982e6

* delays, second cycle
meas tran delay_p_on trig v(in_p) val=$&half rise=2 targ v(xbridge.gp) val=$&half fall=2
meas tran delay_p_off trig v(in_p) val=$&half fall=2 targ v(xbridge.gp) val=$&half rise=2
meas tran delay_n_on trig v(in_n) val=$&half rise=2 targ v(xbridge.gn) val=$&half rise=2
meas tran delay_n_off trig v(in_n) val=$&half fall=2 targ v(xbridge.gn) val=$&half fall=2
let delay_p_on_ns = 1e9*delay_p_on
let delay_p_off_ns = 1e9*delay_p_off
let delay_n_on_ns = 1e9*delay_n_on
let delay_n_off_ns = 1e9*delay_n_off
let skew_on_ns = delay_p_on_ns - delay_n_on_ns
let skew_off_ns = delay_p_off_ns - delay_n_off_ns

* first, hard-switched P turn-on
meas tran delay_p_hard trig v(in_p) val=$&half rise=1 targ v(xbridge.gp) val=$&half fall=1
let delay_p_hard_ns = 1e9*delay_p_hard

* input edges
meas tran in_rise trig v(in_p) val=$&low rise=2 targ v(in_p) val=$&high rise=2
meas tran in_fall trig v(in_p) val=$&high fall=2 targ v(in_p) val=$&low fall=2
let edge_in_ns = 1e9*max(in_rise, in_fall)

* gate edges, worst of both cycles
meas tran gp_fall1 trig v(xbridge.gp) val=$&high fall=1 targ v(xbridge.gp) val=$&low fall=1
meas tran gp_rise1 trig v(xbridge.gp) val=$&low rise=1 targ v(xbridge.gp) val=$&high rise=1
meas tran gp_fall2 trig v(xbridge.gp) val=$&high fall=2 targ v(xbridge.gp) val=$&low fall=2
meas tran gp_rise2 trig v(xbridge.gp) val=$&low rise=2 targ v(xbridge.gp) val=$&high rise=2
meas tran gn_rise1 trig v(xbridge.gn) val=$&low rise=1 targ v(xbridge.gn) val=$&high rise=1
meas tran gn_fall1 trig v(xbridge.gn) val=$&high fall=1 targ v(xbridge.gn) val=$&low fall=1
meas tran gn_rise2 trig v(xbridge.gn) val=$&low rise=2 targ v(xbridge.gn) val=$&high rise=2
meas tran gn_fall2 trig v(xbridge.gn) val=$&high fall=2 targ v(xbridge.gn) val=$&low fall=2
let edge_gp_ns = 1e9*max(max(gp_fall1, gp_rise1), max(gp_fall2, gp_rise2))
let edge_gn_ns = 1e9*max(max(gn_fall1, gn_rise1), max(gn_fall2, gn_rise2))

* on-resistance late in each on quarter of the second cycle
let t_p = t_cycle + t_quarter - 5n
let t_n = t_cycle + 3*t_quarter - 5n
meas tran vout_p find v(out) at=$&t_p
meas tran iload_p find i(vmid) at=$&t_p
meas tran vout_n find v(out) at=$&t_n
meas tran iload_n find i(vmid) at=$&t_n
let ron_p_ohm = (vsup - vout_p)/abs(iload_p)
let ron_n_ohm = vout_n/abs(iload_n)

* drain capacitance, charge over the full swing
meas tran charge_off integ i(vramp) from=50n to=350n
let cdrain_pf = 1e12*abs(charge_off)/vsup

* hold levels with en_hv low
meas tran gp_off_min min v(xbridge_off.gp)
meas tran gn_off_max max v(xbridge_off.gn)
let hold_gp_v = vsup - gp_off_min
let hold_gn_v = gn_off_max

* gate drive power over the second cycle
let t_end = t_cycle + 1/0.982e6
meas tran charge_drv integ i(vdriver) from=$&t_cycle to=$&t_end
let pgate_mw = 1e3*vsup*abs(charge_drv)*0.982e6

echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "cdrain_pf = $&cdrain_pf"
echo "edge_in_ns = $&edge_in_ns"
echo "edge_gp_ns = $&edge_gp_ns"
echo "edge_gn_ns = $&edge_gn_ns"
echo "delay_p_on_ns = $&delay_p_on_ns"
echo "delay_n_on_ns = $&delay_n_on_ns"
echo "delay_p_off_ns = $&delay_p_off_ns"
echo "delay_n_off_ns = $&delay_n_off_ns"
echo "delay_p_hard_ns = $&delay_p_hard_ns"
echo "skew_on_ns = $&skew_on_ns"
echo "skew_off_ns = $&skew_off_ns"
echo "pgate_mw = $&pgate_mw"
echo "hold_gp_v = $&hold_gp_v"
echo "hold_gn_v = $&hold_gn_v"
.endc
.end
