* on_trim pins, static, from the host's drivers on vdd_bench
*
* A deck that includes this file sets .param on_trim (0 to 7) after it,
* because ngspice keeps the last definition of a parameter.
.param on_trim=0
vtrim0 trim_src0 0 {vdd*(on_trim - 2*floor(on_trim/2))}
vtrim1 trim_src1 0 {vdd*(floor(on_trim/2) - 2*floor(on_trim/4))}
vtrim2 trim_src2 0 {vdd*floor(on_trim/4)}
xbuf_trim0 on_trim0 trim_src0 vdd_bench 0 sg13g2_buf_1
xbuf_trim1 on_trim1 trim_src1 vdd_bench 0 sg13g2_buf_1
xbuf_trim2 on_trim2 trim_src2 vdd_bench 0 sg13g2_buf_1
