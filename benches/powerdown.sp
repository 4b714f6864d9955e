Dashu powerdown bench: idle current of the core and the sequencer from both supplies
*
* The sequencer runs as its synthesised netlist on the kit's transistor-level
* cells, from its own vdd source so that its share can be read. Each case
* wakes from reset into the 1 kHz train's first burst and then either drops
* the enable in a P or an N quarter with the clock running, drops it in a P
* quarter and stops the clock before the synchroniser sees it (the phases
* stay frozen in P), or lets vdd fall over 1 us in a P, dead or N quarter with
* vhv held. The last case has vhv with no vdd at all, as at power-up.
* scripts/powerdown_post.tcl takes the idle current over the last four clock
* periods of each case.

.param tclk={1/3.928meg}
.param ten_off=2.75u
.param tstop=1
.param vdd_fall=1
.param vdd_before=1
.param vdd_after=1
.param vcm=0
.param vc3=0
.param im=0
.param i3=0

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 pwl(0 {vdd*vdd_before} {vdd_fall} {vdd*vdd_before} {vdd_fall + 1u} {vdd*vdd_after})
vsup_seq vdd_seq 0 pwl(0 {vdd*vdd_before} {vdd_fall} {vdd*vdd_before} {vdd_fall + 1u} {vdd*vdd_after})
vsup_bench vdd_bench 0 pwl(0 {vdd*vdd_before} {vdd_fall} {vdd*vdd_before} {vdd_fall + 1u} {vdd*vdd_after})

* clock with real edges, rising at 50 ns plus whole periods, and stopped low
* at tstop by a kit gate; reset, then enable
vclk clk_free 0 pulse(0 {vdd} {50n - 0.25n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vrun clock_run 0 pwl(0 {vdd} {tstop} {vdd} {tstop + 0.5n} 0)
xclock clk clk_free clock_run vdd_bench 0 sg13g2_and2_1
vrst rst_src 0 pwl(0 0 20n 0 20.5n {vdd})
xbuf_rst rst_n rst_src vdd_bench 0 sg13g2_buf_1
ven en_in 0 pwl(0 0 100n 0 100.5n {vdd} {ten_off} {vdd} {ten_off + 0.5n} 0)
xbuf_seq_en en en_in vdd_bench 0 sg13g2_buf_1

* on 196 and off 786 carrier cycles, tied off
xtie_high one vdd_seq 0 sg13g2_tiehi
xtie_low zero vdd_seq 0 sg13g2_tielo
xsequencer clk rst_n en
+ zero zero one zero zero zero one one zero zero zero zero
+ zero one zero zero one zero zero zero one one zero zero
+ pp_src pn_src en_src vdd_seq 0 dashu_sequencer

.include fixture.spice
.include ../build/sequencer/dashu_sequencer.spice

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xcore.xbridge.gp xcore.xbridge.gn vhv i(vsup_hv) i(vsup_dd) i(vsup_seq)
set names = ( enable_p enable_n clock_stopped vdd_p vdd_dead vdd_n no_vdd )
set ten_off = ( 2.75u 3.259u 2.75u 1 1 1 1 )
set tstop = ( 1 1 2.78u 1 1 1 1 )
set vdd_fall = ( 1 1 1 2.75u 3.004u 3.259u 1 )
set vdd_before = ( 1 1 1 1 1 1 0 )
set vdd_after = ( 1 1 1 0 0 0 0 )
foreach index 1 2 3 4 5 6 7
  alterparam ten_off = $ten_off[$index]
  alterparam tstop = $tstop[$index]
  alterparam vdd_fall = $vdd_fall[$index]
  alterparam vdd_before = $vdd_before[$index]
  alterparam vdd_after = $vdd_after[$index]
  reset
  tran 0.1n 7.5u 0 0.5n
  let gp = v(xcore.xbridge.gp)
  let gn = v(xcore.xbridge.gn)
  let ihv = -i(vsup_hv)
  let ivdd = -i(vsup_dd)
  let iseq = -i(vsup_seq)
  wrdata powerdown_$names[$index].dat ihv ivdd iseq gp gn vhv
end
.endc
.end
