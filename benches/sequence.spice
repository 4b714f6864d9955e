* Enable and phase sources in the sequencer's order
*
* The deck sets ten (enable time) and after (1 when the enable comes just
* after a clock edge, 0 just before, so that the edge catches it). The reset
* state requests the park; the synchroniser and a short wait release it four
* clocks after the first sampling edge, then one dead quarter, then P.
.param tclk={1/3.928meg}
.param sample={(floor(ten/tclk + 0.5) + after) * tclk}
ven en_src 0 pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
vpp pp_src 0 pulse(0 {vdd} {sample+5*tclk} 0.5n 0.5n {tclk-0.5n} {4*tclk})
vpark pn_src pn_run pwl(0 {vdd} {sample+4*tclk} {vdd} {sample+4*tclk+0.5n} 0)
vpn pn_run 0 pulse(0 {vdd} {sample+7*tclk} 0.5n 0.5n {tclk-0.5n} {4*tclk})
