# Dashu

Dashu is an inductorless class DE half-bridge on IHP SG13G2 that drives a
piezoelectric therapy transducer for a wearable pulsed-ultrasound chip. A
PMOS and an NMOS switch on the 3.3 V supply (vhv) drive the switch node
`out` at 0.982 MHz, a quarter of a 3.928 MHz clock. The transducer's motional
branch looks inductive at the carrier, so with the on-chip shunt array the
node swings to each rail during the dead quarter and every switch turns on at
close to zero volts. The control side (phases, enable) is on the 1.2 V supply
(vdd), and level shifters with a reference of their own move it to vhv.

Every analog block is a transistor-level SPICE subcircuit on the kit. The
sequencer, its real-number model and the layout are not built yet. Until
then, the benches drive the phases and the enable from kit buffers in the
sequencer's order: the park (N switch on), one dead quarter, then P.

```
                 vdd domain                    vhv domain
 bias_en ──► dashu_enable_shifter ── en_hv ──┬──► dashu_bias ── vbp ──┐
                                             └──► driver NANDs        │
 phase_p ──► dashu_level_shifter (P) ◄───────────────────────────────┤
                  └─► dashu_driver_high ── gp ─┐                      │
 phase_n ──► dashu_level_shifter (N) ◄───────────────────────────────┘
                  └─► dashu_driver_low ─── gn ─┤
                                        dashu_bridge ── out ──┬── dashu_shunt_cap
                                                              └── transducer (bench model)
```

## Results

All figures are from the schematic, with estimated wire loads and no layout
extracted. Run **full-8** is `signoff run signoff/dashu.toml` of 22 December
2026 on 8 cores; it ends SIGNOFF OPEN, and every item that failed is on the
pending list. Worst means the worst of the specification's corners (tt,
ss_cold, ss_hot, ff_hot) for that row.

| Row | Figure | Limit | Worst | Where | tt | Run |
|---|---|---|---|---|---|---|
| function_typical | zero-voltage cycles of the last 8 | at least 8 | 8 | tt | 8 | full-8, schematic |
| function | zero-voltage cycles of the last 8 | at least 8 | 8 | every corner | 8 | full-8, schematic |
| efficiency | efficiency at vhv 3.0 V (%) | at least 70 | 94.02 | ff_hot | 94.47 | full-8, schematic |
| output_power | fundamental power in Rm at vhv 3.0 V (mW) | at least 11 | 13.31 | ss_hot | 13.50 | full-8, schematic |
| third_harmonic | third harmonic of `out` (dBc) | at most −12 | −14.46 | ff_hot | −14.65 | full-8, schematic |
| zvs | turn-on Vds (% of vhv) | at most 10 | 4.415 | ss_hot | 3.794 | full-8, schematic |
| zvs_mismatch | turn-on Vds, 20 mismatch samples (% of vhv) | at most 10 | 3.813 | tt | 3.813 | full-8, schematic |
| wake_bias | enable to reference within 5% (us) | at most 2 | 1.881 | ss_hot | 0.794 | full-8, schematic |
| wake_first_edge | enable to first edge of `out` (us) | at most 2 | 1.537 | ss_hot | 1.534 | full-8, schematic |
| wake_first_zvs | enable to first zero-voltage cycle (us) | at most 25 | 11.26 | ss_cold | 10.24 | full-8, schematic |
| powerdown_current | current with enable low, core only (uA) | at most 10 | 0.0845 | ff_hot, 85 C | 0.0168 | full-8, schematic |
| supply_power | total power at vhv 3.3 V (mW) | at most 40 | 17.31 | tt | 17.31 | full-8, schematic |
| bias_startup | reference 2 us after the supply ramp (%) | at least 90 | 92.54 | ss_hot | 99.35 | full-8, schematic |
| efficiency_stretch | efficiency at tt (%), stretch row | at least 80 | 94.57 | tt | 94.57 | full-8, schematic |
| wake_overlap | both switches on at wake-up (ns), own row | at most 0 | 0 | every corner | 0 | full-8, schematic |
| burst_overlap | both switches on, park into burst (ns), own row | at most 0 | 0 | every corner | 0 | full-8, schematic |
| powerdown_gates | gate drive left on after power-down (V), own row | at most 0.1 | 1.7e−7 | ff_hot, 85 C | 1.4e−7 | full-8, schematic |

