* Dashu low-side gate driver
.subckt dashu_driver_low in en_hv drive vhv vss

* enable gate
* Held at 1 um because in comes from the current-limited shifter latch. The in devices sit at the output so
* the late input sees the short path.
xnand_n1 nand in stack vss sg13_hv_nmos w=1u l=0.6u ng=1
xnand_n2 stack en_hv vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xnand_p1 nand in vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xnand_p2 nand en_hv vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1

* taper
* The same first two inverters as the high side. The final stage in the bridge is a step of 5, which adds
* the delay of the high side's extra inverter.
xinv1_n stage1 nand vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xinv1_p stage1 nand vhv vhv sg13_hv_pmos w=2.5u l=0.5u ng=1
xinv2_n drive stage1 vss vss sg13_hv_nmos w=3u l=0.6u ng=1
xinv2_p drive stage1 vhv vhv sg13_hv_pmos w=7.5u l=0.5u ng=1

* wire loads
xwire_nand nand vss cparasitic c=5f
xwire_stage1 stage1 vss cparasitic c=5f
xwire_drive drive vss cparasitic c=15f            ; route to the final stage in the bridge
.ends dashu_driver_low
