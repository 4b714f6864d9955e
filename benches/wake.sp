Dashu wake bench: enable to reference settling and first switch-node edge
*
* Four cases in one run: the switch node held at vhv (its idle state where the
* wider PMOS leaks more) or at 0 V for the first nanosecond, each with the
* enable 1 ns after and 1 ns before a clock edge. d_cosim runs one Icarus a
* process and can't restart it after a reset, so the four cases are four
* copies of the circuit, each with its own supply and sequencer copy. Both
* latch nodes of both phase shifters start at 0 V, the state a long power-down
* leaves, so a shifter that read such a node as a phase would show here as
* overlap and vhv current. scripts/wake_post.tcl takes the worst case.

.param ten=0.51u
.param tclk={1/3.928meg}
.param edge_after={ten - 1n - tclk*floor((ten - 1n)/tclk)}
.param edge_before={ten + 1n - tclk*floor((ten + 1n)/tclk)}

vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* clocks with real edges, one with an edge 1 ns before the enable and one 1 ns after
vclk_after clk_after 0 pulse(0 {vdd} {edge_after - 0.25n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vclk_before clk_before 0 pulse(0 {vdd} {edge_before - 0.25n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
ven en 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd})
vrst rst_n 0 pwl(0 0 20n 0 20.5n {vdd})

* four sequencer copies behind one d_cosim instance
aread [clk_after clk_before rst_n en] [clk_after_d clk_before_d rst_n_d en_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
asequencer [clk_after_d rst_n_d en_d clk_before_d rst_n_d en_d clk_after_d rst_n_d en_d clk_before_d rst_n_d en_d]
+ [pp1 pn1 pp2 pn2 pp3 pn3 pp4 pn4] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_4.vvp"]
adrive [pp1 pn1 pp2 pn2 pp3 pn3 pp4 pn4]
+ [pp_src1 pn_src1 pp_src2 pn_src2 pp_src3 pn_src3 pp_src4 pn_src4] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

* one case: kit buffers, core, load at rest, and the switch node held for the
* first nanosecond at 0 V when outlow = 1 and at vhv otherwise. Left free, it
* has no DC path but leakage with both switches off, and the operating point
* failed at fs and 0 C.
.subckt wake_case en_src pp_src pn_src vhv vdd vdd_bench outlow=0
xbuf_en bias_en en_src vdd_bench 0 sg13g2_buf_1
xbuf_p phase_p pp_src vdd_bench 0 sg13g2_buf_1
xbuf_n phase_n pn_src vdd_bench 0 sg13g2_buf_1
xcore bias_en phase_p phase_n out vdd vhv 0 dashu_core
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
xhigh_after en pp_src1 pn_src1 vhv1 vdd vdd_bench wake_case outlow=0
xhigh_before en pp_src2 pn_src2 vhv2 vdd vdd_bench wake_case outlow=0
xlow_after en pp_src3 pn_src3 vhv3 vdd vdd_bench wake_case outlow=1
xlow_before en pp_src4 pn_src4 vhv4 vdd vdd_bench wake_case outlow=1

.include blocks.spice

* both latch nodes of both phase shifters low at the start
.ic v(xhigh_after.xcore.phase_p_hv)=0 v(xhigh_after.xcore.xshift_p.out_bar)=0 v(xhigh_after.xcore.phase_n_hv)=0 v(xhigh_after.xcore.xshift_n.out_bar)=0
.ic v(xhigh_before.xcore.phase_p_hv)=0 v(xhigh_before.xcore.xshift_p.out_bar)=0 v(xhigh_before.xcore.phase_n_hv)=0 v(xhigh_before.xcore.xshift_n.out_bar)=0
.ic v(xlow_after.xcore.phase_p_hv)=0 v(xlow_after.xcore.xshift_p.out_bar)=0 v(xlow_after.xcore.phase_n_hv)=0 v(xlow_after.xcore.xshift_n.out_bar)=0
.ic v(xlow_before.xcore.phase_p_hv)=0 v(xlow_before.xcore.xshift_p.out_bar)=0 v(xlow_before.xcore.phase_n_hv)=0 v(xlow_before.xcore.xshift_n.out_bar)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
set names = ( high_after high_before low_after low_before )
set supplies = ( vsup_hv1 vsup_hv2 vsup_hv3 vsup_hv4 )
save xhigh_after.bias_en xhigh_after.phase_p xhigh_after.out xhigh_after.xcore.xbridge.gp xhigh_after.xcore.xbridge.gn vhv1 i(vsup_hv1) i(b.xhigh_after.bdrain)
save xhigh_before.bias_en xhigh_before.phase_p xhigh_before.out xhigh_before.xcore.xbridge.gp xhigh_before.xcore.xbridge.gn vhv2 i(vsup_hv2) i(b.xhigh_before.bdrain)
save xlow_after.bias_en xlow_after.phase_p xlow_after.out xlow_after.xcore.xbridge.gp xlow_after.xcore.xbridge.gn vhv3 i(vsup_hv3) i(b.xlow_after.bdrain)
save xlow_before.bias_en xlow_before.phase_p xlow_before.out xlow_before.xcore.xbridge.gp xlow_before.xcore.xbridge.gn vhv4 i(vsup_hv4) i(b.xlow_before.bdrain)
tran 0.1n 3u 0 0.5n
foreach index 1 2 3 4
  let en = v(x$names[$index].bias_en)
  let phase_p = v(x$names[$index].phase_p)
  let out = v(x$names[$index].out)
  let gp = v(x$names[$index].xcore.xbridge.gp)
  let gn = v(x$names[$index].xcore.xbridge.gn)
  let vhv = v(vhv$index)
  let iref = i(b.x$names[$index].bdrain)
  let ihv = -i($supplies[$index])
  wrdata wake_$names[$index].dat en phase_p out iref gp gn vhv ihv
end
.endc
.end
