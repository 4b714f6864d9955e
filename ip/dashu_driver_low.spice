* Dashu low-side gate driver
.subckt dashu_driver_low in en_hv gn vhv vss

* enable gate
* Held at 1 um because in comes from the current-limited shifter latch. The in devices sit at the output so
* the late input sees the short path.
xnand_n1 nand in stack vss sg13_hv_nmos w=1u l=0.6u ng=1
xnand_n2 stack en_hv vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xnand_p1 nand in vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xnand_p2 nand en_hv vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1

* taper
* The same first two inverters as the high side, then a step of 5 into the output stage, which adds the delay
* of the high side's extra inverter.
xinv1_n stage1 nand vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xinv1_p stage1 nand vhv vhv sg13_hv_pmos w=2.5u l=0.5u ng=1
xinv2_n stage2 stage1 vss vss sg13_hv_nmos w=3u l=0.6u ng=1
xinv2_p stage2 stage1 vhv vhv sg13_hv_pmos w=7.5u l=0.5u ng=1

* output stage
* About 2 ns edges into the 3.3 pF effective gate of the N array at ss_cold, placed beside the gn strap
xinv3_n gn stage2 vss vss sg13_hv_nmos w=15u l=0.6u ng=3
xinv3_p gn stage2 vhv vhv sg13_hv_pmos w=37.5u l=0.5u ng=5

* wire loads
xwire_nand nand vss cparasitic c=5f
xwire_stage1 stage1 vss cparasitic c=5f
xwire_stage2 stage2 vss cparasitic c=15f
.ends dashu_driver_low
