Dashu wake bench: enable to release, reference settling and first switch-node edge
*
* Four cases in one run: the switch node held at vhv (its idle state where the
* wider PMOS leaks more) or at 0 V for the first nanosecond, each with a
* clock edge 1 ns after and 1 ns before the sequencer's release (rst_seq_n
* rising). d_cosim runs one Icarus a process and can't restart it after a
* reset, so the four cases are four copies of the circuit, each with its own
* power switch, vdd_seq, vhv supply and sequencer copy. Both latch nodes of
* both phase shifters start at 0 V, the state a long power-down leaves, so a
* shifter that read such a node as a phase would show here as overlap and vhv
* current. scripts/wake_post.tcl takes the worst case.

.param ten=0.51u
.param tclk={1/3.928meg}

vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* host's drivers
ven en_src 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd})
xbuf_en en en_src vdd_bench 0 sg13g2_buf_1
vrst rst_src 0 {vdd}
xbuf_rst rst_n rst_src vdd_bench 0 sg13g2_buf_1

* Clocks placed about each case's release. The host's clock runs freely, but
* its edges do nothing while the reset holds the flops, so a clock whose
* first edge comes 1 ns after the release, or a period less 1 ns after it,
* is the free clock with an edge 1 ns after or 1 ns before the release. Each
* is a nand gate fed back on itself, started by the release.
aread [en rst_seq_n1 rst_seq_n2 rst_seq_n3 rst_seq_n4] [en_d release1 release2 release3 release4] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
aring1 [release1 ring1] ring1 ring_after
aring2 [release2 ring2] ring2 ring_before
aring3 [release3 ring3] ring3 ring_after
aring4 [release4 ring4] ring4 ring_before
.model ring_after d_nand(rise_delay={tclk - 1n} fall_delay=1n)
.model ring_before d_nand(rise_delay=1n fall_delay={tclk - 1n})
aclock1 ring1 clk1 clock_out
aclock2 ring2 clk2 clock_out
aclock3 ring3 clk3 clock_out
aclock4 ring4 clk4 clock_out
.model clock_out d_inverter(rise_delay=1p fall_delay=1p)

* four sequencer copies behind one d_cosim instance
asequencer [clk1 release1 en_d clk2 release2 en_d clk3 release3 en_d clk4 release4 en_d]
+ [pp1 pn1 pp2 pn2 pp3 pn3 pp4 pn4] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_4.vvp"]
adrive [pp1 pn1 pp2 pn2 pp3 pn3 pp4 pn4]
+ [pp_src1 pn_src1 pp_src2 pn_src2 pp_src3 pn_src3 pp_src4 pn_src4] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

* One case: the sequencer's output cells on vdd_seq with the routed block's
* capacitance (the largest that the powerdown bench's header deck gives from
* its charge as it wakes, 1.58 to 1.80 pF over the four corners), the power
* switch, the trim pair, the core, the load at rest, and the switch node
* held for the first nanosecond at 0 V when outlow = 1 and at vhv otherwise.
* Left free, it has no DC path but leakage with both switches off, and the
* operating point failed at fs and 0 C.
.subckt wake_case en rst_n pp_src pn_src rst_seq_n on_trim0 on_trim1 on_trim2 vhv vdd outlow=0
xbuf_p phase_p_seq pp_src vdd_seq 0 sg13g2_buf_1
xbuf_n phase_n_seq pn_src vdd_seq 0 sg13g2_buf_1
xsequencer_supply vdd_seq 0 cparasitic c=1.8p
xswitch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd 0 dashu_power_switch
xtrim phase_p phase_n on_trim0 on_trim1 on_trim2 trim_p trim_n vdd 0 dashu_trim_pair
xcore bias_en trim_p trim_n out vdd vhv 0 dashu_core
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
.ends

