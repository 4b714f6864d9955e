# Dashu

Dashu is an inductorless class DE half-bridge on IHP SG13G2 that drives a
piezoelectric therapy transducer for a wearable pulsed-ultrasound chip. A
PMOS and an NMOS switch on the 3.3 V supply (vhv) drive the switch node
`out` at 0.982 MHz, a quarter of a 3.928 MHz clock. The transducer's motional
branch looks inductive at the carrier, so with the on-chip shunt array the
node swings to each rail during the dead quarter and every switch turns on at
close to zero volts. The control side is on the 1.2 V supply (vdd): a
SystemVerilog sequencer makes the two phases, gates the bursts and orders the
wake-up, and level shifters with a reference of their own move its signals
to vhv.

Every analog block is a transistor-level SPICE subcircuit on the kit. The
output stage, dashu_bridge (both switch arrays with the last stage of each
gate driver), is drawn in Magic and simulated on its extracted netlist. The
sequencer (ip/dashu_sequencer.sv) goes through the kit's stock OpenROAD flow,
is co-simulated in ngspice with d_cosim and Icarus in the wake and burst
benches, and is simulated as its synthesised netlist on the kit's
transistor-level cells in the powerdown bench. A real-number SystemVerilog
model (model/dashu_model.sv), parameterised at each corner from block
simulations, runs the 1 kHz burst trains that transistors cannot. The
datasheet is doc/datasheet.rst.

```
            vdd domain                                  vhv domain
 clk, rst_n, en,        ┌─ bias_en ──► dashu_enable_shifter ── en_hv ──┬──► dashu_bias ── vbp ──┐
 on_cycles, off_cycles ─┤                                              └──► driver NANDs        │
 dashu_sequencer (SV) ──┼─ phase_p ──► dashu_level_shifter (P) ◄────────────────────────────────┤
                        │                 └─► dashu_driver_high ── drive_p ─┐                   │
                        └─ phase_n ──► dashu_level_shifter (N) ◄────────────────────────────────┘
                                          └─► dashu_driver_low ─── drive_n ─┤
                    dashu_bridge (drawn): final stages ─ gp, gn ─ switches ── out ──┬── dashu_shunt_cap
                                                                                    └── transducer (bench model)
```

## Results

Run **seq-8** is the whole `.ci/run` of 22 December 2026 on 8 cores, in a
clean clone: `signoff run signoff/dashu_bridge.toml`, which ends SIGNOFF
PASS, then `signoff run signoff/dashu.toml`, which ends SIGNOFF OPEN with
one failed item, the own row powerdown_sequencer, on the pending list. In the
second, dashu_bridge is its capacitance-only extraction (fingers merged, see
below), every other analog block is schematic with its wire estimates, and
the sequencer is co-simulated (wake, burst) or transistor-level
(powerdown). Worst means the worst of the specification's corners (tt,
ss_cold, ss_hot, ff_hot) for that row.

