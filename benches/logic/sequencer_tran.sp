Dashu sequencer on the kit's cell transistors: phase order and idle current
*
* on_cycles 2 and off_cycles 1, en up at 1.05 us and down at 9 us. The idle
* current from vdd is the mean over whole clock periods, once before en and
* once after it has walked back to the park. Outside CI (make sequencer-tran).

.param tclk={1/3.928meg}
.param ten=1.05u
.param toff=9u

vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vhalf half 0 {vdd/2}

* sources through kit buffers on the bench supply
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vdd})
ven en_src 0 pwl(0 0 {ten} 0 {ten+0.5n} {vdd} {toff} {vdd} {toff+0.5n} 0)
xbuf_clk clk clk_src vdd_bench 0 sg13g2_buf_1
xbuf_rst rst_n rst_src vdd_bench 0 sg13g2_buf_1
xbuf_en en en_src vdd_bench 0 sg13g2_buf_1

* counts from kit buffers on the bench rails: on_cycles 2, off_cycles 1. The
* tie cells' diode-connected node stopped the transient (timestep too small).
xtie_hi hi vdd_bench vdd_bench 0 sg13g2_buf_1
xtie_lo lo 0 vdd_bench 0 sg13g2_buf_1

xseq clk rst_n en
+ lo hi lo lo lo lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo lo lo lo lo
+ phase_p phase_n vdd 0 dashu_sequencer

* next stages: a kit inverter on each output
xload_p load_p phase_p vdd_bench 0 sg13g2_inv_1
xload_n load_n phase_n vdd_bench 0 sg13g2_inv_1

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/sequencer/dashu_sequencer.spice

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(phase_p) v(phase_n) v(en) v(half) i(vsup)
tran 0.1n 13.1u 0 0.5n

* edges in order from en: wake dead, two burst cycles, N held into the park, the next P
meas tran en_up when v(en)=v(half) rise=1
meas tran n_fall_1 when v(phase_n)=v(half) fall=1
meas tran p_rise_1 when v(phase_p)=v(half) rise=1
meas tran p_fall_1 when v(phase_p)=v(half) fall=1
meas tran n_rise_1 when v(phase_n)=v(half) rise=1
meas tran n_fall_2 when v(phase_n)=v(half) fall=2
meas tran p_rise_2 when v(phase_p)=v(half) rise=2
meas tran p_fall_2 when v(phase_p)=v(half) fall=2
meas tran n_rise_2 when v(phase_n)=v(half) rise=2
meas tran n_fall_3 when v(phase_n)=v(half) fall=3
meas tran p_rise_3 when v(phase_p)=v(half) rise=3
let first_p_clocks = (p_rise_1 - en_up) * 3.928meg
let burst_end_n_clocks = (n_fall_3 - n_rise_2) * 3.928meg
let park_dead_clocks = (p_rise_3 - n_fall_3) * 3.928meg
let period_clocks = (p_rise_3 - p_rise_1) * 3.928meg
print first_p_clocks burst_end_n_clocks park_dead_clocks period_clocks

* both phases high
let both = (v(phase_p) gt v(half)) * (v(phase_n) gt v(half))
meas tran overlap integ both from=200n to=13.1u
let overlap_ns = overlap * 1e9
print overlap_ns

* idle current over whole clock periods, before en and after the walk back
meas tran ivdd_before avg i(vsup) from=200n to=963.75n
meas tran ivdd_after avg i(vsup) from=11u to=13.03666u
let idd_before_na = -ivdd_before * 1e9
let idd_after_na = -ivdd_after * 1e9
meas tran ivdd_burst avg i(vsup) from=$&p_rise_1 to=$&p_rise_3
let idd_burst_ua = -ivdd_burst * 1e6
print idd_before_na idd_after_na idd_burst_ua
.endc
.end
