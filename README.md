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
output stage, dashu_bridge (both switch arrays with the last stage of each
gate driver), is drawn in Magic and simulated on its extracted netlist. The
sequencer and its real-number model are not built yet. Until then, the
benches drive the phases and the enable from kit buffers in the sequencer's
order: the park (N switch on), one dead quarter, then P.

```
                 vdd domain                    vhv domain
 bias_en ──► dashu_enable_shifter ── en_hv ──┬──► dashu_bias ── vbp ──┐
                                             └──► driver NANDs        │
 phase_p ──► dashu_level_shifter (P) ◄───────────────────────────────┤
                  └─► dashu_driver_high ── drive_p ─┐                 │
 phase_n ──► dashu_level_shifter (N) ◄───────────────────────────────┘
                  └─► dashu_driver_low ─── drive_n ─┤
                    dashu_bridge (drawn): final stages ─ gp, gn ─ switches ── out ──┬── dashu_shunt_cap
                                                                                    └── transducer (bench model)
```

## Results

Run **drawn-8** is the whole `.ci/run` of 22 December 2026 on 8 cores, in a
clean clone: `signoff run signoff/dashu_bridge.toml`, which ends SIGNOFF
PASS, then `signoff run signoff/dashu.toml`, which ends SIGNOFF OPEN with
every failed item on the pending list. In the second, dashu_bridge is its
capacitance-only extraction (fingers merged, see below) and every other
block is schematic with its wire estimates. Worst means the worst of the
specification's corners (tt, ss_cold, ss_hot, ff_hot) for that row.

| Row | Figure | Limit | Worst | Where | tt | Run |
|---|---|---|---|---|---|---|
| function_typical | zero-voltage cycles of the last 8 | at least 8 | 8 | tt | 8 | drawn-8, extracted bridge |
| function | zero-voltage cycles of the last 8 | at least 8 | 8 | every corner | 8 | drawn-8, extracted bridge |
| efficiency | efficiency at vhv 3.0 V (%) | at least 70 | 94.73 | ss_hot | 95.34 | drawn-8, extracted bridge |
| efficiency (dashu_bridge.toml) | the same in the bridge's own configuration (%) | at least 70 | 94.73 | ss_hot | 95.37 | drawn-8, extracted bridge |
| output_power | fundamental power in Rm at vhv 3.0 V (mW) | at least 11 | 13.50 | ss_hot | 13.76 | drawn-8, extracted bridge |
| third_harmonic | third harmonic of `out` (dBc) | at most −12 | −14.29 | ff_hot | −14.50 | drawn-8, extracted bridge |
| zvs | turn-on Vds (% of vhv) | at most 10 | 4.008 | ss_hot | 3.214 | drawn-8, extracted bridge |
| zvs_mismatch | turn-on Vds, 20 mismatch samples at tt and ss_hot (% of vhv) | at most 10 | 4.026 | ss_hot | 3.219 | drawn-8, extracted bridge |
| wake_bias | enable to reference within 5% (us) | at most 2 | 0.540 | ss_hot | 0.304 | drawn-8, extracted bridge |
| wake_first_edge | enable to first edge of `out` (us) | at most 2 | 1.536 | ss_hot | 1.534 | drawn-8, extracted bridge |
| wake_first_zvs | enable to first zero-voltage cycle (us) | at most 25 | 11.26 | ss_cold | 10.24 | drawn-8, extracted bridge |
| powerdown_current | current with enable low, core only (uA) | at most 10 | 0.0530 | ff_hot, 85 C | 0.0143 | drawn-8, extracted bridge |
| supply_power | total power at vhv 3.3 V (mW) | at most 40 | 17.47 | tt | 17.47 | drawn-8, extracted bridge |
| bias_startup | reference 2 us after the supply ramp (%) | at least 90 | 99.999 | ss_hot | 100.0 | drawn-8, extracted bridge |
| efficiency_stretch | efficiency at tt (%), stretch row | at least 80 | 95.48 | tt | 95.48 | drawn-8, extracted bridge |
| wake_overlap | both switches on at wake-up (ns), own row | at most 0 | 0 | every corner | 0 | drawn-8, extracted bridge |
| burst_overlap | both switches on, park into burst (ns), own row | at most 0 | 0 | every corner | 0 | drawn-8, extracted bridge |
| powerdown_gates | gate drive left on after power-down (V), own row | at most 0.1 | 1.3e−7 | ff_hot, 85 C | 8.6e−8 | drawn-8, extracted bridge |
| skew_mismatch | P minus N delay, 20 mismatch samples at tt and ss_hot (ns), own row | −4 to 4 | −0.080 | ss_hot | −0.069 to 0.015 | drawn-8, extracted bridge |

