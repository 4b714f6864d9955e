* Ratioed enable translator, vdd to vhv, not latching
.subckt dashu_enable_shifter bias_en en_hv vhv vss

* pull-down against a long load, about 4x stronger at sf 0 C with vdd 1.08 V and vhv 3.6 V
xdown pulled bias_en vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xload pulled vss vhv vhv sg13_hv_pmos w=0.5u l=20u ng=1

* output inverters
xinv1_p stage1 pulled vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xinv1_n stage1 pulled vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv2_p stage2 stage1 vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xinv2_n stage2 stage1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv3_p en_hv stage2 vhv vhv sg13_hv_pmos w=3u l=0.5u ng=1
xinv3_n en_hv stage2 vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1

* internal wire, a few um
xwire_pulled pulled vss cparasitic c=3f
.ends
