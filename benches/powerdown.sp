Dashu powerdown bench: idle current of the core from both supplies
*
* Each case starts at rest with the phases frozen in one quarter (P on, N on
* as in the park, or dead) and then either drops the enable at 0.5 us or
* lets vdd fall over 1 us from 0.5 us with vhv held. The last case has vhv
* with no vdd at all, as at power-up. The phases reach the core through the
* power switch, whose own current is part of the sequencer's share and is
* taken out here; that share comes from powerdown_sequencer.sp, and
* scripts/powerdown_bench.tcl runs both.

.param pfreeze=1
.param nfreeze=0
.param enable_after=0
.param vdd_before=1
.param vdd_after=1
.param vcm=0
.param vc3=0
.param im=0
.param i3=0

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 pwl(0 {vdd*vdd_before} 0.5u {vdd*vdd_before} 1.5u {vdd*vdd_after})
vsup_bench vdd_bench 0 pwl(0 {vdd*vdd_before} 0.5u {vdd*vdd_before} 1.5u {vdd*vdd_after})
ven en_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u {vdd*enable_after})
vpp pp_src 0 {vdd*pfreeze}
vpn pn_src 0 {vdd*nfreeze}

.include macro.spice

* the routed sequencer's capacitance on vdd_seq, as in the burst bench
xsequencer_supply vdd_seq 0 cparasitic c=1.8p

* The operating point with the phases frozen failed at ss_cold once the trim
* pair was in the core. A 1 Tohm shunt on every node, as in the sequencer's
* decks, reads the idle current a few pA high, and the trim outputs start
* their operating point at the frozen phases, which the park cases needed.
.options method=gear reltol=1e-4 rshunt=1e12
.nodeset v(trim_p)={vdd*vdd_before*pfreeze} v(trim_n)={vdd*vdd_before*nfreeze}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xcore.xbridge.gp xcore.xbridge.gn vhv i(vsup_hv) i(vsup_dd) i(vswitch)
set names = ( enable_p enable_park enable_dead vdd_p vdd_park vdd_dead no_vdd )
set pfreeze = ( 1 0 0 1 0 0 0 )
set nfreeze = ( 0 1 0 0 1 0 0 )
set enable_after = ( 0 0 0 1 1 1 1 )
set vdd_before = ( 1 1 1 1 1 1 0 )
set vdd_after = ( 1 1 1 0 0 0 0 )
foreach index 1 2 3 4 5 6 7
  alterparam pfreeze = $pfreeze[$index]
  alterparam nfreeze = $nfreeze[$index]
  alterparam enable_after = $enable_after[$index]
  alterparam vdd_before = $vdd_before[$index]
  alterparam vdd_after = $vdd_after[$index]
  reset
  tran 0.1n 5u 0 0.5n
  let gp = v(xcore.xbridge.gp)
  let gn = v(xcore.xbridge.gn)
  let ihv = -i(vsup_hv)
  let ivdd = -i(vsup_dd) - i(vswitch)
  wrdata powerdown_$names[$index].dat ihv ivdd gp gn vhv
end
.endc
.end
