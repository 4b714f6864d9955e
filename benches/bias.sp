Dashu bias reference testbench

* supplies, the block's own apart from the enable driver
vhv vhv 0 {vhv}
vdrv vdrv 0 {vhv}

* enable through two HV inverters
venable enable_in 0 pulse(0 {vhv} 100n 2n 2n 3u 10u)
xd1p enable_b enable_in vdrv vdrv sg13_hv_pmos w=1u l=0.5u ng=1
xd1n enable_b enable_in 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1
xd2p en_hv enable_b vdrv vdrv sg13_hv_pmos w=1u l=0.5u ng=1
xd2n en_hv enable_b 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1

xdut en_hv vbp vhv 0 dashu_bias

* limiter gates of both level shifters and their wire
xload1 vhv vbp vhv vhv sg13_hv_pmos w=8u l=2u ng=4
xload2 vhv vbp vhv vhv sg13_hv_pmos w=8u l=2u ng=4
xload3 vhv vbp vhv vhv sg13_hv_pmos w=8u l=2u ng=4
xload4 vhv vbp vhv vhv sg13_hv_pmos w=8u l=2u ng=4
xwire vbp 0 cparasitic c=30f

* replica of the reference current
xreplica replica vbp vhv vhv sg13_hv_pmos w=2u l=2u ng=1
vreplica replica 0 0

.options method=gear reltol=1e-4
.tran 0.5n 5u 0 0.5n

.control
set num_threads=1
save vhv en_hv i(vreplica) i(vhv) @n.xdut.xkickp.nsg13_hv_pmos[ids]
run

* settled current, settling from the en_hv edge, start-up overshoot
let iout = i(vreplica)
let half = 0.5*v(vhv)[0]
meas tran t_enable when v(en_hv)=$&half rise=1
meas tran iref avg iout from=2.6u to=3.0u
let err = abs(iout - iref) - 0.05*iref
meas tran t_settle when err=0 cross=last from=0 to=3.0u
meas tran ipeak max iout from=0 to=3.0u

* start-up pull-up current while running
let ikick = abs(@n.xdut.xkickp.nsg13_hv_pmos[ids])
meas tran istart avg ikick from=2.6u to=3.0u

* block current while running, the replica's taken off
let isupply = -i(vhv)
meas tran irun avg isupply from=2.6u to=3.0u

* block, load and replica current while disabled
meas tran ioff avg isupply from=4.5u to=5u

let iref_ua = iref*1e6
let settle_us = (t_settle - t_enable)*1e6
let ipeak_ua = ipeak*1e6
let istart_ua = istart*1e6
let irun_ua = (irun - iref)*1e6
let ioff_ua = ioff*1e6
echo "iref_ua = $&iref_ua"
echo "settle_us = $&settle_us"
echo "ipeak_ua = $&ipeak_ua"
echo "istart_ua = $&istart_ua"
echo "irun_ua = $&irun_ua"
echo "ioff_ua = $&ioff_ua"
.endc
.end
