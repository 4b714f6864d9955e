Dashu powerdown bench, sequencer part: its idle share with the clock running and stopped
*
* The sequencer runs as its routed netlist on the kit's transistor-level
* cells, from its own vdd source, and drives the core through the fixture's
* buffers. It is reset with the enable low, so it holds the park request, and
* the clock then either runs at 3.928 MHz or stays low.

.param tclk={1/3.928meg}
.param clock_on=1
.param vcm=0
.param vc3=0
.param im=0
.param i3=0

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 {vdd}
vsup_seq vdd_seq 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* clock with real edges, reset, enable held low
vclk clk 0 pulse(0 {vdd*clock_on} 50n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vrst rst_src 0 pwl(0 0 20n 0 20.5n {vdd})
xbuf_rst rst_n rst_src vdd_bench 0 sg13g2_buf_1
ven en_src 0 0

* on 196 and off 786 carrier cycles, tied off
xtie_high one vdd_seq 0 sg13g2_tiehi
xtie_low zero vdd_seq 0 sg13g2_tielo
xsequencer clk rst_n en_src
+ zero zero one zero zero zero one one zero zero zero zero
+ zero one zero zero one zero zero zero one one zero zero
+ pp_src pn_src vdd_seq 0 dashu_sequencer

.include fixture.spice
.include ../build/sequencer/dashu_sequencer.spice

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xcore.xbridge.gp xcore.xbridge.gn vhv i(vsup_hv) i(vsup_dd) i(vsup_seq)
set names = ( running stopped )
set clock_on = ( 1 0 )
foreach index 1 2
  alterparam clock_on = $clock_on[$index]
  reset
  tran 0.1n 1.32u 0 0.5n
  let gp = v(xcore.xbridge.gp)
  let gn = v(xcore.xbridge.gn)
  let ihv = -i(vsup_hv)
  let ivdd = -i(vsup_dd)
  let iseq = -i(vsup_seq)
  wrdata sequencer_$names[$index].dat ihv ivdd iseq gp gn vhv
end
.endc
.end
