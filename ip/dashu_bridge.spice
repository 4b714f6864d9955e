* Dashu output stage: half-bridge switches with the last stage of each gate driver
.subckt dashu_bridge drive_p drive_n out vhv vss

* final stage of the high-side driver
* About 2 ns edges into the 9 pF effective gate of the P array at ss_cold. It sits beside the P array and
* feeds the gp strap from the middle.
xfinal_p_n gp drive_p vss vss sg13_hv_nmos w=40u l=0.6u ng=4
xfinal_p_p gp drive_p vhv vhv sg13_hv_pmos w=100u l=0.5u ng=10

* final stage of the low-side driver
* About 2 ns edges into the 3.3 pF effective gate of the N array at ss_cold
xfinal_n_n gn drive_n vss vss sg13_hv_nmos w=15u l=0.6u ng=3
xfinal_n_p gn drive_n vhv vhv sg13_hv_pmos w=37.5u l=0.5u ng=5

* switch arrays
* Both sides use 10 um fingers, drawn in units of 10. The widths give 2.1 ohm at ss_hot and 3.0 V, which
* leaves part of the 2.5 ohm budget for the drain and source buses, and their 3.23 ratio matches the two
* sides at tt.
xswitch_p out gp vhv vhv sg13_hv_pmos w=4200u l=0.5u ng=420
xswitch_n out gn vss vss sg13_hv_nmos w=1300u l=0.6u ng=130
.ends dashu_bridge
