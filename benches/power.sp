Dashu power bench: steady state into the transducer from a stated state
*
* A five-cycle pre-run gives the phase-to-switch delay and the motional
* fixed point. The run starts from it, settles four cycles and writes four
* for scripts/power_post.tcl.

.param tclk={1/3.928meg}
.param tper={4*tclk}
.param tstate=10.5n          ; mid-point of the transducer's state ramps
.param pi=3.14159265
.param dly=0

* Stated state: each branch's periodic state under the ideal class DE node
* waveform, from its fundamental vhv(1/2 - j/pi) and third harmonic
* j vhv/(3 pi), at the P turn-on. The capacitor offsets assume the node at
* vhv in the operating point.
.param omega={2*pi/tper}
.param re1={vhv/2}
.param im1={-vhv/pi}
.param im3={vhv/(3*pi)}
.param xm1={omega*100u - 1/(omega*286p)}
.param xm3={3*omega*100u - 1/(3*omega*286p)}
.param zm1={31.88^2 + xm1^2}
.param zm3={31.88^2 + xm3^2}
.param x31={omega*100u - 1/(omega*31.778p)}
.param x33={3*omega*100u - 1/(3*omega*31.778p)}
.param z31={95.64^2 + x31^2}
.param z33={95.64^2 + x33^2}
.param im={(re1*31.88 + im1*xm1)/zm1 + im3*xm3/zm3}
.param vcm={vhv/2 - (im1*31.88 - re1*xm1)/(zm1*omega*286p) - im3*31.88/(zm3*3*omega*286p)}
.param i3={(re1*95.64 + im1*x31)/z31 + im3*x33/z33}
.param vc3={vhv/2 - (im1*95.64 - re1*x31)/(z31*omega*31.778p) - im3*95.64/(z33*3*omega*31.778p)}
.csparam tper={tper}
.csparam tstate={tstate}

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

* P quarter already on at t = 0, N quarter two clocks after tstate
ven en_src 0 {vdd}
vpp pp_src 0 pulse({vdd} 0 {tstate+tclk-dly} 0.5n 0.5n {3*tclk-0.5n} {tper})
vpn pn_src 0 pulse(0 {vdd} {tstate+2*tclk-dly} 0.5n 0.5n {tclk-0.5n} {tper})

.include fixture.spice

* With the trim at code 4 or more, the operating point with P on failed in
* gmin and source stepping at vhv 3.0 V. A 1 Tohm shunt on every node lets
* it converge and adds about a picoampere a node against the milliamperes
* measured.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save pp_src phase_p phase_n out xcore.xbridge.gp xcore.xbridge.gn vhv vdd i(vsup_hv) i(vsup_dd) i(vload) i(v.xload.vim) xload.m0 xload.m1 xload.m2 xload.t1 xload.t2
let settle = 4
let restate = 1

* pre-run from the ideal state
let stop = tstate + 5*tper + 10n
tran 0.1n $&stop 0 0.5n
let vhalf = 0.5*v(vdd)[0]
let von = v(vhv)[0] - 0.5
let vout_op = v(out)[0]
meas tran pdelay trig v(pp_src) val=$&vhalf rise=1 targ v(xcore.xbridge.gp) val=$&von fall=1
let pdns = pdelay*1e9
echo "prerun_delay_ns = $&pdns"

* Motional state at the P turn-on of cycles 2 to 5. The instants are taken
* at the gate's crossing rather than computed, because a time substituted
* into a measure keeps six digits, 50 ps at 10 us.
let si = vector(4)
let sv = vector(4)
let cycle = 0
while cycle < 4
  let edge = cycle + 2
  meas tran sample_i find i(v.xload.vim) when v(xcore.xbridge.gp)=$&von fall=$&edge
  meas tran sample_v find v(xload.m2) when v(xcore.xbridge.gp)=$&von fall=$&edge
  let si[cycle] = sample_i
  let sv[cycle] = sample_v
  let cycle = cycle + 1
end
meas tran node3 find v(out) when v(xcore.xbridge.gp)=$&von fall=5
meas tran coil3 find v(xload.t1) when v(xcore.xbridge.gp)=$&von fall=5
meas tran cap3 find v(xload.t2) when v(xcore.xbridge.gp)=$&von fall=5
let state_i3 = (node3 - coil3)/95.64

* Fixed point of the cycle map from the three differences, in current units
* (v(Cm) times omega Cm). Where the differences span the plane, A maps
* [d0 d1] onto [d1 d2] and x = x2 + (I - A)^-1 d2. Where they lie on a line,
* one real mode: x = x3 + d2 lambda/(1 - lambda). A fit that gives no
* contraction keeps the last sample, and the post script's drift check
* decides.
let scale = 2*pi/tper*286p
let a0 = si[1] - si[0]
let b0 = scale*(sv[1] - sv[0])
let a1 = si[2] - si[1]
let b1 = scale*(sv[2] - sv[1])
let a2 = si[3] - si[2]
let b2 = scale*(sv[3] - sv[2])
let state_i = si[3]
let state_v = sv[3]
let state_fit = 0
let cross = a0*b1 - a1*b0
let spread = abs(cross)/sqrt((a0^2 + b0^2)*(a1^2 + b1^2) + 1e-30)
if restate > 0
  if spread > 0.1
    let m11 = (a1*b1 - a2*b0)/cross
    let m12 = (a2*a0 - a1*a1)/cross
    let m21 = (b1*b1 - b2*b0)/cross
    let m22 = (b2*a0 - b1*a1)/cross
    let q_det = (1 - m11)*(1 - m22) - m12*m21
    let m_det = m11*m22 - m12*m21
    if q_det > 0.05
      if abs(m_det) < 0.95
        let state_i = si[2] + ((1 - m22)*a2 + m12*b2)/q_det
        let state_v = sv[2] + ((1 - m11)*b2 + m21*a2)/(q_det*scale)
        let state_fit = 2
      end
    end
  end
  if state_fit = 0
    let lambda = (a1*a2 + b1*b2)/(a1^2 + b1^2 + 1e-30)
    if lambda > 0
      if lambda < 0.9
        let state_i = si[3] + a2*lambda/(1 - lambda)
        let state_v = sv[3] + b2*lambda/((1 - lambda)*scale)
        let state_fit = 1
      end
    end
  end
end
let state_ma = 1e3*state_i
echo "state_fit = $&state_fit"
echo "state_im_ma = $&state_ma"
echo "state_vcm_v = $&state_v"
let offset_m = vout_op - state_v
let offset_3 = vout_op - cap3
if restate > 0
  alterparam im = $&state_i
  alterparam vcm = $&offset_m
  alterparam i3 = $&state_i3
  alterparam vc3 = $&offset_3
end
alterparam dly = $&pdelay
reset

* settling cycles, then four measured
let stop = tstate + (settle + 4)*tper + 10n
tran 0.1n $&stop 0 0.5n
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
