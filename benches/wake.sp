Dashu wake bench: enable to release, reference settling and first switch-node edge, through the package
*
* One case a run. The switch node is held at vhv (its idle state, where the
* wider PMOS leaks more) or at 0 V for the first nanosecond, and the clock
* has an edge 1 ns after or 1 ns before the sequencer's release (rst_seq_n
* rising). As written the deck is the case high_after; scripts/wake_bench.tcl
* runs all four, one ngspice process each, and scripts/wake_post.tcl takes
* the worst. Both latch nodes of both phase shifters start at 0 V, the state
* a long power-down leaves, so a shifter that read such a node as a phase
* would show here as overlap and vhv current.
*
* The park and the first cycles are hard-switched, so the macro takes its
* supplies through the stated package (benches/package.spice). The board's
* sources are ideal, the macro's vhv, vdd and vss are the far ends of the
* pads, and the transducer and the host's drivers stay on the board's
* ground. The HV waveforms are written against vss inside the macro, the
* devices' own view, with vss inside against the board's ground and both
* board supplies beside them.

.param ten=0.51u
.param tclk={1/3.928meg}
.param outlow=0

vsup_dd board_vdd 0 {vdd}
vsup_hv board_vhv 0 {vhv}
vsup_bench vdd_bench 0 {vdd}

* host's drivers
ven en_src 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd})
xbuf_en en en_src vdd_bench 0 sg13g2_buf_1
vrst rst_src 0 {vdd}
xbuf_rst rst_n rst_src vdd_bench 0 sg13g2_buf_1

* Clock placed about the release. The host's clock runs freely, but its
* edges do nothing while the reset holds the flops, so a clock whose first
* edge comes 1 ns after the release (ring_after), or a period less 1 ns after
* it (ring_before), is the free clock with an edge 1 ns after or 1 ns before
* the release. It is a nand gate fed back on itself, started by the release.
aread [en rst_seq_n] [en_d release_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
aring [release_d ring] ring ring_after
.model ring_after d_nand(rise_delay={tclk - 1n} fall_delay=1n)
.model ring_before d_nand(rise_delay=1n fall_delay={tclk - 1n})
aclock ring clk clock_out
.model clock_out d_inverter(rise_delay=1p fall_delay=1p)

* sequencer, standing on vss inside as its cells do
asequencer [clk release_d en_d] [pp pn] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_1.vvp"]
adrive [pp pn] [pp_src pn_src] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
epp pp_in vss pp_src 0 1
epn pn_in vss pn_src 0 1

* The macro: the sequencer's output cells on vdd_seq with the routed
* block's capacitance (the largest that the powerdown bench's header deck
* gives from its charge as it wakes, 1.58 to 1.80 pF over the four
* corners), the power switch, the trim pair, the core and the decoupling.
xpackage board_vhv board_vdd 0 vhv vdd vss dashu_package
xbuf_p phase_p_seq pp_in vdd_seq vss sg13g2_buf_1
xbuf_n phase_n_seq pn_in vdd_seq vss sg13g2_buf_1
xsequencer_supply vdd_seq vss cparasitic c=1.8p
xswitch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd vss dashu_power_switch
xtrim phase_p phase_n on_trim0 on_trim1 on_trim2 trim_p trim_n vdd vss dashu_trim_pair
xcore bias_en trim_p trim_n out vdd vhv vss dashu_core
xdecap vdd vss dashu_decap

* The load at rest, on the board's ground, and the switch node held for the
* first nanosecond at 0 V when outlow = 1 and at vhv otherwise. Left free,
* it has no DC path but leakage with both switches off, and the operating
* point failed at fs and 0 C.
vload out load 0
xload load 0 dashu_transducer vcm=0 vc3=0 im=0 i3=0
vhold hold 0 pwl(0 {outlow} 1n {outlow} 2n 0)
shold out 0 hold 0 hold_switch
vhold_high hold_high 0 pwl(0 {1 - outlow} 1n {1 - outlow} 2n 0)
shold_high out vhv hold_high 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* reference current read by a replica of the bias's diode device, its gate
* and drain copied from vbp so the real node carries no bench load
bgate vbp_copy 0 v=v(xcore.vbp)
xreplica replica vbp_copy vhv vhv sg13_hv_pmos w=2u l=2u ng=1
bdrain replica 0 v=v(xcore.vbp)

.include trim_pins.spice
.include package.spice
.include blocks.spice

* Both latch nodes of both phase shifters and both trim outputs start low,
* the power-down state. With the trim outputs left free the operating point
* failed at ss_cold, because the two copies hold each other through their
* break-before-make inputs.
.ic v(xcore.phase_p_hv)=0 v(xcore.xshift_p.out_bar)=0 v(xcore.phase_n_hv)=0 v(xcore.xshift_n.out_bar)=0
.ic v(trim_p)=0 v(trim_n)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save en rst_seq_n vdd_seq phase_p out xcore.xbridge.gp xcore.xbridge.gn vhv vdd vss board_vdd board_vhv
save i(vsup_hv) i(bdrain)
tran 0.1n 3u 0 1n

let en = v(en)
let vss_in = v(vss)
let release = v(rst_seq_n) - vss_in
let vdd_seq = v(vdd_seq) - vss_in
let supply = v(vdd) - vss_in
let vdd_board = v(board_vdd)
let phase_p = v(phase_p) - vss_in
let out = v(out) - vss_in
let gp = v(xcore.xbridge.gp) - vss_in
let gn = v(xcore.xbridge.gn) - vss_in
let vhv = v(vhv) - vss_in
let vhv_board = v(board_vhv)
let iref = i(bdrain)
let ihv = -i(vsup_hv)
wrdata wake_high_after.dat en phase_p out iref gp gn vhv ihv release vdd_seq supply vss_in vdd_board vhv_board
.endc
.end
