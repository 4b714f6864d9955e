* Dashu half-bridge switches
.subckt dashu_bridge gp gn out vhv vss

* switch arrays
* Both sides use 10 um fingers. The widths give 2.1 ohm at ss_hot and 3.0 V, which leaves part of the 2.5 ohm
* budget for the drain and source buses, and their 3.23 ratio matches the two sides at tt.
xswitch_p out gp vhv vhv sg13_hv_pmos w=4200u l=0.5u ng=420
xswitch_n out gn vss vss sg13_hv_nmos w=1300u l=0.6u ng=130

* wire loads
* gp strap along 6 rows of 70 fingers and its spine, about 630 um
xwire_gp gp vss cparasitic c=150f
* gn strap along 2 rows of 65 fingers, about 200 um
xwire_gn gn vss cparasitic c=60f
* drain buses and the route to the pad
xwire_out out vss cparasitic c=300f
.ends dashu_bridge
