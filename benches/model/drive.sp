Dashu model characterisation: phase-to-gate delays, gate energy per edge, reference and shifter currents

* The blocks are wired as in dashu_core, with one P chain and one N chain,
* each ending in its own bridge copy whose other switch is held off. Every
* block has its own supply source, so each current is read apart. The P copy's
* out is held at vhv and the N copy's at vss, where class DE switches them, so
* the switches carry no current and the bridge supplies feed only the final
* inverters.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk={1/3.928meg}
.param tper={4*tclk}
.param tstart=2u
.csparam tper={tper}
.csparam tstart={tstart}

* supplies, one a block
vbench vdd_bench 0 {vdd}
vbias_hv vhv_bias 0 {vhv}
venable_hv vhv_enable 0 {vhv}
vshift_p_hv vhv_shift_p 0 {vhv}
vshift_p_dd vdd_shift_p 0 {vdd}
vshift_n_hv vhv_shift_n 0 {vhv}
vshift_n_dd vdd_shift_n 0 {vdd}
vdrive_p_hv vhv_drive_p 0 {vhv}
vdrive_n_hv vhv_drive_n 0 {vhv}
vbridge_p_hv vhv_bridge_p 0 {vhv}
vbridge_n_hv vhv_bridge_n 0 {vhv}

* enable at 20 ns, phases from tstart, one clock each, N two clocks after P
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd})
vpp pp_src 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tclk-0.5n} {tper})
vpn pn_src 0 pulse(0 {vdd} {tstart+2*tclk} 0.5n 0.5n {tclk-0.5n} {tper})
xbuf_en bias_en en_src vdd_bench 0 sg13g2_buf_1
xbuf_p phase_p pp_src vdd_bench 0 sg13g2_buf_1
xbuf_n phase_n pn_src vdd_bench 0 sg13g2_buf_1

* enable and reference
xenable bias_en en_hv vhv_enable 0 dashu_enable_shifter
xbias en_hv vbp vhv_bias 0 dashu_bias

* P chain
xshift_p phase_p phase_p_hv vbp vdd_shift_p vhv_shift_p 0 dashu_level_shifter
xdrive_p phase_p_hv en_hv drive_p vhv_drive_p 0 dashu_driver_high
xbridge_p drive_p vhv_bridge_p out_p vhv_bridge_p 0 dashu_bridge
vout_p out_p 0 {vhv}

* N chain
xshift_n phase_n phase_n_hv vbp vdd_shift_n vhv_shift_n 0 dashu_level_shifter
xdrive_n phase_n_hv en_hv drive_n vhv_drive_n 0 dashu_driver_low
xbridge_n 0 drive_n out_n vhv_bridge_n 0 dashu_bridge
vout_n out_n 0 0

* wires between blocks, as in dashu_core
xwire_en en_hv 0 cparasitic c=30f
xwire_vbp vbp 0 cparasitic c=30f
xwire_p phase_p_hv 0 cparasitic c=5f
xwire_n phase_n_hv 0 cparasitic c=5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save vhv_bias vdd_bench phase_p phase_n xbridge_p.gp xbridge_n.gn i(vbias_hv) i(venable_hv) i(vshift_p_hv) i(vshift_p_dd) i(vshift_n_hv) i(vshift_n_dd) i(vdrive_p_hv) i(vdrive_n_hv) i(vbridge_p_hv) i(vbridge_n_hv)
let stop = tstart + 3*tper
tran 0.1n $&stop 0 0.5n

let vsup = v(vhv_bias)[0]
let vctl = v(vdd_bench)[0]
let half = 0.5*vsup
let phalf = 0.5*vctl

* edges of the second period
meas tran p_rise when v(phase_p)=$&phalf rise=2
meas tran p_fall when v(phase_p)=$&phalf fall=2
meas tran p_next when v(phase_p)=$&phalf rise=3
meas tran n_rise when v(phase_n)=$&phalf rise=2
meas tran n_fall when v(phase_n)=$&phalf fall=2
meas tran n_next when v(phase_n)=$&phalf rise=3

* phase at the core pin to gate at half swing
meas tran gp_on when v(xbridge_p.gp)=$&half fall=2
meas tran gp_off when v(xbridge_p.gp)=$&half rise=2
meas tran gn_on when v(xbridge_n.gn)=$&half rise=2
meas tran gn_off when v(xbridge_n.gn)=$&half fall=2
let delay_p_on_ns = 1e9*(gp_on - p_rise)
let delay_p_off_ns = 1e9*(gp_off - p_fall)
let delay_n_on_ns = 1e9*(gn_on - n_rise)
let delay_n_off_ns = 1e9*(gn_off - n_fall)

* driver energy of each edge, driver and final inverter, to the next edge
let idrive_p = -(i(vdrive_p_hv) + i(vbridge_p_hv))
let idrive_n = -(i(vdrive_n_hv) + i(vbridge_n_hv))
meas tran q_p_on integ idrive_p from=$&p_rise to=$&p_fall
meas tran q_p_off integ idrive_p from=$&p_fall to=$&p_next
meas tran q_n_on integ idrive_n from=$&n_rise to=$&n_fall
meas tran q_n_off integ idrive_n from=$&n_fall to=$&n_next
let gate_p_on_pj = 1e12*vsup*q_p_on
let gate_p_off_pj = 1e12*vsup*q_p_off
let gate_n_on_pj = 1e12*vsup*q_n_on
let gate_n_off_pj = 1e12*vsup*q_n_off

* reference, enable translator and both shifters, averaged over the period
let ibias = -(i(vbias_hv) + i(venable_hv))
let ishift_hv = -(i(vshift_p_hv) + i(vshift_n_hv))
let ishift_dd = -(i(vshift_p_dd) + i(vshift_n_dd))
meas tran bias_mean avg ibias from=$&p_rise to=$&p_next
meas tran shift_hv_mean avg ishift_hv from=$&p_rise to=$&p_next
meas tran shift_dd_mean avg ishift_dd from=$&p_rise to=$&p_next
let bias_ua = 1e6*bias_mean
let shift_hv_ua = 1e6*shift_hv_mean
let shift_vdd_ua = 1e6*shift_dd_mean

echo "delay_p_on_ns = $&delay_p_on_ns"
echo "delay_p_off_ns = $&delay_p_off_ns"
echo "delay_n_on_ns = $&delay_n_on_ns"
echo "delay_n_off_ns = $&delay_n_off_ns"
echo "gate_p_on_pj = $&gate_p_on_pj"
echo "gate_p_off_pj = $&gate_p_off_pj"
echo "gate_n_on_pj = $&gate_n_on_pj"
echo "gate_n_off_pj = $&gate_n_off_pj"
echo "bias_ua = $&bias_ua"
echo "shift_hv_ua = $&shift_hv_ua"
echo "shift_vdd_ua = $&shift_vdd_ua"
.endc
.end
