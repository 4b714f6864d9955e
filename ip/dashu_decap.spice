* Damped decoupling between the macro's vdd and vss
*
* Behind the package's single vdd bond (1 nH) and the three vss bonds, the
* control rails ring near 100 MHz after every hard-switched edge and decay
* over tens of ns. We damp that loop with its own series resistance, close
* to the ring's impedance, rather than add a plain capacitor, which would
* ring with the bond instead. Thick oxide, because a thin-oxide capacitor
* of this area leaks gate current into the idle supply.
.subckt dashu_decap vdd vss
xdamp vdd plate vss rsil w=10u l=3.3u                            ; 3.4 ohm at 27 C, 2.7 at -40 C, about sqrt(1.3 nH / 100 pF)
xplate vss plate vss vss sg13_hv_nmos w=10u l=10u ng=1 m=220     ; 89 to 98 pF over the corners at 1.2 V, 22000 um2 of gate
.ends
