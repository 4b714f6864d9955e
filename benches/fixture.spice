* Source buffers, core and load of the power bench
*
* The deck supplies vhv, vdd (the core's control supply), vdd_bench (the
* buffers' own supply, kept apart so that its current is not counted) and
* the sources en_src, pp_src and pn_src. The power bench holds en high, where
* the power switch only passes the phases, so it leaves the switch out: it
* would add a transmission gate's delay common to both phases, which the
* bench's pre-run takes out, and a few nA, while adding about half again to
* the cost of the bench that runs most. The benches in which the switch acts
* include macro.spice.

* kit buffers give the core's inputs a real source impedance and edge
xbuf_en bias_en en_src vdd_bench 0 sg13g2_buf_1
xbuf_p phase_p pp_src vdd_bench 0 sg13g2_buf_1
xbuf_n phase_n pn_src vdd_bench 0 sg13g2_buf_1

xcore bias_en phase_p phase_n on_trim0 on_trim1 on_trim2 out vdd vhv 0 dashu_core

* load current meter, then the transducer
vload out load 0
xload load 0 dashu_transducer vcm={vcm} vc3={vc3} im={im} i3={i3}

.include trim_pins.spice
.include blocks.spice
