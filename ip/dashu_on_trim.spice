* On-time trim for one phase: passes the rising edge, delays the falling edge by code steps
.subckt dashu_on_trim in other code0 code1 code2 out vdd vss

* break before make
* idle rises 2 to 3 ns after the other copy's output falls, which covers the
* P path turning off up to 0.4 ns after the N path turns on at ss_hot. In
* every sequence but a reset or a short low on en, the other output fell a
* dead quarter earlier, so the rising edge never waits.
xidle_p idle other vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1          ; weak, idle rises slowly
xidle_n idle other vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; falls at once
xidle_c vss idle vss vss sg13_hv_nmos w=2u l=2u ng=1              ; about 20 fF, thick oxide so it does not leak

* start_b = not (in and idle)
xstart_p1 start_b in vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1    ; drives the timing node's switches and the output gate
xstart_p2 start_b idle vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1
xstart_n1 start_b in start_x vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ; two in series, twice the width
xstart_n2 start_x idle vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1

* timing node
* Charged to vdd while in is high, discharged through the resistor once it
* falls. The foot is off while charging, so the resistor carries no static
* current. Once hold_b rises the snap device pulls the node to vss, so the
* sense switches once and a dip of vdd against vss cannot turn the hold back
* on. Code 0 takes the same path with the node discharged at once, so the
* gate delays are common to every code and only the node's own capacitance
* adds to the first step.
xcharge timing start_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; recharges 2.1 pF within a few ns
xslope timing foot vss rppd w=0.5u l=96u                           ; 50 kohm
xfoot foot start_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2          ; about 1 kohm, small against the resistor
xsnap timing hold_b foot vss sg13_lv_nmos w=1u l=0.13u ng=1
xfast0 timing code0_b fast_x vss sg13_lv_nmos w=2u l=0.13u ng=1    ; code 0: the node falls within a fraction of a ns
xfast1 fast_x code1_b fast_y vss sg13_lv_nmos w=2u l=0.13u ng=1
xfast2 fast_y code2_b foot vss sg13_lv_nmos w=2u l=0.13u ng=1

* code capacitors
* 300 fF units switched at the bottom plate, where the NMOS has the whole of
* vdd as gate drive at every level of the timing node. An unselected unit is
* shorted across by a small transmission gate, which carries no current, so
* its plate follows the node and never goes below vss. The first unit is
* smaller by half the node's own capacitance, which splits that excess
* between the odd and even steps.
xcode0_b_p code0_b code0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xcode0_b_n code0_b code0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xcode1_b_p code1_b code1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xcode1_b_n code1_b code1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xcode2_b_p code2_b code2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xcode2_b_n code2_b code2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xselect0 bank0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; about 2 kohm, 0.6 ns on its unit
xselect1 bank1 code1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; twice the width for twice the units
xselect2 bank2 code2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2        ; four times
xshort0_n bank0 code0_b timing vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xshort0_p bank0 code0 timing vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xshort1_n bank1 code1_b timing vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xshort1_p bank1 code1 timing vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xshort2_n bank2 code2_b timing vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xshort2_p bank2 code2 timing vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xunit0 timing bank0 cap_cmim w=13.6u l=13.6u
xunit1 timing bank1 cap_cmim w=14.2u l=14.2u
xunit2 timing bank1 cap_cmim w=14.2u l=14.2u
xunit3 timing bank2 cap_cmim w=14.2u l=14.2u
xunit4 timing bank2 cap_cmim w=14.2u l=14.2u
xunit5 timing bank2 cap_cmim w=14.2u l=14.2u
xunit6 timing bank2 cap_cmim w=14.2u l=14.2u

* sense
xsense_p hold_b timing vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1       ; long, limits the current while the node ramps
xsense_n hold_b timing vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1     ; switches near half of vdd

* out = in, or the hold while the timing node is high
xout_p1 out start_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1      ; the kit buf_1's output stage
xout_p2 out hold_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xout_n1 out start_b out_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; two in series, twice the width
xout_n2 out_x hold_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* internal wires: the timing node spans the units and the resistor
xwire_timing timing vss cparasitic c=10f
xwire_start_b start_b vss cparasitic c=2f
.ends dashu_on_trim
