* Source buffers, core and load of the power bench
*
* The deck supplies vhv, vdd (the core's control supply), vdd_bench (the
* buffers' own supply, kept apart so that its current is not counted) and
* the sources en_src, pp_src and pn_src. The power bench holds en high, where
* the power switch only passes the phases, so it leaves the switch out: it
* would add a transmission gate's delay common to both phases, which the
* bench's pre-run takes out, and a few nA, while adding about half again to
* the cost of the bench that runs most. It leaves the trim pair out too, for
* the same reason: at code 0 the pair passes both edges within a nanosecond
* and draws under a microampere, while it made each run about 1.8 times as
* long (95.51% against 95.50% and a turn-on voltage of 3.19% against 3.23%
* at tt, runs profile-trim and profile-link in the README). The benches in
* which the switch or the trim acts include macro.spice, and the trim
* bench's power runs take fixture_trim.spice.

* kit buffers give the core's inputs a real source impedance and edge
xbuf_en bias_en en_src vdd_bench 0 sg13g2_buf_1
xbuf_p phase_p pp_src vdd_bench 0 sg13g2_buf_1
xbuf_n phase_n pn_src vdd_bench 0 sg13g2_buf_1

xcore bias_en phase_p phase_n out vdd vhv 0 dashu_core

* load current meter, then the transducer
vload out load 0
xload load 0 dashu_transducer vcm={vcm} vc3={vc3} im={im} i3={i3}

.include blocks.spice
