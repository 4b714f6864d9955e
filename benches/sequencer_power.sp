Dashu sequencer power in a burst, outside CI
*
* The routed netlist on the kit's transistor-level cells, reset, woken
* and bursting continuously at 3.928 MHz, its outputs loaded by kit buffers
* as the core's inputs are. The mean vdd power over the last four carrier
* periods is what the power bench leaves out of its total.

.param tclk={1/3.928meg}

vsup_seq vdd_seq 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

vclk clk 0 pulse(0 {vdd} 50n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vrst rst_src 0 pwl(0 0 20n 0 20.5n {vdd})
xbuf_rst rst_n rst_src vdd_bench 0 sg13g2_buf_1
ven en_src 0 pwl(0 0 100n 0 100.5n {vdd})
xbuf_en en en_src vdd_bench 0 sg13g2_buf_1

* continuous wave: on 196 carrier cycles, off 0
xtie_high one vdd_seq 0 sg13g2_tiehi
xtie_low zero vdd_seq 0 sg13g2_tielo
xsequencer clk rst_n en
+ zero zero one zero zero zero one one zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ phase_p phase_n vdd_seq 0 dashu_sequencer
xload_p load_p phase_p vdd_bench 0 sg13g2_buf_1
xload_n load_n phase_n vdd_bench 0 sg13g2_buf_1

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/sequencer/dashu_sequencer.spice

.options method=gear reltol=1e-4
.control
set num_threads=1
save phase_p phase_n vdd_seq i(vsup_seq)
tran 0.1n 3.2u 0 0.5n
meas tran first_p when v(phase_p)=0.5*v(vdd_seq) rise=1
meas tran iseq avg i(vsup_seq) from=1.093u to=3.130u
let sequencer_uw = -iseq*v(vdd_seq)[0]*1e6
let first_p_us = first_p*1e6
print first_p_us
print sequencer_uw
.endc
.end
