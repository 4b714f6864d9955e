* Sequencer co-simulated in Icarus, clocked from a source with real edges
*
* The deck sets ten (enable time) and after (1 when the enable comes 1 ns
* after a clock edge, 0 when 1 ns before one). The sequencer takes its reset
* from the power switch's rst_seq_n, and its phases drive pp_src and pn_src,
* the inputs of the fixture's output cells on vdd_seq.
.param tclk={1/3.928meg}
.param tedge={ten + 1n - 2n*after}
.param clock_delay={tedge - tclk*floor(tedge/tclk)}
vclk clk 0 pulse(0 {vdd} {clock_delay - 0.25n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
ven en_src 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd})

* The routed block's capacitance on vdd_seq: the largest that the powerdown
* bench's header deck gives from its charge as it wakes, 1.58 to 1.80 pF
* over the four corners.
xsequencer_supply vdd_seq 0 cparasitic c=1.8p

aread [clk rst_seq_n en] [clk_d rst_d en_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

asequencer [clk_d rst_d en_d] [phase_p_d phase_n_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_1.vvp"]

adrive [phase_p_d phase_n_d] [pp_src pn_src] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
