* Current-limited level shifter for one phase, vdd to vhv
.subckt dashu_level_shifter in out vbp vdd vhv vss

* input inverter
xinv_p in_bar in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinv_n in_bar in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* out must stay the node that xdown_out pulls low while in is low, with no buffer after it, because with vbp at vhv neither side has a pull-up and a buffered opposite node could leak low and wake up reading on.

* pull-downs, about 4x the limiter current at ss_hot with 1.08 V gate drive and an 8 uA reference
xdown_out out in_bar vss vss sg13_hv_nmos w=8u l=0.6u ng=2
xdown_bar out_bar in vss vss sg13_hv_nmos w=8u l=0.6u ng=2

* limiters, four units of the reference diode (w=2u l=2u) for about 20 uA
xlimit_out limit_out vbp vhv vhv sg13_hv_pmos w=8u l=2u ng=4
xlimit_bar limit_bar vbp vhv vhv sg13_hv_pmos w=8u l=2u ng=4

* cross-coupled latch
xlatch_out out out_bar limit_out vhv sg13_hv_pmos w=2u l=0.5u ng=1
xlatch_bar out_bar out limit_bar vhv sg13_hv_pmos w=2u l=0.5u ng=1

* internal wires, a few um each
xwire_in_bar in_bar vss cparasitic c=3f
xwire_out_bar out_bar vss cparasitic c=5f
.ends
