* Source buffers, trim pair, core and load: the power bench at a trim code
*
* The power bench's fixture with the on-time trim pair between the phase
* buffers and the core, for the trim bench's power runs and make
* load-power. The deck sets .param on_trim after including it.

* kit buffers give the trim pair's inputs a real source impedance and edge
xbuf_en bias_en en_src vdd_bench 0 sg13g2_buf_1
xbuf_p phase_p pp_src vdd_bench 0 sg13g2_buf_1
xbuf_n phase_n pn_src vdd_bench 0 sg13g2_buf_1

* on-time trim pair, then the core
xtrim phase_p phase_n on_trim0 on_trim1 on_trim2 trim_p trim_n vdd 0 dashu_trim_pair
xcore bias_en trim_p trim_n out vdd vhv 0 dashu_core

* load current meter, then the transducer
vload out load 0
xload load 0 dashu_transducer vcm={vcm} vc3={vc3} im={im} i3={i3}

.include trim_pins.spice
.include blocks.spice
