* Dashu beta-multiplier current reference on vhv
.subckt dashu_bias en_hv vbp vhv vss

* enable inverter
xenp en_b en_hv vhv vhv sg13_hv_pmos w=0.5u l=0.5u ng=1      ; small, at the least L of the 3.3 V gate rating
xenn en_b en_hv vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1      ; small, at the least L of the 3.3 V gate rating

* power-down clamps
xclampp vbp en_hv vhv vhv sg13_hv_pmos w=0.5u l=0.5u ng=1    ; only holds gates and the bypass
xclampl loop en_hv vhv vhv sg13_hv_pmos w=0.5u l=0.5u ng=1
xclampn vbn en_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xclampr ready en_hv vhv vhv sg13_hv_pmos w=0.5u l=0.5u ng=1  ; keeps the boost off while vbp is clamped

* loop
* The loop node carries only the loop's own gates. With vbp's bypass and
* the limiters on it, it settled with C/(gm (1 - loop gain)), about 0.6 us
* at ss_hot.
xpdiode loop loop vhv vhv sg13_hv_pmos w=2u l=2u ng=1        ; the unit that vbp copies
xpmirror vbn loop vhv vhv sg13_hv_pmos w=2u l=2u ng=1        ; 1:1 with the diode
xndiode vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1          ; long, for low vhv sensitivity
xnwide loop vbn degeneration vss sg13_hv_nmos w=8u l=4u ng=4 ; four units of the diode, K = 4
xr degeneration vss vss rppd w=1u l=28.5u b=4               ; about 38 kOhm, 5 uA at tt

* output branch
* Two units at twice the reference current set vbp at the loop's own gate
* voltage, so vbp settles with C/(2 gm) and its kicks stay off the loop.
xsink vbp vbn vss vss sg13_hv_nmos w=4u l=4u ng=2            ; two units of xndiode
xpout vbp vbp vhv vhv sg13_hv_pmos w=4u l=2u ng=2            ; two units of xpdiode

* output boost
* At wake-up the bypass must move about 1.3 V. While the sensed output
* current is short of the target, about 80% of its final value, the
* shortfall leaves vbp through xshort and xboost copies it about 100 times.
* Past the target ready rises to near vhv and both are off.
xsense ready vbp vhv vhv sg13_hv_pmos w=0.5u l=2u ng=1       ; about 28% of a unit
xtarget ready vbn vss vss sg13_hv_nmos w=0.5u l=4.5u ng=1    ; about 22% of the reference
xshort ready ready vbp vhv sg13_hv_pmos w=0.3u l=4u ng=1     ; weak diode, keeps ready's swing small
xboost vss ready vbp vhv sg13_hv_pmos w=4u l=0.5u ng=1       ; wide and short against xshort, for the gain

* start-up leg
* While vbn sits near vss the weak pull-up lifts kick and xinject pulls the
* loop node down, which starts the loop. Once the reference runs, xkickn
* holds kick near vss and only the pull-up current (about 2% of the
* reference) remains.
xkickp kick en_b vhv vhv sg13_hv_pmos w=0.3u l=200u ng=1     ; about 0.1 uA, far below what xkickn sinks
xkickn kick vbn vss vss sg13_hv_nmos w=2u l=4u ng=1          ; same as xndiode, trips at a fraction of the reference
xkickoff kick en_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinject loop kick vss vss sg13_hv_nmos w=0.5u l=2u ng=1      ; long, limits the loop's overshoot

* vbp bypass to vhv
* Each shifter edge kicks vbp through the limiters' drain overlap, by about
* 25% of the current with the gates alone on the node. Three units hold it
* under 3% at every corner, where two left 3.9% at ff_hot with wcs passives.
xbypass1 vbp vhv cap_cmim w=30u l=30u
xbypass2 vbp vhv cap_cmim w=30u l=30u
xbypass3 vbp vhv cap_cmim w=30u l=30u

* wire estimates
xwvbp vbp vss cparasitic c=10f           ; strap to the output pair and the boost
xwloop loop vss cparasitic c=5f          ; local to the mirror pair
xwvbn vbn vss cparasitic c=10f           ; five gates and the clamp
xwready ready vss cparasitic c=3f
xwdegeneration degeneration vss cparasitic c=5f
xwkick kick vss cparasitic c=5f          ; along the 200 um pull-up
xwenb en_b vss cparasitic c=3f
.ends
