Dashu model characterisation: switch on-resistance, leakage, body diodes and drain capacitance

* Each bridge copy holds its switches through its own final inverters: gp is
* the inverse of drive_p and gn of drive_n.

.param itest=20m
.csparam itest={itest}
.param idiode_low=10m
.param idiode_high=30m
.csparam idiode_low={idiode_low}
.csparam idiode_high={idiode_high}

vsupply vhv 0 {vhv}

* P on, N off: out sources the test current
xon_p vhv vhv out_p vhv 0 dashu_bridge
ion_p out_p 0 {itest}

* N on, P off: out sinks the test current
xon_n 0 0 out_n vhv 0 dashu_bridge
ion_n 0 out_n {itest}

* both off, out held at each rail: the other switch's leakage
xleak_p 0 vhv out_lp vhv 0 dashu_bridge
vleak_p out_lp 0 0
xleak_n 0 vhv out_ln vhv 0 dashu_bridge
vleak_n out_ln 0 {vhv}

* both off, current pushed above vhv and pulled below vss at two levels
xdiode_p1 0 vhv out_dp1 vhv 0 dashu_bridge
idiode_p1 0 out_dp1 {idiode_low}
xdiode_p2 0 vhv out_dp2 vhv 0 dashu_bridge
idiode_p2 0 out_dp2 {idiode_high}
xdiode_n1 0 vhv out_dn1 vhv 0 dashu_bridge
idiode_n1 out_dn1 0 {idiode_low}
xdiode_n2 0 vhv out_dn2 vhv 0 dashu_bridge
idiode_n2 out_dn2 0 {idiode_high}

* both off, out ramped over the whole swing for the drain capacitance
xramp 0 vhv out_ramp vhv 0 dashu_bridge
vramp out_ramp 0 pwl(0 0 50n 0 250n {vhv} 300n {vhv})

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vsup = v(vhv)
let ron_p_ohm = (vsup - v(out_p))/itest
let ron_n_ohm = v(out_n)/itest
let leak_p_na = 1e9*abs(i(vleak_p))
let leak_n_na = 1e9*abs(i(vleak_n))
let drop_p_low = v(out_dp1) - vsup
let drop_p_high = v(out_dp2) - vsup
let drop_n_low = -v(out_dn1)
let drop_n_high = -v(out_dn2)
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "leak_p_na = $&leak_p_na"
echo "leak_n_na = $&leak_n_na"
let diode_low_ma = 1e3*idiode_low
let diode_high_ma = 1e3*idiode_high
echo "diode_low_ma = $&diode_low_ma"
echo "diode_high_ma = $&diode_high_ma"
echo "diode_p_low_v = $&drop_p_low"
echo "diode_p_high_v = $&drop_p_high"
echo "diode_n_low_v = $&drop_n_low"
echo "diode_n_high_v = $&drop_n_high"

tran 0.1n 300n 0 0.5n
meas tran charge integ i(vramp) from=50n to=250n
let cdrain_pf = 1e12*abs(charge)/v(vhv)[0]
echo "cdrain_pf = $&cdrain_pf"
.endc
.end
