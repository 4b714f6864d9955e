Dashu interlock bench: rst_n and a short low on en in a P quarter at the largest trim code
*
* Two copies of the macro's path wake up together behind one d_cosim
* instance, because d_cosim runs one Icarus a process and can't restart it.
* In the second P quarter of the first burst, xcase_enable sees en low for
* 10 ns at half the quarter and xcase_reset sees rst_n low for 50 ns at 0.8
* of it. scripts/interlock_post.tcl times both gates about each event.

.param ten=50n
.param tclk={1/3.928meg}

* P quarters start on the clock edges 6, 10, 14 ... after the one just
* before ten
.param tedge={ten - 1n}
.param clock_delay={tedge - tclk*floor(tedge/tclk)}
.param quarter_edge=10
.param low_at={tedge + (quarter_edge + 0.5)*tclk}
.param reset_at={tedge + (quarter_edge + 0.8)*tclk}
.param low_width=10n
.param reset_width=50n
.csparam stop={reset_at + 250n}

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* host's drivers
ven_reset en_src_reset 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd})
ven_enable en_src_enable 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd} {low_at} {vdd} {low_at + 0.5n} 0
+ {low_at + low_width} 0 {low_at + low_width + 0.5n} {vdd})
vrst_reset rst_src_reset 0 pwl(0 {vdd} {reset_at} {vdd} {reset_at + 0.5n} 0
+ {reset_at + reset_width} 0 {reset_at + reset_width + 0.5n} {vdd})
vrst_enable rst_src_enable 0 {vdd}
xbuf_en_reset en_reset en_src_reset vdd_bench 0 sg13g2_buf_1
xbuf_en_enable en_enable en_src_enable vdd_bench 0 sg13g2_buf_1
xbuf_rst_reset rst_reset rst_src_reset vdd_bench 0 sg13g2_buf_1
xbuf_rst_enable rst_enable rst_src_enable vdd_bench 0 sg13g2_buf_1

* host's clock, an edge 1 ns before the enable
vclk clk 0 pulse(0 {vdd} {clock_delay - 0.25n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})

* two sequencer copies behind one d_cosim instance
aread [clk rst_seq_reset en_reset rst_seq_enable en_enable]
+ [clk_d release_reset en_d_reset release_enable en_d_enable] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
asequencer [clk_d release_reset en_d_reset clk_d release_enable en_d_enable]
+ [pp_reset pn_reset pp_enable pn_enable] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_2.vvp"]
adrive [pp_reset pn_reset pp_enable pn_enable] [pp_src_reset pn_src_reset pp_src_enable pn_src_enable] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

* One copy: the sequencer's output cells on vdd_seq with the routed block's
* capacitance, the power switch, the trim pair, the core and the load at rest
.subckt interlock_case en rst_n pp_src pn_src rst_seq_n on_trim0 on_trim1 on_trim2 vhv vdd
xbuf_p phase_p_seq pp_src vdd_seq 0 sg13g2_buf_1
xbuf_n phase_n_seq pn_src vdd_seq 0 sg13g2_buf_1
xsequencer_supply vdd_seq 0 cparasitic c=1.8p
xswitch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd 0 dashu_power_switch
xtrim phase_p phase_n on_trim0 on_trim1 on_trim2 trim_p trim_n vdd 0 dashu_trim_pair
xcore bias_en trim_p trim_n out vdd vhv 0 dashu_core
vload out load 0
xload load 0 dashu_transducer vcm=0 vc3=0 im=0 i3=0
.ends

xcase_reset en_reset rst_reset pp_src_reset pn_src_reset rst_seq_reset on_trim0 on_trim1 on_trim2 vhv vdd interlock_case
xcase_enable en_enable rst_enable pp_src_enable pn_src_enable rst_seq_enable on_trim0 on_trim1 on_trim2 vhv vdd interlock_case

.include trim_pins.spice
.include blocks.spice

* largest code
.param on_trim=7

* Both latch nodes of both phase shifters start low, as after a long
* power-down. The trim outputs and the switch node also start at 0 V, the
* state with both phases low, because the operating point failed at ss_cold
* with either left free: the two trims hold each other through their
* break-before-make inputs, and the node has no DC path but leakage.
.ic v(xcase_reset.xcore.phase_p_hv)=0 v(xcase_reset.xcore.xshift_p.out_bar)=0 v(xcase_reset.xcore.phase_n_hv)=0 v(xcase_reset.xcore.xshift_n.out_bar)=0
.ic v(xcase_enable.xcore.phase_p_hv)=0 v(xcase_enable.xcore.xshift_p.out_bar)=0 v(xcase_enable.xcore.phase_n_hv)=0 v(xcase_enable.xcore.xshift_n.out_bar)=0
.ic v(xcase_reset.trim_p)=0 v(xcase_reset.trim_n)=0 v(xcase_reset.out)=0
.ic v(xcase_enable.trim_p)=0 v(xcase_enable.trim_n)=0 v(xcase_enable.out)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
set names = ( reset enable )
save vhv en_reset rst_reset xcase_reset.phase_p_seq xcase_reset.out xcase_reset.xcore.xbridge.gp xcase_reset.xcore.xbridge.gn
save en_enable rst_enable xcase_enable.phase_p_seq xcase_enable.out xcase_enable.xcore.xbridge.gp xcase_enable.xcore.xbridge.gn
tran 0.1n $&stop 0 0.5n
foreach index 1 2
  let en = v(en_$names[$index])
  let rst = v(rst_$names[$index])
  let phase = v(xcase_$names[$index].phase_p_seq)
  let out = v(xcase_$names[$index].out)
  let gp = v(xcase_$names[$index].xcore.xbridge.gp)
  let gn = v(xcase_$names[$index].xcore.xbridge.gn)
  let vhv = v(vhv)
  wrdata interlock_$names[$index].dat en rst phase out gp gn vhv
end
.endc
.end