The efficiency row of signoff/dashu_bridge.toml runs the power bench with
only the bridge listed and the other blocks included as schematic, and that
configuration also holds the bridge's DRC, LVS and its fault. The
powerdown_current row covers the core only, because the sequencer's netlist
is not in the powerdown bench yet. The rows model_agreement, logic_bench, logic_reset and flow_* have no
bench yet and fail, as listed in `signoff/pending`. The planted faults
fault_shunt_units (spec:zvs), fault_startup_cut (spec:wake_bias) and
fault_bridge_finger (lvs) are all caught in run drawn-8.

Other figures of run drawn-8 at tt: Ron 1.42 Ω (P) and 1.44 Ω (N), P minus N
delay −0.031 ns, largest HV |Vds| 3.30 V and |Vgs| 3.31 V in the power bench
and 3.61 V |Vds| in the burst bench at ff_hot, reference current 5.06 uA,
vhv current before the first P quarter at most 6.4 mA.

![burst at tt](doc/burst_tt.png)

The plot (`make demo`, run **demo-drawn** of 22 December 2026, extracted
bridge) shows the burst bench at tt: the wake-up from `out` idling high, the
last three carrier cycles with each switch turning on after the node has
reached its rail, and the motional current building up over the first
10 us.

### Extracted against schematic

The power bench of signoff/dashu.toml at each corner's own vhv, with the
bridge as its merged extraction (run bench-final) and as its schematic
(run schematic-final, `--schematic`), both 22 December 2026 with
`--samples 0`. The schematic of the drawn cell has no wire estimates; the
extraction adds the wiring capacitance below.

| Figure | tt, extracted | tt, schematic | ss_hot, extracted | ss_hot, schematic |
|---|---|---|---|---|
| efficiency_pct | 95.48 | 95.37 | 94.73 | 94.64 |
| vds_on_pct | 3.214 | 3.293 | 4.008 | 4.069 |
| skew_ns | −0.031 | 0.127 | −0.046 | 0.180 |
| delay_p_ns | 2.997 | 3.113 | 3.740 | 3.904 |
| delay_n_ns | 3.028 | 2.986 | 3.787 | 3.724 |

| Net | Wiring capacitance added by the extraction |
|---|---|
| out | 1.31 pF (0.79 pF of it to vhv, 0.23 pF to vss, 0.21 pF to gp) |
| gp | 0.86 pF |
| gn | 0.30 pF |

With the extraction the P path is about 0.12 ns faster and the N path
0.04 to 0.06 ns slower, so the skew changes sign but stays within 0.2 ns,
and efficiency is 0.1 point higher and vds_on 0.06 to 0.08 point lower. The
extracted netlist carries the drawn junction areas where the schematic has
the kit's estimate from the finger count; which of the differences causes
the shifts has not been traced. Magic extracts the 572 fingers one by one; `make extracted` merges
the parallel ones into six devices, as LVS does, because a power run on the
unmerged netlist takes 6 min instead of 42 s. At tt and vhv 3.0 V the two
netlists agree within 0.03 point of efficiency and 0.01 point of vds_on
(runs merged-tt and fingers-tt, doc/failures.rst).

### Layout

![dashu_bridge](doc/dashu_bridge_layout.png)

The picture is written by `make layout-png`.

`layout/dashu_bridge.tcl` draws the cell from the kit's sg13_hv device
generators (`make layout`, into build/layout). The P array (top, 42 units of
ten 10 um fingers) and the N array (bottom, 13 units) share one unit, pitch
and comb of TopMetal1 buses, mirrored about the `out` bus, each inside a
guard ring to its own supply. Each final inverter sits at the left of its
array and feeds the gate spine at its middle. The cell is 12,535 um², with
zero DRC errors in the kit's KLayout deck and LVS matched (run drawn-8). The
buses' hand estimate of resistance is in doc/design_review.rst (L1): the
worst path is 6.6% of Ron.

### Crossings

Each block's shortest bench ran once at the 14 crossings of the
specification's ranges (`make crossings`, run crossings-final of 22 December
2026, schematic bridge). Every figure met its limit or budget;
doc/crossings.rst holds the table.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's
machines (`signoff help`). Only its last line SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed is in `signoff/pending`,
which CI prints before each run. There are two configurations, and CI runs
both: signoff/dashu_bridge.toml (kind analog) judges the drawn output stage
alone, with DRC, LVS, its extraction and the efficiency row, and
signoff/dashu.toml judges every row of the specification on the whole
circuit with the extracted bridge.

## Commands

Set up (Debian; gnuplot is needed only by `make demo` and xvfb only by
`make layout-png`):

    apt-get install -y tcl make gnuplot-nox xvfb

Run the tests and the whole sign-off, as CI does:

    make test

