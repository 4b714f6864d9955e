Dashu power bench: steady state into the transducer from the stated state
*
* The motional branch starts at the ideal class DE state for the P switch's
* turn-on, i(Lm) = 0 and v(Cm) = vhv/2 - vhv/(pi Rm omega Cm). A one-cycle
* pre-run measures the phase-to-switch delay, and the phase sources are then
* moved earlier by it, so that the switch turns on at t = 0 where the state is
* stated. Six cycles settle and four are measured by scripts/power_post.tcl,
* which fails the run if the last two cycles' turn-on voltages differ by more
* than 0.3 point.

.param tclk={1/3.928meg}
.param tper={4*tclk}
.param pi=3.14159265
.param dly=0
.param im={vhv/(pi*31.88)}
.param vcm={vhv/2 + im/(2*pi/tper*286p)}
.param vc3={vhv/2}

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* P quarter already on at t = 0, N quarter two clocks later
ven en_src 0 {vdd}
vpp pp_src 0 pulse({vdd} 0 {tclk-dly} 0.5n 0.5n {3*tclk-0.5n} {tper})
vpn pn_src 0 pulse(0 {vdd} {2*tclk-dly} 0.5n 0.5n {tclk-0.5n} {tper})

.include fixture.spice

.options method=gear reltol=1e-4
.control
set num_threads=1
save pp_src phase_p phase_n out xcore.xbridge.gp xcore.xbridge.gn vhv vdd i(vsup_hv) i(vsup_dd) i(vload) i(v.xload.vim) xload.m0 xload.m1

* pre-run: phase source to the P gate reaching 0.5 V below vhv
tran 0.1n 1.12u 0 0.5n
let vhalf = 0.5*v(vdd)[0]
let von = v(vhv)[0] - 0.5
meas tran pdelay trig v(pp_src) val=$&vhalf rise=1 targ v(xcore.xbridge.gp) val=$&von fall=1
let pdns = pdelay*1e9
echo "prerun_delay_ns = $&pdns"
alterparam dly = $&pdelay
reset

* six cycles to settle, four measured
tran 0.1n 10.19u 0 0.5n
let gp = v(xcore.xbridge.gp)
let gn = v(xcore.xbridge.gn)
let psupply = -(v(vhv)*i(vsup_hv) + v(vdd)*i(vsup_dd))
let vrm = v(xload.m0) - v(xload.m1)
let irm = i(v.xload.vim)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata power.dat phase_p phase_n out gp gn vhv psupply vrm irm iload
.endc
.end
