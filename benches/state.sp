Dashu state bench: the routed sequencer and the power switch on the recorded internal supply, against clean rails
*
* The sequencer's transistor-level cells and the power switch sit on vdd and
* vss inside the macro, which follow the wake bench's record of its worst
* case (tests/cases/internal_supply.txt, made by scripts/supply_record.tcl).
* The host's clock, enable, reset and counts come from kit buffers on the
* board's rails. The same transient then runs with clean inside rails, and
* scripts/state_post.tcl compares every flop's and the supply-good latch's
* state between the two.
*
* Bench time 0 is record_start in the record, 10 ns before the enable, so
* the run skips the record's quiet start. It ends half a period into the
* first P quarter. scripts/state_bench.tcl sets clock_edge (the first
* rising clock edge of the recorded case, in record time) and the record's
* path from the record itself. The value here is that of the record in
* tests/cases.

.param tclk={1/3.928meg}
.param ten=0.51u
.param record_start=0.50u
.param clock_edge=5.337089e-07
.param tstop={clock_edge + 5.5*tclk - record_start}
.param recorded=1
.csparam tstop={tstop}

* board
vsup_bench vdd_bench 0 {vdd}
vstop stop 0 {tstop}

* Inside rails. filesource interpolates the record between its points but
* sets no breakpoints there, and a step of 0.5 ns would cut the peaks of
* the 1.5 ns ringing after each hard-switched edge. So scripts/state_bench.tcl
* adds a source whose only use is a breakpoint at every point of the record.
arecord [record_vdd record_vss] supply_record
.model supply_record filesource(file="../tests/cases/internal_supply.txt" timeoffset={-record_start}
+ amploffset=[0 0] amplscale=[1 1])
bvdd_in vdd_in 0 v = recorded * v(record_vdd) + (1 - recorded) * vdd
bvss_in vss_in 0 v = recorded * v(record_vss)

* host: clock with real edges, its first rising edge at the recorded one,
* enable at the wake bench's time, reset high, on 196 and off 786 carrier
* cycles
vclk clk_src 0 pulse(0 {vdd} {clock_edge - record_start - 0.25n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
ven en_src 0 pwl(0 0 {ten - record_start} 0 {ten - record_start + 0.5n} {vdd})
xbuf_clk clk clk_src vdd_bench 0 sg13g2_buf_1
xbuf_en en en_src vdd_bench 0 sg13g2_buf_1
xbuf_rst rst_n vdd_bench vdd_bench 0 sg13g2_buf_1
xtie_hi hi vdd_bench vdd_bench 0 sg13g2_buf_1
xtie_lo lo 0 vdd_bench 0 sg13g2_buf_1

xsequencer clk rst_seq_n en
+ lo lo hi lo lo lo hi hi lo lo lo lo
+ lo hi lo lo hi lo lo lo hi hi lo lo
+ phase_p_cell phase_n_cell vdd_seq vss_in dashu_sequencer

* output cells, power switch and the next stages
xbuf_p phase_p_seq phase_p_cell vdd_seq vss_in sg13g2_buf_1
xbuf_n phase_n_seq phase_n_cell vdd_seq vss_in sg13g2_buf_1
xswitch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd_in vss_in dashu_power_switch
xnext_p next_p phase_p vdd_in vss_in sg13g2_inv_1
xnext_n next_n phase_n vdd_in vss_in sg13g2_inv_1
xwire_p phase_p vss_in cparasitic c=10f
xwire_n phase_n vss_in cparasitic c=10f
xenable bias_en vss_in cparasitic c=10f

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/dashu_power_switch.spice
.include ../build/sequencer/dashu_sequencer.spice

* The unpowered sequencer's nodes have no DC path but leakage, as in the
* powerdown bench's decks.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* An XSPICE device cuts trtol to 1 for the whole circuit, which made the run
* several times as long. The record is followed by the breakpoints
* instead, so the step control stays as in the powerdown bench's decks.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=9
set runs = ( recorded clean )
set recorded = ( 1 0 )
foreach index 1 2
  alterparam recorded = $recorded[$index]
  reset
  tran 0.1n $&tstop 0 0.5n
  let vss = v(vss_in)
  let clock = v(clk)
  let release = v(rst_seq_n) - vss
  let supply = v(vdd_in) - vss
  let sequencer = v(vdd_seq) - vss
  let good = v(xswitch.good) - vss
  let burst = v(xsequencer.burst) - vss
  let count_0 = v(xsequencer.count_0) - vss
  let count_1 = v(xsequencer.count_1) - vss
  let count_2 = v(xsequencer.count_2) - vss
  let count_3 = v(xsequencer.count_3) - vss
  let count_4 = v(xsequencer.count_4) - vss
  let count_5 = v(xsequencer.count_5) - vss
  let count_6 = v(xsequencer.count_6) - vss
  let count_7 = v(xsequencer.count_7) - vss
  let count_8 = v(xsequencer.count_8) - vss
  let count_9 = v(xsequencer.count_9) - vss
  let count_10 = v(xsequencer.count_10) - vss
  let count_11 = v(xsequencer.count_11) - vss
  let en_meta = v(xsequencer.en_meta) - vss
  let en_sync = v(xsequencer.en_sync) - vss
  let phase_n = v(xsequencer._000_) - vss
  let phase_p = v(xsequencer.net28) - vss
  let quarter_0 = v(xsequencer.quarter_0) - vss
  let quarter_1 = v(xsequencer.quarter_1) - vss
  let stop = v(stop)
  wrdata state_$runs[$index].dat clock release supply sequencer stop good burst
  + count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11
  + en_meta en_sync phase_n phase_p quarter_0 quarter_1
end
.endc
.end
