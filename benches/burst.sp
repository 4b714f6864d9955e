Dashu burst bench: the whole circuit from enable, with the sequencer co-simulated
*
* Everything starts at rest with the enable low, the sequencer unpowered and
* in its reset state, which requests the park. After about thirty carrier
* cycles of the first burst rst_n is pulsed low late in a P quarter, at
* nearly the full motional current, and the run ends 0.5 us later with the
* bridge parked. scripts/burst_post.tcl counts the zero-voltage cycles among
* the last eight before the reset, times the first one, and checks the
* switch node and both gates after the reset.

.param ten=0.2u
.param after=1
.param vcm=0
.param vc3=0
.param im=0
.param i3=0

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

.include cosim.spice
.include macro.spice

* rst_n low for 50 ns at 0.8 of the P quarter that starts on the clock edge
* 130 edges after the one just before ten
.param reset_at={ten - 1n + 130.8*tclk}
.param reset_width=50n

* With the leaner trim the operating point failed at ss_cold even with the
* trim outputs started low. A 1 Tohm shunt on every node, as in the power and
* powerdown decks, lets it converge.
.options method=gear reltol=1e-4 rshunt=1e12

* In power-down neither latch side of a shifter has a pull-up, so both latch
* nodes start low, the state a long power-down leaks them to. Both trim
* outputs start low as in power-down too, because the loop between the two
* copies stopped the operating point at ss_cold.
.ic v(xcore.phase_p_hv)=0 v(xcore.xshift_p.out_bar)=0 v(xcore.phase_n_hv)=0 v(xcore.xshift_n.out_bar)=0
.ic v(trim_p)=0 v(trim_n)=0
.control
set num_threads=1
save en rst_n phase_p out xcore.xbridge.gp xcore.xbridge.gn vhv i(v.xload.vim)
tran 0.1n 34u 0 0.5n
let en = v(en)
let rst = v(rst_n)
let phase = v(phase_p)
let gp = v(xcore.xbridge.gp)
let gn = v(xcore.xbridge.gn)
set wr_singlescale
set wr_vecnames
option numdgt=9
let irm = i(v.xload.vim)
wrdata burst.dat en out gp gn vhv irm rst phase
.endc
.end