| Row | Figure | Limit | Worst | Where | tt |
|---|---|---|---|---|---|
| function_typical | zero-voltage cycles of the last 8 | at least 8 | 8 | tt | 8 |
| function | zero-voltage cycles of the last 8 | at least 8 | 8 | every corner | 8 |
| efficiency | efficiency at vhv 3.0 V (%) | at least 70 | 94.73 | ss_hot | 95.34 |
| efficiency (dashu_bridge.toml) | the same in the bridge's own configuration (%) | at least 70 | 94.73 | ss_hot | 95.37 |
| output_power | fundamental power in Rm at vhv 3.0 V (mW) | at least 11 | 13.50 | ss_hot | 13.76 |
| third_harmonic | third harmonic of `out` (dBc) | at most −12 | −14.29 | ff_hot | −14.50 |
| zvs | turn-on Vds (% of vhv) | at most 10 | 4.008 | ss_hot | 3.214 |
| zvs_mismatch | turn-on Vds, 20 mismatch samples at tt and ss_hot (% of vhv) | at most 10 | 4.026 | ss_hot | 3.18 to 3.22 |
| wake_bias | enable to reference within 5% (us) | at most 2 | 0.540 | ss_hot | 0.305 |
| wake_first_edge | enable to first edge of `out` (us) | at most 2 | 1.536 | ss_hot | 1.533 |
| wake_first_zvs | enable to first zero-voltage cycle (us) | at most 25 | 11.20 | ss_cold | 10.18 |
| powerdown_current | current with enable low, core and sequencer (uA) | at most 10 | 1.112 | ff_hot, 85 C | 0.324 |
| supply_power | total power at vhv 3.3 V (mW) | at most 40 | 17.47 | tt | 17.47 |
| bias_startup | reference 2 us after the supply ramp (%) | at least 90 | 99.999 | ss_hot | 100.0 |
| model_agreement | model efficiency against the transistors (points) | at most 3 | 0.15 | tt | 0.15 |
| logic_bench | failures of the sequencer's self-checking bench | 0 | 0 | no corner | |
| logic_reset | sequencer outputs unknown after reset | 0 | 0 | no corner | |
| flow_setup | setup slack, routed, slow and fast, 5% derate (ns) | at least 0 | 1.663 | no corner | |
| flow_hold | hold slack, the same (ns) | at least 0 | 0.110 | no corner | |
| flow_violations | routing DRC and antenna violations | 0 | 0 | no corner | |
| flow_derate | derate applied early and late (%) | at least 5 | 5 | no corner | |
| efficiency_stretch | efficiency at tt (%), stretch row | at least 80 | 95.48 | tt | 95.48 |
| wake_overlap | both switches on at wake-up (ns), own row | at most 0 | 0 | every corner | 0 |
| burst_overlap | both switches on, park into burst (ns), own row | at most 0 | 0 | every corner | 0 |
| powerdown_gates | gate drive left on after power-down (V), own row | at most 0.1 | 1.3e−7 | ff_hot, 85 C | 8.6e−8 |
| powerdown_sequencer | sequencer's share of the power-down current (uA), own row | at most 0.5 | **1.057, unmet** | ff_hot, 85 C | 0.309 |
| powerdown_clock | the running clock's part of that share (uA), own row | at most 0.5 | 0.286 | ff_hot, 85 C | 0.193 |
| skew_mismatch | P minus N delay, 20 mismatch samples at tt and ss_hot (ns), own row | −4 to 4 | −0.080 | ss_hot | −0.069 to 0.015 |
| model_vds_on | turn-on Vds in the model (% of vhv), own row | at most 10 | 4.041 | ss_hot | 3.149 |

The efficiency row of signoff/dashu_bridge.toml runs the power bench with
only the bridge listed and the other blocks included as schematic, and that
configuration also holds the bridge's DRC, LVS and its fault. The
powerdown_current row adds the core's worst case to the sequencer's worst
idle share. The sequencer's share is above the plan's budget of 0.5 uA at
ff_hot after three recorded attempts (1.502, 1.105 and 1.057 uA in runs
pd-seq-1 to pd-seq-3), because its 19 flops alone leak about 0.38 uA there
and the synchroniser's clock adds 0.29 uA. It stays in `signoff/pending` with
its best figure; meeting it needs the sequence state power-gated in
power-down (design review Q2). The specification's 10 uA holds with a wide
margin. The planted faults fault_shunt_units (spec:zvs),
fault_shunt_units_model (spec:model_vds_on), fault_startup_cut
(spec:wake_bias), fault_clock_gate (spec:powerdown_clock) and
fault_bridge_finger (lvs) are all caught in run seq-8.

The sequencer's own supply power in a burst is left out of the power bench's
total: 3.02 uW at tt and 2.30 uW at ss_hot on its transistor-level netlist
(runs seqpower-tt and seqpower-ss_hot), which moves efficiency by 0.017 and
0.015 point. The powerdown bench simulates yosys's netlist of the sequencer,
not the routed one, which adds hold, clock-tree and port buffers (design
review Q6).