While working, one bench at one corner is `make sim BENCH=power CORNER=tt`.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws dashu_bridge into build/layout with Magic |
| `make extracted` | extracts it with `signoff extract` and merges the parallel fingers into build/merged |
| `make layout-png` | writes doc/dashu_bridge_layout.png (needs Debian's xvfb) |
| `make demo` | runs the burst bench at tt and writes doc/burst_tt.png (needs gnuplot) |
| `make settle CORNER=tt` | the power bench from the ideal state with 30 settling cycles, the reference for its own start |
| `make crossings` | each block's shortest bench at the 14 crossings, then doc/crossings.rst; outside CI |
| `make shunt UNITS=141` | writes ip/dashu_shunt_cap.spice |

The tools `signoff`, `ngspice`, `magic` and the IHP SG13G2 kit under
`$PDK_ROOT` come with the machine image and are not installed by CI.

## Run table

Every bench steps at most 0.5 ns and runs one ngspice thread. Minutes per
run are wall-clock times of single runs in run drawn-2, where two runs share
two cores, taken from each run folder's files. The power bench runs the
bridge as its merged extraction.

| Bench | Steps | Simulated | Runs per CI | Minutes per run |
|---|---|---|---|---|
| power | pre-run of five cycles from the stated state, then three settling and four measured from the fitted one | 5.1 + 7.2 us | 48 in dashu.toml (4 corners at their own vhv and at 3.0 V, 20 mismatch samples each at tt and ss_hot), 4 in dashu_bridge.toml, 4 for fault_shunt_units | 0.62 (at most 0.78) |
| wake | 4 cases: `out` held high and low, `en` just after and just before a clock edge | 4 × 3 us | 4, and 4 for fault_startup_cut | 0.47 |
| burst | whole circuit from `en`, about 32 carrier cycles | 34 us | 4 | 1.6 |
| powerdown | 7 cases: `en` low, and vdd lost with vhv held, each with the phases frozen in P, the park and a dead quarter, and vhv with no vdd | 7 × 5 us | 4 (at 85 C) | 1.2 |
| startup | fast and slow vhv ramps together | 14.5 us | 4 | 0.47 |

The whole `.ci/run` in a clean clone (drawing, extraction, unit tests and
both configurations with their three faults) took 8 min 16 s on 8 cores
(run drawn-8) and 27 min 16 s on 2 cores with `taskset -c 0,1` (run
drawn-2), about 53 core-minutes, and both gave the same figures. The plan's
budget of 2.5 min a power run and 8 min a burst run holds with room.

## Runs

Every run named in this README and in doc/ was made on 22 December 2026.

| Run | Command |
|---|---|
| drawn-8 | `bash .ci/run` in a clean clone with an empty HOME, 8 cores |
| drawn-2 | the same under `taskset -c 0,1` |
| bench-final | `signoff sim signoff/dashu.toml power --corner tt` and `ss_hot`, `--samples 0` |
| schematic-final | the same with `--schematic` |
| settle-final | `make settle CORNER=tt` and `CORNER=ss_hot` |
| crossings, crossings-final | `make crossings`, before and after the wake bench's hold and the reference rework |
| demo-drawn | `make demo` |
| merged-tt, fingers-tt | `signoff sim signoff/dashu_bridge.toml power --corner tt --samples 0`, on the merged extraction and on Magic's netlist of single fingers, before the reference rework |
| r13-corners | the power bench and its 30-cycle variant (as `make settle`) at ss_cold and ff_hot, `--samples 0`, schematic bridge, before the reference rework |
| r14 | the power bench in copies with one load value changed (Cm 275, 280, 290, 295 pF, Rm 30.5 and 33 Ω, C0 1.36 and 1.42 nF), `signoff sim` at tt and ss_hot, schematic bridge, before the reference rework |
| r14-mismatch | `signoff sim signoff/dashu.toml power --corner ss_hot` with its 20 samples, schematic bridge, before the reference rework |
| shunt-166 | a copy with `make shunt UNITS=166`, `signoff sim` of the power bench at tt and ss_hot with 20 samples each, before the reference rework |

## Layout of the project

| Path | Contents |
|---|---|
| ip/ | one subcircuit a block, and `dashu_core`, the hierarchy |
| layout/ | the Magic script of dashu_bridge, its picture script and the finger merge |
| benches/ | ngspice decks, the bench fixture, the sequencer's sources and the transducer model |
| scripts/ | Tcl measurement post scripts, the shunt array generator, the plot and the crossings table |
| tests/ | tcltest known-answer cases of the measurements with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | both configurations, copies of the locked limits and the pending list |
| crossings/ | the crossings configuration, kept out of signoff/ so that CI does not run it |
| doc/ | the design review, the design failures, the crossings table and the plots |

The block benches `benches/driver.sp`, `benches/shifter.sp` and
`benches/bias.sp` are run by hand and not in CI.
