* Dashu beta-multiplier current reference on vhv
.subckt dashu_bias en_hv vbp vhv vss

* enable inverter
xenp en_b en_hv vhv vhv sg13_hv_pmos w=0.5u l=0.5u ng=1      ; small, L rated for 3.6 V gate
xenn en_b en_hv vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1      ; small, L rated for 3.6 V gate

* power-down clamps
xclampp vbp en_hv vhv vhv sg13_hv_pmos w=0.5u l=0.5u ng=1    ; only holds the gates of the limiters
xclampn vbn en_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* pmos mirror
xpdiode vbp vbp vhv vhv sg13_hv_pmos w=2u l=2u ng=1          ; the unit the shifter limiters mirror
xpmirror vbn vbp vhv vhv sg13_hv_pmos w=2u l=2u ng=1         ; 1:1 with the diode

* nmos pair
xndiode vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1          ; long, for low vhv sensitivity
xnwide vbp vbn degeneration vss sg13_hv_nmos w=8u l=4u ng=4  ; four units of the diode, K = 4
xr degeneration vss vss rppd w=1u l=28.5u b=4               ; about 38 kOhm, 5 uA at tt

* start-up leg
* While vbn sits near vss the weak pull-up lifts kick and xinject pulls vbp
* down, which starts the loop. Once the reference runs, xkickn holds kick
* near vss and only the pull-up current (about 3% of the reference) remains.
xkickp kick en_b vhv vhv sg13_hv_pmos w=0.3u l=200u ng=1     ; about 0.15 uA, far below what xkickn sinks
xkickn kick vbn vss vss sg13_hv_nmos w=2u l=4u ng=1          ; same as xndiode, trips at a fraction of the reference
xkickoff kick en_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinject vbp kick vss vss sg13_hv_nmos w=0.5u l=2u ng=1       ; long, keeps the overshoot on vbp below 2x

* vbp bypass to vhv
* Each shifter edge kicks vbp through the limiters' drain overlap, by about
* 25% of the current with the gates alone on the node. Two units hold the
* kick near 2%.
xbypass1 vbp vhv cap_cmim w=30u l=30u
xbypass2 vbp vhv cap_cmim w=30u l=30u

* wire estimates
xwvbp vbp vss cparasitic c=10f           ; local strap to the mirror pair
xwvbn vbn vss cparasitic c=10f           ; three gates and the clamp
xwdegeneration degeneration vss cparasitic c=5f
xwkick kick vss cparasitic c=5f          ; along the 200 um pull-up
xwenb en_b vss cparasitic c=3f
.ends