Other figures of run seq-8 at tt: Ron 1.42 Ω (P) and 1.44 Ω (N), P minus N
delay −0.031 ns, largest HV |Vds| 3.30 V and |Vgs| 3.31 V in the power bench
and 3.61 V |Vds| in the burst bench at ff_hot, reference current 5.06 uA.
The model gives 95.63% against the transistors' 95.48% at tt and, over a
1 kHz train at 20% duty, 3.55 mW average supply power, 3.30 mW average
fundamental power in Rm and the first zero-voltage cycle 8.66 us after each
burst's first edge.

![burst at tt](doc/burst_tt.png)

The plot (`make demo`, run **demo-drawn** of 22 December 2026, extracted
bridge, before the sequencer was co-simulated) shows the burst bench at tt:
the wake-up from `out` idling high, the last three carrier cycles with each
switch turning on after the node has reached its rail, and the motional
current building up over the first 10 us. The datasheet's plots are from
run seq-8.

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
circuit with the extracted bridge, the model, the sequencer's logic bench and
its stock flow.

## Commands

Set up (Debian; gnuplot is needed only by `make demo` and `make datasheet`,
and xvfb only by `make layout-png`):

    apt-get install -y tcl tcllib make gnuplot-nox xvfb

Run the tests and the whole sign-off, as CI does:

    make test

