Dashu bias reference start-up testbench

* two copies, one on a 1 us and one on a 10 us supply ramp, each enabled
* through its own enable translator from a bias_en held high on vdd
vfast vfast 0 pwl(0 0 1u {vhv})
vslow vslow 0 pwl(0 0 10u {vhv})
vsup_dd vdd 0 {vdd}
xbuf bias_en vdd vdd 0 sg13g2_buf_1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* fast ramp
xfenable bias_en fast_en vfast 0 dashu_enable_shifter
xfast fast_en fast_vbp vfast 0 dashu_bias
xfload1 vfast fast_vbp vfast vfast sg13_hv_pmos w=8u l=2u ng=4
xfload2 vfast fast_vbp vfast vfast sg13_hv_pmos w=8u l=2u ng=4
xfload3 vfast fast_vbp vfast vfast sg13_hv_pmos w=8u l=2u ng=4
xfload4 vfast fast_vbp vfast vfast sg13_hv_pmos w=8u l=2u ng=4
xfwire fast_vbp 0 cparasitic c=30f
xfreplica fast_replica fast_vbp vfast vfast sg13_hv_pmos w=2u l=2u ng=1
vfreplica fast_replica 0 0

* slow ramp
xsenable bias_en slow_en vslow 0 dashu_enable_shifter
xslow slow_en slow_vbp vslow 0 dashu_bias
xsload1 vslow slow_vbp vslow vslow sg13_hv_pmos w=8u l=2u ng=4
xsload2 vslow slow_vbp vslow vslow sg13_hv_pmos w=8u l=2u ng=4
xsload3 vslow slow_vbp vslow vslow sg13_hv_pmos w=8u l=2u ng=4
xsload4 vslow slow_vbp vslow vslow sg13_hv_pmos w=8u l=2u ng=4
xswire slow_vbp 0 cparasitic c=30f
xsreplica slow_replica slow_vbp vslow vslow sg13_hv_pmos w=2u l=2u ng=1
vsreplica slow_replica 0 0

.options method=gear reltol=1e-4
.tran 0.5n 14.5u 0 0.5n

.control
set num_threads=1
save i(vfreplica) i(vsreplica)
run
meas tran fast_at find i(vfreplica) at=3u
meas tran slow_at find i(vsreplica) at=12u
meas tran fast_final avg i(vfreplica) from=13.5u to=14.5u
meas tran slow_final avg i(vsreplica) from=13.5u to=14.5u

* A copy that never started reads near 0/0, so its settled current must
* reach a fifth of the 5 uA design value before a ratio is taken.
let iref_fast_pct = 0
let iref_slow_pct = 0
if fast_final > 1u
  let iref_fast_pct = 100*fast_at/fast_final
end
if slow_final > 1u
  let iref_slow_pct = 100*slow_at/slow_final
end
let iref_pct = iref_fast_pct
if iref_slow_pct < iref_pct
  let iref_pct = iref_slow_pct
end
let iref_ua = fast_final*1e6
echo "iref_fast_pct = $&iref_fast_pct"
echo "iref_slow_pct = $&iref_slow_pct"
echo "iref_pct = $&iref_pct"
echo "iref_ua = $&iref_ua"
.endc
.end
