* Host drivers, sequencer output cells, power switch, trim pair, core and load: the macro's own path
*
* The deck supplies vhv, vdd (the macro's always-on control supply),
* vdd_bench (the host's supply, kept apart so that its current is not
* counted) and the sources en_src, pp_src and pn_src. The phases enter
* through kit buffers on vdd_seq, as the sequencer's output cells, and reach
* the core through the power switch and the trim pair.

* host's drivers
xbuf_en en en_src vdd_bench 0 sg13g2_buf_1
xbuf_rst rst_n rst_src vdd_bench 0 sg13g2_buf_1

* rst_n stays high unless the deck pulses it low for reset_width from
* reset_at. ngspice keeps the last definition of a parameter, so such a
* deck sets both after including this file.
.param reset_at=1
.param reset_width=50n
vrst rst_src 0 pwl(0 {vdd} {reset_at} {vdd} {reset_at + 0.5n} 0 {reset_at + reset_width} 0 {reset_at + reset_width + 0.5n} {vdd})

* sequencer's output cells
xbuf_p phase_p_seq pp_src vdd_seq 0 sg13g2_buf_1
xbuf_n phase_n_seq pn_src vdd_seq 0 sg13g2_buf_1

* power switch behind a current meter
vswitch vdd vdd_switch 0
xswitch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd_switch 0 dashu_power_switch

* on-time trim pair, then the core
xtrim phase_p phase_n on_trim0 on_trim1 on_trim2 trim_p trim_n vdd 0 dashu_trim_pair
xcore bias_en trim_p trim_n out vdd vhv 0 dashu_core

* damped decoupling of the control rails
xdecap vdd 0 dashu_decap

* load current meter, then the transducer
vload out load 0
xload load 0 dashu_transducer vcm={vcm} vc3={vc3} im={im} i3={i3}

.include trim_pins.spice
.include blocks.spice
