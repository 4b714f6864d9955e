Dashu powerdown bench, header part: the sequencer's supply through the header from wake to a burst start
*
* The routed sequencer on the kit's transistor-level cells behind the power
* switch, woken by the enable at 20 ns with the clock stopped, so that the
* charge into its supply pin gives its capacitance. The clock starts at
* 100 ns, and the run ends just after the first P quarter starts, five clocks
* later.
* scripts/powerdown_post.tcl takes the header's largest drop from the first
* clock edge on.

.param tclk={1/3.928meg}

vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* host: clock with real edges, enable, reset high, on 196 and off 786
* carrier cycles
vclk clk 0 pulse(0 {vdd} 100n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd})
xbuf_en en en_src vdd_bench 0 sg13g2_buf_1
xbuf_rst rst_n vdd_bench vdd_bench 0 sg13g2_buf_1
vcount one 0 {vdd}

xsequencer clk rst_seq_n en
+ 0 0 one 0 0 0 one one 0 0 0 0
+ 0 one 0 0 one 0 0 0 one one 0 0
+ phase_p_seq phase_n_seq vdd_block 0 dashu_sequencer
vblock vdd_seq vdd_block 0

* power switch; its phase outputs drive the inputs of the core's shifters
xswitch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd 0 dashu_power_switch
xinput_p_p input_p phase_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinput_p_n input_p phase_p 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xinput_n_p input_n phase_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinput_n_n input_n phase_n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwire_p phase_p 0 cparasitic c=10f
xwire_n phase_n 0 cparasitic c=10f
xenable bias_en 0 cparasitic c=10f

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/dashu_power_switch.spice
.include ../build/sequencer/dashu_sequencer.spice

* The unpowered sequencer's nodes have no DC path but leakage, and without
* a shunt on every node the operating point failed at ss_cold. At 1 Tohm
* each adds about a picoampere.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save en clk rst_seq_n phase_p vdd vdd_seq i(vblock)
tran 0.1n 1.4u 0 0.5n
let release = v(rst_seq_n)
let phase = v(phase_p)
let supply = v(vdd)
let iblock = i(vblock)
wrdata header.dat en clk release phase supply vdd_seq iblock
.endc
.end
