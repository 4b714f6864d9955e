Dashu sequencer power switch: release, header drop, leakage and isolation

.include ../ip/dashu_power_switch.spice

* The sequencer is a load of the routed block's capacitance on vdd_seq
* (measured from its charge on a supply ramp) and a current sink. Its
* phases are sources: P high and N low until tswap, where they swap at once
* as at a reset in a P quarter.
.param cseq=1.8p
.param ten=200n
.param tswap=450n
.param tload=600n
.param trst=750n
.param tglitch=850n
.param toff=1000n
.param tramp=1100n

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd} {toff} {vdd} {toff + 0.5n} 0 {tramp} 0 {tramp + 0.5n} {vdd})
vrst rst_n 0 pwl(0 {vdd} {trst} {vdd} {trst + 0.5n} 0 {trst + 50n} 0 {trst + 50.5n} {vdd})
vphase_p phase_p_seq 0 pwl(0 {vdd} {tswap} {vdd} {tswap + 0.5n} 0)
vphase_n phase_n_seq 0 pwl(0 0 {tswap} 0 {tswap + 0.5n} {vdd})

xswitch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd 0 dashu_power_switch
xsequencer vdd_seq 0 cparasitic c={cseq}
xenable bias_en 0 cparasitic c=5f
xwire_p phase_p 0 cparasitic c=10f
xwire_n phase_n 0 cparasitic c=10f
xwire_rst rst_seq_n 0 cparasitic c=10f

* loads on vdd_seq: 2 mA, above the routed sequencer's peak, from tload for
* 100 ns; 5 ohm for 20 ns at tglitch, which takes vdd_seq far below 90%;
* after tramp a resistor growing from 30 ohm at 0.5 ohm/ns, so that vdd_seq
* climbs slowly through the comparator's trip point
iload vdd_seq 0 pwl(0 0 {tload} 0 {tload + 1n} 2m {tload + 100n} 2m {tload + 101n} 0)
bglitch vdd_seq 0 i = time > tglitch && time < tglitch + 20n ? v(vdd_seq)/5 : 0
bramp vdd_seq 0 i = time > tramp ? v(vdd_seq)/(30 + 0.5e9*(time - tramp)) : 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save en rst_n bias_en vdd_seq rst_seq_n phase_p phase_n vdd i(vdd)
tran 0.1n 1.7u 0 0.5n

let half = 0.5*v(vdd)[0]
let good = 0.9*v(vdd)[0]

* release after en
meas tran supply_s trig v(en) val=$&half rise=1 targ v(vdd_seq) val=$&good rise=1
meas tran release_s trig v(en) val=$&half rise=1 targ v(rst_seq_n) val=$&half rise=1
meas tran open_s trig v(en) val=$&half rise=1 targ v(phase_p) val=$&half rise=1
meas tran release_supply find v(vdd_seq) when v(rst_seq_n)=$&half rise=1
meas tran open_supply find v(vdd_seq) when v(phase_p)=$&half rise=1
meas tran inrush min i(vdd) from=200n to=400n
let supply_ns = supply_s*1e9
let release_ns = release_s*1e9
let open_ns = open_s*1e9
let release_supply_pct = 100*release_supply/v(vdd)[0]
let open_supply_pct = 100*open_supply/v(vdd)[0]
let inrush_ma = -inrush*1e3
echo "supply_ns = $&supply_ns"
echo "release_ns = $&release_ns"
echo "open_ns = $&open_ns"
echo "release_supply_pct = $&release_supply_pct"
echo "open_supply_pct = $&open_supply_pct"
echo "inrush_ma = $&inrush_ma"

* enable buffer
meas tran bias_rise_s trig v(en) val=$&half rise=1 targ v(bias_en) val=$&half rise=1
meas tran bias_fall_s trig v(en) val=$&half fall=1 targ v(bias_en) val=$&half fall=1
let bias_rise_ns = bias_rise_s*1e9
let bias_fall_ns = bias_fall_s*1e9
echo "bias_rise_ns = $&bias_rise_ns"
echo "bias_fall_ns = $&bias_fall_ns"

* header drop at 2 mA
meas tran loaded avg v(vdd_seq) from=680n to=700n
let drop_mv = (v(vdd)[0] - loaded)*1e3
echo "drop_mv = $&drop_mv"

* phase_n rises only after phase_p has been low for a while
meas tran interlock_s trig v(phase_p) val=$&half fall=1 targ v(phase_n) val=$&half rise=1
let interlock_ns = interlock_s*1e9
echo "interlock_ns = $&interlock_ns"

* rst_n in a burst: the release follows it, the isolation does not
meas tran follow_s trig v(rst_n) val=$&half fall=1 targ v(rst_seq_n) val=$&half fall=1
meas tran held_p min v(phase_n) from=750n to=810n
let reset_follow_ns = follow_s*1e9
let reset_isolation_v = v(vdd)[0] - held_p
if reset_isolation_v < 0
  let reset_isolation_v = 0
end
echo "reset_follow_ns = $&reset_follow_ns"
echo "reset_isolation_v = $&reset_isolation_v"

* a glitch on vdd_seq does not release the flops twice
meas tran glitch_low min v(vdd_seq) from=850n to=900n
meas tran glitch_release min v(rst_seq_n) from=850n to=950n
let glitch_supply_pct = 100*glitch_low/v(vdd)[0]
let glitch_release_v = v(vdd)[0] - glitch_release
if glitch_release_v < 0
  let glitch_release_v = 0
end
echo "glitch_supply_pct = $&glitch_supply_pct"
echo "glitch_release_v = $&glitch_release_v"

* isolation closes on en falling
meas tran close_s trig v(en) val=$&half fall=1 targ v(phase_n) val=$&half fall=1
meas tran drop_rst_s trig v(en) val=$&half fall=1 targ v(rst_seq_n) val=$&half fall=2
let close_ns = close_s*1e9
let reset_fall_ns = drop_rst_s*1e9
echo "close_ns = $&close_ns"
echo "reset_fall_ns = $&reset_fall_ns"

* leakage in power-down, from the vdd pin, en low from the start, and the
* current once awake with no load
meas tran idle avg i(vdd) from=100n to=200n
meas tran awake avg i(vdd) from=550n to=600n
let leakage_na = -idle*1e9
let awake_na = -awake*1e9
echo "leakage_na = $&leakage_na"
echo "awake_na = $&awake_na"

* comparator's trip point on a slow climb of vdd_seq
meas tran trip find v(vdd_seq) when v(rst_seq_n)=$&half rise=1 from=1100n
let trip_pct = 100*trip/v(vdd)[0]
echo "trip_pct = $&trip_pct"
.endc
.end