While working, one bench at one corner is `make sim BENCH=power CORNER=tt`.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws dashu_bridge into build/layout with Magic |
| `make extracted` | extracts it with `signoff extract` and merges the parallel fingers into build/merged |
| `make layout-png` | writes doc/dashu_bridge_layout.png (needs Debian's xvfb) |
| `make cells` | an Icarus copy of the kit's cell models, without their specify blocks |
| `make cosim` | the sequencer compiled for d_cosim, one copy and four |
| `make sequencer` | the sequencer synthesised onto the kit's cells and its transistor netlist |
| `make logic` | the sequencer's Icarus testbench and reset test |
| `make flow` | the sequencer through the stock OpenROAD flow (build/flow); `make flow-png` draws it |
| `make sequencer-power CORNER=tt` | the sequencer's supply power in a burst, outside CI |
| `make demo` | runs the burst bench at tt and writes doc/burst_tt.png (needs gnuplot) |
| `make model-plot` | the model bench at tt and doc/model_train_tt.png |
| `make datasheet-schematic`, `make datasheet` | the power bench with the schematic bridge at each corner, then doc/datasheet.rst and its plots from build/signoff |
| `make settle CORNER=tt` | the power bench from the ideal state with 30 settling cycles, the reference for its own start |
| `make crossings` | each block's shortest bench at the 14 crossings, then doc/crossings.rst; outside CI |
| `make shunt UNITS=141` | writes ip/dashu_shunt_cap.spice |

The tools `signoff`, `ngspice` (with its Icarus library for d_cosim),
`magic`, `iverilog`, `yosys`, `openroad`, `klayout`, the stock flow under
`$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT` come with the machine
image and are not installed by CI, which checks that they are there.

## Run table

Every bench steps at most 0.5 ns and runs one ngspice thread. Minutes per
run are wall-clock times of single runs in run seq-8, where eight runs share
eight cores, taken from each run folder's files. The power bench runs the
bridge as its merged extraction.

| Bench | Steps | Simulated | Runs per CI | Minutes per run |
|---|---|---|---|---|
| power | pre-run of five cycles from the stated state, then three settling and four measured from the fitted one | 5.1 + 7.2 us | 48 in dashu.toml (4 corners at their own vhv and at 3.0 V, 20 mismatch samples each at tt and ss_hot), 4 in dashu_bridge.toml, 4 for fault_shunt_units | 0.56 (at most 0.60) |
| wake | 4 cases in one transient: `out` held high and low, `en` just after and just before a clock edge, four co-simulated sequencers | 3 us | 4, and 4 for fault_startup_cut | 0.69 |
| burst | whole circuit from `en` with the co-simulated sequencer, about 32 carrier cycles | 34 us | 4 | 1.95 |
| powerdown | command: 7 core cases (`en` low, and vdd lost with vhv held, phases frozen in P, the park and a dead quarter, and vhv with no vdd), then the transistor-level sequencer reset with `en` low, clock running and stopped | 7 × 5 us + 2 × 1.32 us | 4 (at 85 C), and 4 for fault_clock_gate | 2.64 |
| startup | fast and slow vhv ramps together | 14.5 us | 4 | 0.30 |
| model | command: switch, array and drive decks, the model's steady state and 1 kHz train in Icarus, and the transistor power run | | 4, and 4 for fault_shunt_units_model | 1.94 |
| logic | command: Icarus testbench and reset test on the RTL and the synthesised netlist | | 1 | 0.15 |
| flow | command: the stock OpenROAD flow on the sequencer | | 1 | 1.20 |

The whole `.ci/run` in a clean clone (drawing, extraction, synthesis, unit
tests and both configurations with their five faults) took 14 min 52 s on
8 cores (run seq-8, 84 core-minutes) and 47 min 42 s on 2 cores with
`taskset -c 0,1` (run seq-2), and both gave the same figures. The plan's budget of 2.5 min a power run and
8 min a burst run holds with room.

## Runs

Every run named in this README and in doc/ was made on 22 December 2026.

| Run | Command |
|---|---|
| seq-8 | `bash .ci/run` in a clean clone with an empty environment and HOME, 8 cores |
| seq-2 | the same under `taskset -c 0,1` |
| pd-seq-1, pd-seq-2, pd-seq-3 | `signoff sim signoff/dashu.toml powerdown --corner ff_hot` with the first sequencer, the down-counting one, and the down-counting one mapped for low leakage |
| seqpower-tt, seqpower-ss_hot | `make sequencer-power CORNER=tt` and `CORNER=ss_hot`, with the first sequencer |
| datasheet-schematic | `make datasheet-schematic` |
| drawn-8, drawn-2 | `bash .ci/run` before the sequencer and the model, 8 and 2 cores |
| bench-final | `signoff sim signoff/dashu.toml power --corner tt` and `ss_hot`, `--samples 0` |
| schematic-final | the same with `--schematic` |
| settle-final | `make settle CORNER=tt` and `CORNER=ss_hot` |
| crossings, crossings-final | `make crossings`, before and after the wake bench's hold and the reference rework |
| demo-drawn | `make demo`, before the sequencer was co-simulated |
| merged-tt, fingers-tt | `signoff sim signoff/dashu_bridge.toml power --corner tt --samples 0`, on the merged extraction and on Magic's netlist of single fingers, before the reference rework |
| r13-corners | the power bench and its 30-cycle variant (as `make settle`) at ss_cold and ff_hot, `--samples 0`, schematic bridge, before the reference rework |
| r14 | the power bench in copies with one load value changed (Cm 275, 280, 290, 295 pF, Rm 30.5 and 33 Ω, C0 1.36 and 1.42 nF), `signoff sim` at tt and ss_hot, schematic bridge, before the reference rework |
| r14-mismatch | `signoff sim signoff/dashu.toml power --corner ss_hot` with its 20 samples, schematic bridge, before the reference rework |
| shunt-166 | a copy with `make shunt UNITS=166`, `signoff sim` of the power bench at tt and ss_hot with 20 samples each, before the reference rework |

## Layout of the project

| Path | Contents |
|---|---|
| ip/ | one subcircuit a block, `dashu_core` (the hierarchy) and the sequencer's RTL |
| layout/ | the Magic script of dashu_bridge, its picture script and the finger merge |
| model/ | the real-number model of the core and its load |
| flow/ | the stock flow's configuration, constraints and hooks for the sequencer, and its script |
| benches/ | ngspice decks, the bench fixture, the co-simulation wrapper, the transducer model, the model's characterisation decks and the sequencer's Icarus benches (benches/logic/) |
| scripts/ | Tcl measurement post scripts and command benches, synthesis, the shunt array generator, the datasheet generator and plots, the crossings table |
| tests/ | tcltest known-answer cases of the measurements and the model with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | both configurations, copies of the locked limits and the pending list |
| crossings/ | the crossings configuration, kept out of signoff/ so that CI does not run it |
| doc/ | the datasheet and its template, the design review, the design failures, the crossings table and the plots |

The block benches `benches/driver.sp`, `benches/shifter.sp` and
`benches/bias.sp` are run by hand and not in CI.