vsup_hv1 vhv1 0 {vhv}
vsup_hv2 vhv2 0 {vhv}
vsup_hv3 vhv3 0 {vhv}
vsup_hv4 vhv4 0 {vhv}
xhigh_after en rst_n pp_src1 pn_src1 rst_seq_n1 on_trim0 on_trim1 on_trim2 vhv1 vdd wake_case outlow=0
xhigh_before en rst_n pp_src2 pn_src2 rst_seq_n2 on_trim0 on_trim1 on_trim2 vhv2 vdd wake_case outlow=0
xlow_after en rst_n pp_src3 pn_src3 rst_seq_n3 on_trim0 on_trim1 on_trim2 vhv3 vdd wake_case outlow=1
xlow_before en rst_n pp_src4 pn_src4 rst_seq_n4 on_trim0 on_trim1 on_trim2 vhv4 vdd wake_case outlow=1

.include trim_pins.spice
.include blocks.spice

* Both latch nodes of both phase shifters and both trim outputs start low,
* the power-down state. With the trim outputs left free the operating point
* failed at ss_cold, because the two copies hold each other through their
* break-before-make inputs.
.ic v(xhigh_after.xcore.phase_p_hv)=0 v(xhigh_after.xcore.xshift_p.out_bar)=0 v(xhigh_after.xcore.phase_n_hv)=0 v(xhigh_after.xcore.xshift_n.out_bar)=0
.ic v(xhigh_after.trim_p)=0 v(xhigh_after.trim_n)=0
.ic v(xhigh_before.xcore.phase_p_hv)=0 v(xhigh_before.xcore.xshift_p.out_bar)=0 v(xhigh_before.xcore.phase_n_hv)=0 v(xhigh_before.xcore.xshift_n.out_bar)=0
.ic v(xhigh_before.trim_p)=0 v(xhigh_before.trim_n)=0
.ic v(xlow_after.xcore.phase_p_hv)=0 v(xlow_after.xcore.xshift_p.out_bar)=0 v(xlow_after.xcore.phase_n_hv)=0 v(xlow_after.xcore.xshift_n.out_bar)=0
.ic v(xlow_after.trim_p)=0 v(xlow_after.trim_n)=0
.ic v(xlow_before.xcore.phase_p_hv)=0 v(xlow_before.xcore.xshift_p.out_bar)=0 v(xlow_before.xcore.phase_n_hv)=0 v(xlow_before.xcore.xshift_n.out_bar)=0
.ic v(xlow_before.trim_p)=0 v(xlow_before.trim_n)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
set names = ( high_after high_before low_after low_before )
set supplies = ( vsup_hv1 vsup_hv2 vsup_hv3 vsup_hv4 )
save en vdd rst_seq_n1 rst_seq_n2 rst_seq_n3 rst_seq_n4
save xhigh_after.vdd_seq xhigh_after.phase_p xhigh_after.out xhigh_after.xcore.xbridge.gp xhigh_after.xcore.xbridge.gn vhv1 i(vsup_hv1) i(b.xhigh_after.bdrain)
save xhigh_before.vdd_seq xhigh_before.phase_p xhigh_before.out xhigh_before.xcore.xbridge.gp xhigh_before.xcore.xbridge.gn vhv2 i(vsup_hv2) i(b.xhigh_before.bdrain)
save xlow_after.vdd_seq xlow_after.phase_p xlow_after.out xlow_after.xcore.xbridge.gp xlow_after.xcore.xbridge.gn vhv3 i(vsup_hv3) i(b.xlow_after.bdrain)
save xlow_before.vdd_seq xlow_before.phase_p xlow_before.out xlow_before.xcore.xbridge.gp xlow_before.xcore.xbridge.gn vhv4 i(vsup_hv4) i(b.xlow_before.bdrain)
tran 0.1n 3u 0 0.5n
foreach index 1 2 3 4
  let en = v(en)
  let release = v(rst_seq_n$index)
  let vdd_seq = v(x$names[$index].vdd_seq)
  let supply = v(vdd)
  let phase_p = v(x$names[$index].phase_p)
  let out = v(x$names[$index].out)
  let gp = v(x$names[$index].xcore.xbridge.gp)
  let gn = v(x$names[$index].xcore.xbridge.gn)
  let vhv = v(vhv$index)
  let iref = i(b.x$names[$index].bdrain)
  let ihv = -i($supplies[$index])
  wrdata wake_$names[$index].dat en phase_p out iref gp gn vhv ihv release vdd_seq supply
end
.endc
.end
