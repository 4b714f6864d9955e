Dashu wake bench: enable to reference settling and first switch-node edge
*
* Four cases: the switch node held at vhv (its idle state where the wider
* PMOS leaks more) or at 0 V for the first nanosecond, each with the enable
* 1 ns after and 1 ns before a clock edge. Both latch nodes of both phase shifters
* start at 0 V, the state a long power-down leaves, so a shifter that read
* such a node as a phase would show here as overlap and vhv current.
* scripts/wake_post.tcl takes the worst case.

.param ten=0.51u
.param wake_case=1
.param after={wake_case - 2*floor(wake_case/2)}
.param outlow={floor((wake_case - 1)/2)}
.param vcm=0
.param vc3=0
.param im=0
.param i3=0

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 {vdd}
vsup_bench vdd_bench 0 {vdd}

.include sequence.spice
.include fixture.spice

* Switch node held for the first nanosecond, at 0 V when outlow = 1 and at
* vhv otherwise. Left free, it has no DC path but leakage with both switches
* off, and the operating point failed at fs and 0 C.
vhold hold 0 pwl(0 {outlow} 1n {outlow} 2n 0)
shold out 0 hold 0 hold_switch
vhold_high hold_high 0 pwl(0 {1 - outlow} 1n {1 - outlow} 2n 0)
shold_high out vhv hold_high 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* reference current read by a replica of the bias's diode device, its gate
* and drain copied from vbp so the real node carries no bench load
bgate vbp_copy 0 v=v(xcore.vbp)
xreplica replica vbp_copy vhv vhv sg13_hv_pmos w=2u l=2u ng=1
bdrain replica 0 v=v(xcore.vbp)

* both latch nodes of both phase shifters low at the start
.ic v(xcore.phase_p_hv)=0 v(xcore.xshift_p.out_bar)=0 v(xcore.phase_n_hv)=0 v(xcore.xshift_n.out_bar)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save bias_en phase_p out xcore.xbridge.gp xcore.xbridge.gn vhv i(vsup_hv) i(bdrain)
set names = ( high_after high_before low_after low_before )
foreach index 1 2 3 4
  alterparam wake_case = $index
  reset
  tran 0.1n 3u 0 0.5n
  let en = v(bias_en)
  let gp = v(xcore.xbridge.gp)
  let gn = v(xcore.xbridge.gn)
  let iref = i(bdrain)
  let ihv = -i(vsup_hv)
  wrdata wake_$names[$index].dat en phase_p out iref gp gn vhv ihv
end
.endc
.end