The efficiency_stretch row asks for the extracted circuit; the figure above
is the schematic's, so that row is not met until the bridge is drawn. The
powerdown_current row covers the core only, because the sequencer's netlist
is not in the powerdown bench yet. The rows model_agreement, logic_bench,
logic_reset and flow_* have no bench yet and fail, as listed in
`signoff/pending`. The power bench measures after 6 settling cycles. Run **settle**
(`make settle`, 22 December 2026) with 30 moved efficiency up by 1.04
points and vds_on down by 0.53 point at tt, so the bench's settling is still
open (doc/design_review.rst, R6).
The margins of wake_bias (1.881 us against 2) and bias_startup (92.5%
against 90), both at ss_hot, are small and belong to the corner work that
comes next.

Other figures of run full-8 at tt: Ron 1.42 Ω (P) and 1.44 Ω (N), P minus N
delay 0.125 ns, largest HV |Vds| 3.36 V and |Vgs| 3.32 V, reference current
5.01 uA, vhv current before the first P quarter at most 6.3 mA.

![burst at tt](doc/burst_tt.png)

The plot (`make demo`, run **demo** of 22 December 2026) shows the burst
bench at tt: the wake-up from `out` idling high, the last three carrier
cycles with each switch turning on after the node has reached its rail, and
the motional current building up over the first 10 us.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's
machines (`signoff help`). Only its last line SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed is in `signoff/pending`,
which CI prints before each run.

## Commands

Set up (Debian; gnuplot is needed only by `make demo`):

    apt-get install -y tcl make gnuplot-nox

Run the tests and the whole sign-off, as CI does:

    make test

While working, one bench at one corner is `make sim BENCH=power CORNER=tt`.
`make demo` runs the burst bench at tt and writes `doc/burst_tt.png`.
`make settle` runs the power bench at tt with 30 settling cycles.
`make shunt UNITS=141` writes `ip/dashu_shunt_cap.spice`.

The tools `signoff`, `ngspice` and the IHP SG13G2 kit under `$PDK_ROOT`
come with the machine image and are not installed by CI.

## Run table

Every bench steps at most 0.5 ns and runs one ngspice thread. Minutes per
run are wall-clock times of single runs taken from run full-2, where two
runs share two cores.

| Bench | Steps | Simulated | Runs per sign-off | Minutes per run |
|---|---|---|---|---|
| power | pre-run of one cycle, then 6 cycles settling and 4 measured | 1.1 + 10.2 us | 28 (4 corners at their own vhv and at 3.0 V, 20 mismatch samples at tt) | 0.45 |
| wake | 4 cases: `out` high and low, `en` just after and just before a clock edge | 4 × 3 us | 4 | 0.38 |
| burst | whole circuit from `en`, about 32 carrier cycles | 34 us | 4 | 1.3 |
| powerdown | 7 cases: `en` low, and vdd lost with vhv held, each with the phases frozen in P, the park and a dead quarter, and vhv with no vdd | 7 × 5 us | 4 (at 85 C) | 0.9 |
| startup | fast and slow vhv ramps together | 14.5 us | 4 | 0.23 |

A whole `signoff run signoff/dashu.toml` took 3 min 39 s on 8 cores (run full-8)
and 12 min 1 s on 2 cores with `taskset -c 0,1` (run full-2), which is
24 core-minutes. Run full-2 was made just before the burst bench was given
its starting latch state, and its figures differ from full-8 only in
wake_first_zvs (10.24 us at every corner). The plan's budget of 2.5 min a power run and 8 min a burst
run is met with room, and the faults, not built yet, will add their own
runs.

## Layout of the project

| Path | Contents |
|---|---|
| ip/ | one subcircuit a block, and `dashu_core`, the hierarchy |
| benches/ | ngspice decks, the bench fixture, the sequencer's sources and the transducer model |
| scripts/ | Tcl measurement post scripts, the shunt array generator and the plot |
| tests/ | tcltest known-answer cases of the measurements, with their inputs in tests/cases/ |
| signoff/ | the configuration, a copy of the locked limits and the pending list |
| doc/ | the design review table, the design failures and the plot |

The block benches `benches/driver.sp`, `benches/shifter.sp` and
`benches/bias.sp` are run by hand and not in CI.
