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
to vhv. Between the two, a duty-ratio trim (dashu_on_trim, one copy per
phase) lengthens both on-times by a static code, `on_trim[2:0]`, in steps of
about 12.7 ns, so the host can set one code for a transducer whose resonance
lies above the stated one.

Every analog block is a transistor-level SPICE subcircuit on the kit. The
output stage, dashu_bridge (both switch arrays with the last stage of each
gate driver), is drawn in Magic and simulated on its extracted netlist. The
sequencer (ip/dashu_sequencer.sv) goes through the kit's stock OpenROAD flow,
is co-simulated in ngspice with d_cosim and Icarus in the wake and burst
benches, and is simulated as its routed netlist on the kit's transistor-level
cells in the powerdown bench. It sits on a supply of its own, `vdd_seq`,
which dashu_power_switch turns off in power-down, with its reset held and its
phases isolated until the supply is back. A real-number SystemVerilog model
(model/dashu_model.sv), parameterised at each corner from block simulations
and driven by the sequencer's RTL, runs the 1 kHz burst trains that
transistors cannot. The datasheet is doc/datasheet.rst.

```
              always-on vdd                                  vhv domain
 en, rst_n ─► dashu_power_switch ─ bias_en ──► dashu_enable_shifter ── en_hv ──┬──► dashu_bias ── vbp ──┐
              │ header ── vdd_seq, rst_seq_n                                   └──► driver NANDs        │
              ▼                                                                                         │
 clk, counts ─► dashu_sequencer (SV, on vdd_seq) ─ phase_p, phase_n ─► isolation in dashu_power_switch   │
 on_trim ──────────► dashu_on_trim ×2, break before make (vdd) ◄── phase_p, phase_n                     │
                                   trim_p ───► dashu_level_shifter (P) ◄────────────────────────────────┤
                                                  └─► dashu_driver_high ── drive_p ─┐                   │
                                   trim_n ───► dashu_level_shifter (N) ◄────────────────────────────────┘
                                                  └─► dashu_driver_low ─── drive_n ─┤
                    dashu_bridge (drawn): final stages ─ gp, gn ─ switches ── out ──┬── dashu_shunt_cap
                                                                                    └── transducer (bench model)
```

## Set-up

In a fresh shell on the project's machine, from a clone, the burst demo with
its plot and the tests with the whole sign-off are:

    make demo
    make test

`make test` is what CI runs (.ci/run). Both install Debian's Tcl, tcllib and
(for the plot) gnuplot where they are missing, and find the IHP SG13G2 kit
under /opt/pdk and the stock OpenROAD flow under /opt/orfs/flow unless
PDK_ROOT and FLOW_HOME name others. The tools `signoff`, `ngspice` (with its
Icarus library for d_cosim), `magic`, `iverilog`, `yosys`, `openroad` and
`klayout` come with the machine image; .ci/run checks that they are there.
Both commands ran in a fresh clone with an empty environment apart from
PDK_ROOT and PATH and an empty HOME (runs demo-doc and doc-8).

## Results

Run **split-8** is the whole `.ci/run` of 23 December 2026 on 8 cores, in a
clean clone with an empty HOME: `signoff run signoff/dashu_bridge.toml`, then
`signoff run signoff/dashu.toml`, which both end SIGNOFF PASS. signoff/pending
holds the array, which is not built, and the two time budgets that CI still
misses (see the run table). Since then it also holds state_upsets, the
sequencer's state through the recorded internal supply, which is not built
yet. Run **pkg-6** is the whole `.ci/run` of the commit that put the wake
bench on the stated package and held N at a burst's end, in a clean clone
with the same environment, on six cores (2 to 7) beside run pkg-2 on the
other two. Both configurations end SIGNOFF PASS there, dashu.toml with its
52 rows met and its six faults caught. The rows that this commit adds
(wake_vss_bounce, wake_vdd_inside, wake_vhv_inside and model_train_end_edge)
are taken from run pkg-6; the others are still listed from run split-8. In the second, dashu_bridge is its capacitance-only
extraction (fingers merged, see below), every other analog block is
schematic with its wire estimates (the view "bridge extracted"), and the
sequencer is co-simulated (wake, burst) or its routed netlist on
transistors (powerdown). Worst means the worst of the specification's
corners (tt, ss_cold, ss_hot, ff_hot) for that row.

The release runs `signoff run signoff/dashu_bridge.toml --release` and
`signoff run signoff/dashu.toml --release` (runs release-bridge and
release-dashu, 23 December 2026, in a working tree with the locked limits
beside it, so that the lock check compared them) both end SIGNOFF PASS, the
second with its 34 rows met and its four faults caught. They took 83 s and
26 min 39 s on six cores. They were made before the trim, and no release run
has been made since.

| Row | Figure | Limit | Worst | Where | tt |
|---|---|---|---|---|---|
| function_typical | zero-voltage cycles of the last 8 | at least 8 | 8 | tt | 8 |
| function | zero-voltage cycles of the last 8 | at least 8 | 8 | every corner | 8 |
| efficiency | efficiency at vhv 3.0 V (%) | at least 70 | 94.75 | ss_hot | 95.36 |
| efficiency (dashu_bridge.toml) | the same in the bridge's own configuration (%) | at least 70 | 94.75 | ss_hot | 95.37 |
| output_power | fundamental power in Rm at vhv 3.0 V (mW) | at least 11 | 13.50 | ss_hot | 13.75 |
| third_harmonic | third harmonic of `out` (dBc) | at most −12 | −14.30 | ff_hot | −14.51 |
| zvs | turn-on Vds (% of vhv) | at most 10 | 4.008 | ss_hot | 3.221 |
| zvs_mismatch | turn-on Vds, 20 mismatch samples at tt and ss_hot (% of vhv) | at most 10 | 4.030 | ss_hot | 3.20 to 3.24 |
| wake_bias | enable to reference within 5% (us) | at most 2 | 0.581 | ss_hot | 0.326 |
| wake_first_edge | enable to first edge of `out` (us) | at most 2 | 1.593 | ss_hot | 1.562 |
| wake_first_zvs | enable to first zero-voltage cycle (us) | at most 25 | 11.21 | ss_hot | 10.19 |
| powerdown_current | current with enable low, core and sequencer (uA) | at most 10 | 0.204 | ff_hot, 85 C | 0.051 |
| supply_power | total power at vhv 3.3 V (mW) | at most 40 | 17.47 | tt | 17.47 |
| bias_startup | reference 2 us after the supply ramp (%) | at least 90 | 99.999 | ss_hot | 100.0 |
| model_agreement | model efficiency against the transistors (points) | at most 3 | 0.12 | tt | 0.12 |
| logic_bench | failures of the sequencer's self-checking bench | 0 | 0 | no corner | |
| logic_reset | sequencer outputs unknown after reset | 0 | 0 | no corner | |
| flow_setup | setup slack, routed, slow and fast, 5% derate (ns) | at least 0 | 200.457 | no corner | |
| flow_hold | hold slack, the same (ns) | at least 0 | 0.130 | no corner | |
| flow_violations | routing DRC and antenna violations | 0 | 0 | no corner | |
| flow_derate | derate applied early and late (%) | at least 5 | 5 | no corner | |
| efficiency_stretch | efficiency at tt (%), stretch row | at least 80 | 95.50 | tt | 95.50 |
| powerdown_sequencer | sequencer's share of the power-down current (uA), own row | at most 0.5 | 0.060 | ff_hot, 85 C | 0.022 |
| powerdown_clock | the running clock's part of that share (uA), own row | at most 0.5 | 0.016 | ff_hot, 85 C | 0.013 |
| header_drop | vdd less `vdd_seq` while the sequencer wakes (mV), own row | at most 50 | 29.9 | ss_cold | |
| header_drop_hot | the same at 85 C (mV), own row | at most 50 | 38.4 | ss_cold and ss_hot, 85 C | 26.3 |
| release_delay | enable to the sequencer's reset release (ns), own row | at most 100 | 54.1 | ss_hot | 25.9 |
| wake_overlap | both switches on at wake-up (ns), own row | at most 0 | 0 | every corner | 0 |
| wake_vss_bounce | vss inside against the board's ground, wake-up through the package (V), own row | at most 0.25 | 0.212 | ff_hot | 0.169 |
| wake_vdd_inside | vdd less vss inside at any instant, share of vdd, the same (%), own row | at least 75 | 82.03 | ff_hot | 83.79 |
| wake_vhv_inside | vhv less vss inside against vhv, the same (%), own row | at most 10 | 7.906 | ff_hot | 7.786 |
| burst_overlap | both switches on, park into burst and a reset in a P quarter (ns), own row | at most 0 | 0 | every corner | 0 |
| burst_reset_excursion | `out` beyond a rail during the park that follows that reset (V), own row | at most 0.3 | 0.055 | ss_hot | 0.044 |
| powerdown_gates | gate drive left on after power-down (V), own row | at most 0.1 | 1.3e−7 | ff_hot, 85 C | 8.5e−8 |
| skew_mismatch | P minus N delay, 20 mismatch samples at tt and ss_hot (ns), own row | −4 to 4 | −0.072 | ss_hot | −0.063 to 0.007 |
| model_vds_on | turn-on Vds in the model (% of vhv), own row | at most 10 | 4.069 | ss_hot | 3.175 |
| model_supply_power | model's supply power against its transistor run (%), own row | at most 2 | 0.11 | tt | 0.11 |
| model_output_power | model's fundamental power against its transistor run (%), own row | at most 2 | 0.060 | tt | 0.060 |
| model_train_zvs | first zero-voltage cycle after each burst's first edge, model's 1 kHz train (us), own row | at most 12 | 8.66 | tt, ss_cold, ss_hot | 8.66 |
| model_train_end_edge | hard N turn-ons after a burst's last P quarter, model's 1 kHz train, own row | at most 0 | 0 | every corner | 0 |
| trim_step_min | shortest step from one trim code to the next (ns), own row | at least 8.255 | 9.14 | ff_hot | 11.14 |
| trim_step_max | longest step (ns), own row | at most 17.145 | 16.74 | ss_hot | 13.88 |
| trim_code0_rise | code 0, phase to trim output, rising (ns), own row | at most 2 | 0.374 | ss_cold | 0.220 |
| trim_code0_fall | code 0, phase to trim output, falling (ns), own row | at most 2 | 0.893 | ss_hot | 0.567 |
| trim_dead_time | dead time left at code 7 (ns), own row | at least 120 | 147.0 | ss_hot | 165.5 |
| trim_rise_match | rising-edge delay, P copy less N copy (ns), own row | at most 0.5 | 0.0021 | ff_hot | 0.0005 |
| trim_interlock | break before make, N's output after P's when both phases swap at code 7 (ns), own row | at least 1 | 2.37 | ff_hot | 2.67 |
| trim_current | the pair's vdd current at code 7 (uA), own row | at most 20 | 6.24 | ff_hot | 5.68 |
| trim_overlap | both switches on at code 7, `rst_n` and a 10 ns low on `en` in a P quarter (ns), own row | at most 0 | 0 | every corner | 0 |
| trim_vds_on | trim bench: worst turn-on Vds over the stated spread at the stated codes, vhv 3.0 V (% of vhv), own row | at most 10 | 7.951 | ss_hot | 7.179 |
| trim_efficiency | trim bench: worst efficiency over the spread (%), own row | at least 90 | 94.11 | ss_hot | 94.96 |
| trim_output_power | trim bench: least fundamental power in Rm over the spread (mW), own row | at least 11 | 11.47 | ss_hot | 11.64 |
| trim_model_error | trim bench: model less transistor efficiency at the stated codes (points), own row | at most 3 | 0.73 | ss_hot | 0.55 |
| trim_code_loss | trim bench: the stated codes' loss in the model against the search's picks (points), own row | at most 0.5 | 0.056 | tt | 0.056 |

The efficiency row of signoff/dashu_bridge.toml runs the power bench with
only the bridge listed and the other blocks included as schematic, and that
configuration also holds the bridge's DRC, LVS and its fault. The
powerdown_current row adds the core's worst case to the sequencer's worst
share. That share is the power switch's own vdd current with the routed
sequencer (211 cells) unpowered behind its header, what the running clock
delivers into the unpowered block's input pins, and the count inputs'
current, with `en` low and the clock running or stopped, or vdd lost. The
core's part includes the trim pair on the always-on vdd, which has no static
path but leaks about 0.1 uA at ff_hot and 85 C (96 nA with both phases low
in the trim block's bench), about the rise from 0.112 uA in run gated-8,
before the trim. The header's drop is taken while the routed sequencer wakes
and runs into its first P quarter at 3.928 MHz. The planted faults
fault_shunt_units (spec:zvs), fault_shunt_units_model (spec:model_vds_on),
fault_startup_cut (spec:wake_bias), fault_dead_quarter (spec:logic_bench),
fault_trim_interlock (spec:trim_overlap) and fault_bridge_finger (lvs) are
all caught in run split-8, and these with fault_burst_end (spec:logic_bench,
the burst's end through a dead quarter again) in run pkg-6.

The power bench drives the core's phases from bench sources through kit
buffers and leaves the power switch out, because its 49 transistors made the
bench, which runs 56 times in CI, about 46% slower while moving efficiency by
under 0.01 point (95.47% against 95.48% at tt on the previous drawing of the
bridge). It leaves the trim pair out as well: at code 0 the pair passes both
edges within a nanosecond and moved efficiency by 0.01 point (95.51% against
95.50% at tt) and the turn-on voltage by 0.03 point (3.194% against 3.226%),
while its 68 transistors made each power run about 1.8 times as long (74 s
against 42 s, runs profile-trim and profile-link). The trim bench's power
runs put the pair back in (benches/fixture_trim.spice). The wake, burst,
powerdown and interlock benches run the macro's whole path, the trim pair
among it (benches/macro.spice). The sequencer's own supply power in a burst is also
left out of the power bench's total: 3.70 uW at tt and 2.90 uW at ss_hot on
its routed netlist (runs seqpower-routed-tt and seqpower-routed-ss_hot),
about 0.02 point of efficiency.

The wake bench feeds the macro through the stated package
(benches/package.spice), because the park and the first cycles are
hard-switched and draw up to 0.89 A from vhv at ff_hot. Each supply pad is
1 nH in series with 0.1 Ω, with three pads for vhv and for vss and one for
vdd. The board's supplies are ideal beyond the pads, and the transducer and
the host's drivers return to the board's ground, so the macro's inputs see
vss inside move under them. Inside the macro, dashu_decap (about 95 pF of
thick-oxide gate behind 3.4 Ω) damps the ring of the vdd bond with the
control rails. The rows wake_vss_bounce, wake_vdd_inside and wake_vhv_inside
above, and the largest HV device voltages with the ringing (4.04 V |Vds| and
3.61 V |Vgs| at ff_hot, 3.76 V and 3.31 V at tt), come from run pkg-corners,
and CI's run pkg-6 gave the same rows at every corner. The power, burst, powerdown and trim
benches stay on ideal supplies. In steady state the switches turn on at
close to zero volts and the supply current is nearly sinusoidal, and the
plan (Architecture, Supply network) gives vhv inside 3.25 to 3.32 V once a
burst has settled with three bonds per net, under 2% of movement. That
figure is the plan's own, and the burst bench has not been run through the
package here.

Other figures of run split-8 at tt: Ron 1.42 Ω (P) and 1.44 Ω (N), P minus N
delay −0.034 ns, largest HV |Vds| 3.30 V and |Vgs| 3.31 V in the power bench
(3.60 V and 3.61 V at ff_hot) and 3.65 V |Vds| in the burst bench at
ff_hot, reference current 5.09 uA. The model gives 95.62% against the
transistors' 95.50% at tt and, over a 1 kHz train at 20% duty, 3.55 mW
average supply power, 3.29 mW average fundamental power in Rm and the first
zero-voltage cycle 8.66 us after each burst's first edge.

![burst at tt](doc/burst_tt.png)

The plot (`make demo`, run **demo-split** of 23 December 2026, bridge
extracted, trim at code 0) shows the burst bench at tt: the wake-up from
`out` idling high, the last three carrier cycles before the reset with each
switch turning on after the node has reached its rail, `rst_n` pulsed low
late in a P quarter, which goes straight to the park, and the motional
current building up over the first 10 us. The datasheet's plots are from run
split-8.

### Extracted against schematic

The power bench of signoff/dashu.toml at each corner's own vhv, with the
bridge as its merged extraction (run split-8) and as its schematic (run
split-schematic, `make datasheet-schematic`, on the same commit). Both leave
the trim pair out. The schematic of the drawn cell has no wire estimates;
the extraction adds the wiring capacitance below.

| Figure | tt, extracted | tt, schematic | ss_hot, extracted | ss_hot, schematic |
|---|---|---|---|---|
| efficiency_pct | 95.50 | 95.40 | 94.75 | 94.65 |
| vds_on_pct | 3.221 | 3.273 | 4.008 | 4.053 |
| skew_ns | −0.034 | 0.127 | −0.051 | 0.178 |
| delay_p_ns | 3.008 | 3.123 | 3.760 | 3.922 |
| delay_n_ns | 3.043 | 2.997 | 3.811 | 3.744 |

| Net | Wiring capacitance added by the extraction |
|---|---|
| out | 2.40 pF (1.68 pF of it to vhv, 0.45 pF to vss, 0.21 pF to gp) |
| gp | 0.875 pF |
| gn | 0.322 pF |

With the extraction the P path is about 0.12 to 0.16 ns faster and the N
path about 0.05 to 0.07 ns slower, so the skew changes sign but stays within
0.2 ns, and efficiency is 0.1 point higher and vds_on 0.05 point lower. The
extracted netlist carries the drawn junction areas where the schematic has
the kit's estimate from the finger count; which of the differences causes
the shifts has not been traced. Magic extracts the 572 fingers one by one;
`make extracted` merges the parallel ones into six devices, as LVS does,
because a power run on the unmerged netlist took 6 min instead of 42 s. On
the previous drawing, at tt and vhv 3.0 V, the two netlists agreed within
0.03 point of efficiency and 0.01 point of vds_on (runs merged-tt and
fingers-tt, doc/failures.rst); that comparison was not repeated on the
redrawn cell.

### Layout

![dashu_bridge](doc/dashu_bridge_layout.png)

The picture is written by `make layout-png`.

`layout/dashu_bridge.tcl` draws the cell from the kit's sg13_hv device
generators (`make layout`, into build/layout). The P array (top, 42 units of
ten 10 um fingers) and the N array (bottom, 13 units) share one unit, pitch
and comb of TopMetal1 and TopMetal2 buses, mirrored about the `out` bus.
Each final inverter sits at the left of its array and feeds the gate spine
at its middle. Between the arrays lie double guard rings, as the SG13G2
Layout Rules ask for the output devices of a pad (section 7.2.1, Latch-up
Protection on Output Buffers): each array's own ring, an NWell isolator ring
to vhv round the N array and a p+ isolator ring to vss round the P array,
each carrying Metal1 to Metal5 along its whole length. `out` leaves at the
right edge, vhv enters at the middle of the top edge and vss at the middle of
the bottom edge, where the pads must connect. The cell is 14,893 um², with
zero DRC errors in the kit's KLayout deck and LVS matched (run gated-8), and
the kit's latch-up, antenna and full DRC decks find nothing (runs
rings-latchup, rings-antenna and rings-drc). TopMetal1 density is 66.26%
against the kit's 70% maximum (run rings-density). The loop resistance of
each switch, by hand and by Magic's RC extraction, is in
doc/design_review.rst (R27): 0.075 Ω (P, 5.3% of Ron) and 0.136 Ω (N, 9.5%)
extracted.

### Crossings

Each block's shortest bench ran once at the 14 crossings of the
specification's ranges (`make crossings`, run crossings-trim of 23 December
2026, schematic bridge, the power switch and the trim block included). All
702 entries met their limit or budget; doc/crossings.rst holds the table.
The trim's steps span 9.03 to 17.01 ns there, against 8.255 and 17.145 ns,
with at least 146 ns of dead time at code 7 and at least 2.11 ns of break
before make.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's
machines (`signoff help`). Only its last line SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed is in `signoff/pending`,
which CI prints before each run. There are two configurations, and CI runs
both: signoff/dashu_bridge.toml (kind analog) judges the drawn output stage
alone, with DRC, LVS, its extraction and the efficiency row, and
signoff/dashu.toml judges every row of the specification on the whole
circuit with the bridge extracted, the model, the sequencer's logic bench and
its stock flow. `make flow` runs the stock flow before the sign-off, because
the logic and powerdown benches simulate its routed netlist.

## Commands

While working, one bench at one corner is `make sim BENCH=power CORNER=tt`.
Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws dashu_bridge into build/layout with Magic |
| `make extracted` | extracts it with `signoff extract` and merges the parallel fingers into build/merged |
| `make layout-png` | writes doc/dashu_bridge_layout.png (needs Debian's xvfb) |
| `make bridge-rc` | the bridge's loop resistance from Magic's RC extraction, outside CI |
| `make bridge-density`, `make bridge-latchup`, `make bridge-antenna` | the kit's density, latch-up and antenna decks on the bridge, outside CI |
| `make cells` | an Icarus copy of the kit's cell models, without their specify blocks |
| `make cosim` | the sequencer compiled for d_cosim, one, two and four copies |
| `make flow` | the sequencer through the stock OpenROAD flow (build/flow); `make flow-png` draws it |
| `make sequencer` | the routed sequencer's transistor netlist on the kit's cells |
| `make logic` | the sequencer's Icarus testbench and reset test on the RTL and the routed netlist |
| `make sequencer-power CORNER=tt` | the sequencer's supply power in a burst, outside CI |
| `make sequencer-tran` | the routed sequencer's phase order and idle current on transistors at tt, outside CI |
| `make demo` | runs the burst bench at tt and writes doc/burst_tt.png |
| `make model-plot` | the model bench at tt and doc/model_train_tt.png |
| `make datasheet-schematic`, `make datasheet` | the power bench with the schematic bridge at each corner, then doc/datasheet.rst and its plots from build/signoff |
| `make settle CORNER=tt` | the power bench from the ideal state with 30 settling cycles, the reference for its own start |
| `make load-power LOAD=tests/cases/load_rm_low.txt CORNER=tt ON_TRIM=0` | the power bench on a transducer with element values changed by a case file, at a trim code, outside CI |
| `make crossings` | each block's shortest bench at the 14 crossings, then doc/crossings.rst; outside CI |
| `make shunt UNITS=141` | writes ip/dashu_shunt_cap.spice |
| `make supply-record CORNER=ff_hot` | the wake bench at a corner, then tests/cases/internal_supply.txt, the record of vdd and vss inside for the state bench (first cut, outside the sign-off) |

## Run table

Every bench steps at most 0.5 ns (the wake bench 1 ns) and runs one ngspice
thread. Minutes per
run are wall-clock times of single runs in run split-8, where eight runs
share eight cores, taken from each run folder's files. The power bench runs
the bridge as its merged extraction.

| Bench | Steps | Simulated | Runs per CI | Minutes per run |
|---|---|---|---|---|
| power | pre-run of five cycles from the stated state, then four settling and four measured from the fitted one; the core without the trim pair | 5.1 + 8.2 us | 48 in dashu.toml (4 corners at their own vhv and at 3.0 V, 20 mismatch samples each at tt and ss_hot), 4 in dashu_bridge.toml, 4 for fault_shunt_units, 1 in each model run | 0.73 (at most 0.90) |
| wake | command: 4 cases through the package, one ngspice run each: `out` held high and low, the clock's first edge just after and just before the sequencer's reset release; a co-simulated sequencer, the power switch, the trim pair and the decoupling in each; steps of at most 1 ns | 4 × 3 us | 4, and 4 for fault_startup_cut | 2.73 alone at tt (run pkg-wake-tt); 2.80 to 3.05 with four corners at once (run pkg-corners) |
| burst | whole circuit from `en` with the co-simulated sequencer, the power switch and the trim pair, about 32 carrier cycles, then `rst_n` pulsed late in a P quarter | 34 us | 4 | 7.03 (at most 7.33) |
| powerdown | command: 7 core cases (`en` low, and vdd lost with vhv held, phases frozen in P, the park and a dead quarter, and vhv with no vdd), the routed sequencer behind the header with `en` low, clock running and stopped, and vdd lost, and the sequencer woken through its first P quarter | 7 × 5 us + 3 × 0.26 us + 1.40 us | 5 (4 at 85 C and ss_cold at 0 C for header_drop) | 7.47 (at most 8.07) |
| startup | fast and slow vhv ramps together | 14.5 us | 4 | 0.28 |
| model | command: switch, array and drive decks, the model's steady state and 1 kHz train in Icarus with the sequencer's RTL, and the transistor power run | | 4, and 4 for fault_shunt_units_model | 2.19 (at most 2.43) |
| on_trim | ten trim pairs in one transient: one per code through P, dead, N, dead, one at code 7 with a reset in a P quarter, one with both phases low | 1.06 us | 4 | 0.80 (at most 0.90) |
| interlock | two macro paths at code 7 with co-simulated sequencers, one with `rst_n` and one with a 10 ns low on `en` in a P quarter | 3.05 us | 4, and 4 for fault_trim_interlock | 1.81 (at most 1.93) |
| trim | command: the model's block decks and the trim block's bench, the model on the 9 transducers of the spread (all 8 codes at tt, the stated code at ss_hot and ff_hot, 40 cycles each), and 9 transistor power runs with the trim pair at the stated codes | 9 × (5.1 + 8.2) us | 3 (tt, ss_hot and ff_hot at vhv 3.0 V) | 13.7 (at most 14.7) |
| logic | command: Icarus testbench and reset test on the RTL and the routed netlist | | 1, and 1 for fault_dead_quarter (with the stock flow) | 0.17 |
| flow | command: the stock flow's reports (the flow itself runs in `make flow`, about 1.3 min) | | 1 | 0.02 |

The package costs the wake bench little once each case runs alone. At tt
the bench took 2 min 5 s on ideal supplies (run pkg-base-tt), 8 min 53 s
through the package with its four cases in one transient (run pkg-first),
and 2 min 44 s as four runs with the decoupling (run pkg-wake-tt), so the
four CI runs and the four of fault_startup_cut cost about the same as
before. doc/failures.rst has the steps between.

With the package and the fault_burst_end run added, the whole `.ci/run`
took 45 min 41 s on six cores (2 to 7, run pkg-6) and 108 min 24 s on two
(`taskset -c 0,1`, run pkg-2), the two at once, so neither ran on an idle
machine and no run on all eight cores was made. On two cores the rows took
84.5 min and the faults 20.1 min. In run pkg-6 the wake bench took 2.7 to
3.05 min a corner and the trim bench 13.8 to 15.6.

On the commit that renamed the datasheet's reset-excursion row, which
changes no bench, the whole `.ci/run` took 39 min 36 s on all eight cores of
an otherwise idle machine (run doc-8; rows 27.8 min, faults 8.9 min), over
the 30-minute budget, and 96 min 47 s on two (`taskset -c 0,1`, run doc-2;
rows 75.3 min, faults 18.2 min), within the 100 minutes that the plan sets
for 2 cores.

The whole `.ci/run` in a clean clone (drawing, extraction, the stock flow,
unit tests and both configurations with their six faults) took 39 min 15 s
on 8 cores (run split-8), against the 30-minute budget, and 102 min 37 s on
2 cores with `taskset -c 0,1` (run split-2). In run split-8 the sign-off of
dashu.toml took 28.5 min for its rows and 7.7 min for its faults. The trim
bench, whose three runs started 14 minutes in, after the runs of the locked
rows had all begun, is its longest path: 13.2 to 14.7 min a corner against
the plan's 10 minutes on one thread, of which its nine power runs with the
trim pair take 75 to 84 s each. Both budgets are missed and stand in
signoff/pending with the three attempts that doc/failures.rst records. The
plan's budget of 2.5 min a power run and 8 min a burst run holds. On 2 cores
the rows took 82.9 min and the faults 15.8 min, over the 100 minutes that
the plan sets for 2 cores once the package is in. On the last commit, which
makes the trim pair one hierarchy cell and changes no figure, the whole run
took 40 min 10 s on 8 cores (run pair-8), with the trim bench at 12.6 to
14.2 min a corner; the 2-core time was not measured again. Run gated-8,
before the trim, took 21 min 48 s on 8 cores and run gated-2 61 min 25 s on
2.

## Runs

Runs named gated-*, release-*, demo-fresh, crossings-gated, the others
listed with 23 December 2026, and every run above gated-8 were made on 23
December 2026, and every other run named in this README and in doc/ on 22
December 2026.

| Run | Command |
|---|---|
| doc-8 | `bash .ci/run` in a clean clone of main at the commit that renamed the datasheet's reset-excursion row, with an empty environment apart from PDK_ROOT and PATH and an empty HOME, 8 cores, nothing else running, 24 December 2026: 39 min 36 s, both configurations SIGNOFF PASS |
| demo-doc | `make demo` in a clean clone of the same commit as run doc-8, with the same environment, under `taskset -c 2-7` beside run doc-2: 6 min 9 s, the burst plot byte-identical to the committed one |
| doc-2 | the same under `taskset -c 0,1`, after run doc-8, with `make demo` in another clean clone on cores 2 to 7 for its first 6 min: 96 min 47 s, both configurations SIGNOFF PASS |
| pkg-6 | `bash .ci/run` in a clean clone of the commit that added the state bench's first cut, with an empty environment apart from PDK_ROOT and PATH, an empty HOME and `taskset -c 2-7`, beside run pkg-2: 45 min 41 s, both configurations SIGNOFF PASS |
| pkg-2 | the same under `taskset -c 0,1`: 108 min 24 s, both configurations SIGNOFF PASS |
| pkg-base-tt | `signoff sim` of the wake bench at tt, `--samples 0 -j 1`, on ideal supplies, before the package, 23 December 2026 |
| pkg-first | the same through the package, the four cases still in one transient |
| pkg-cases | ngspice on the deck of run pkg-first cut to the case high_after, as it was, with an ideal 100 pF behind 3.2 Ω from vdd to vss inside, with the same and 1 nF behind 0.5 Ω from vhv to vss inside, and with dashu_decap's devices, one thread each, several at once; and the four cases with dashu_decap in one transient |
| pkg-wake-tt | `signoff sim` of the wake bench at tt, `--samples 0 -j 1`, one ngspice run a case, with the decoupling |
| pkg-corners | the same at the four corners, `-j 4`, beside other runs |
| pkg-logic, pkg-logic-old | `tclsh scripts/logic_bench.tcl` on the sequencer whose burst ends with N held, on the RTL and the routed netlist; the logic testbench alone on the first release's sequencer RTL |
| state-try | `signoff sim` of the first cut of the state bench at tt on the development record, with steps of at most 0.5 ns and 1 ns, and its recorded run by hand with 1 ns clock ramps, without the breakpoint source, on plain DC rails and without rshunt |
| pkg-model-tt | `signoff sim` of the model bench at tt, `--samples 0 -j 1`, with the new sequencer |
| pair-8 | `bash .ci/run` in a clean clone of main after the trim pair became one hierarchy cell (dashu_trim_pair), with the same environment, 8 cores: 40 min 10 s, every figure equal to run split-8's |
| split-8 | `bash .ci/run` in a clean clone of the commit that put the trim pair beside the core, with an empty environment apart from PDK_ROOT and PATH, and an empty HOME, 8 cores |
| split-2 | the same under `taskset -c 0,1` |
| split-power-tt, split-model-tt, split-interlock-tt, split-trim-tt, split-wake-ss_cold, split-burst-ss_cold, split-pd-ss_cold | `signoff sim` of the power, model, interlock and trim benches at tt and of the wake, burst and powerdown benches at ss_cold, `--samples 0`, one thread each, seven at once, on the same commit |
| demo-split | `make demo` in a clean clone of the same commit with an empty environment apart from PDK_ROOT and PATH, and an empty HOME, pinned to two cores beside run split-2: 391 s |
| split-schematic | `make datasheet-schematic` in the clone of run split-8, after it, pinned to two cores beside run split-2 |
| trim-alone-tt | `signoff sim signoff/dashu.toml trim --corner tt --samples 0 -j 1` pinned to one core, beside run split-2, the crossings and the datasheet's schematic runs, on the same commit |
| profile-trim, profile-link | the power bench's deck at tt from run trim-8 run again by ngspice with `rusage`, as it was (the trim pair at code 0 in the core) and with each trim copy replaced by a 1 Ω link from its input to its output, two runs at once |
| crossings-trim | `make crossings` with the trim block's bench, on the same commit |
| trim-8 | `bash .ci/run` in a clean clone with the trim pair in the core, 8 cores, the same environment |
| trim-first | `signoff run signoff/dashu.toml` in the working tree, the first with the trim (48 transistors a copy) |
| trim-cut-1, trim-cut-2, trim-cut-3 | the trim block's bench (`signoff sim signoff/dashu.toml on_trim`) on three early cuts of the block, as doc/failures.rst describes them |
| trim-corners | the same bench at the four corners on the 48-transistor block with bottom-plate switching |
| trim-lean | the same bench at the four corners on the 34-transistor block |
| interlock-corners, interlock-fault | `signoff sim signoff/dashu.toml interlock` at the four corners on the 48-transistor block, and in a copy with tests/faults/trim_interlock.patch applied |
| check-ff_hot | `signoff sim signoff/dashu.toml power --corner ff_hot --samples 0` with four settling cycles |
| check-ss_cold | `signoff sim signoff/dashu.toml powerdown --corner ss_cold` with the 1 Tohm shunt and no `.nodeset` |
| burst-shunt-ss_cold | the burst bench's deck at ss_cold with the 1 Tohm shunt, stopped after the operating point |
| cm-high2-0, cm-high2-7, cm-low4-6, cm-low4-7 | `make load-power LOAD=tests/cases/load_cm_high2.txt CORNER=tt ON_TRIM=0` and `ON_TRIM=7`, and `LOAD=tests/cases/load_cm_low4.txt` with `ON_TRIM=6` and `7`, at vhv 3.0 V |
| cm-high2-7-first | the same at code 7 before the power deck set its 1 Tohm shunt |
| gated-8 | `bash .ci/run` in a clean clone with an empty environment apart from PDK_ROOT and PATH, and an empty HOME, 8 cores, 23 December 2026 |
| gated-2 | the same under `taskset -c 0,1`, 23 December 2026 |
| release-bridge, release-dashu | `signoff run signoff/dashu_bridge.toml --release` and `signoff run signoff/dashu.toml --release` in the working tree, 23 December 2026 |
| demo-fresh | `make demo` in a clean clone with the same environment, 23 December 2026 |
| crossings-gated | `make crossings`, 23 December 2026 |
| seqpower-routed-tt, seqpower-routed-ss_hot | `make sequencer-power CORNER=tt` and `CORNER=ss_hot` on the routed netlist, 23 December 2026 |
| pd-routed-ungated | `signoff sim signoff/dashu.toml powerdown --corner ff_hot` with the routed netlist powered as before and no clock gate, before the power switch, 23 December 2026 |
| pd-ff_hot, pd-ss_cold, pd-tt | `signoff sim signoff/dashu.toml powerdown --corner ff_hot` (and ss_cold, tt, also with `--at temp=85`), `--samples 0`, with the power switch, 23 December 2026 |
| wake-tt, wake-ss_hot, burst-tt, burst-ss_hot | `signoff sim signoff/dashu.toml wake` and `burst` at tt and ss_hot, `--samples 0`, with the power switch, 23 December 2026 |
| psw-corners | the power switch's block bench benches/power_switch.sp by `signoff sim` at the four corners, 23 December 2026 |
| crossings-switch | that bench alone at the 14 crossings, a copy of the crossings configuration, 23 December 2026 |
| seqcap | a transient of the routed sequencer with its supply ramped from an ideal source, for its capacitance, 23 December 2026 |
| r19-before, r19-after | `tclsh scripts/logic_bench.tcl` with the extended testbench on the previous RTL, and on the fixed one, 23 December 2026 |
| dq-catch | `tclsh scripts/logic_bench.tcl` in a copy with tests/faults/dead_quarter.patch applied, 23 December 2026 |
| flow-after | `make flow` and `tclsh flow/figures.tcl` on the fixed sequencer, 23 December 2026 |
| seq-tran-1, seq-tran-2, seq-tran-old | `make sequencer-tran` on the fixed sequencer's routed netlist with tie cells and with kit buffers for the counts, and on the previous one, 23 December 2026 |
| model-r22-tt | `signoff sim signoff/dashu.toml model --corner tt` with the model on the sequencer's RTL, before the bridge was redrawn, 23 December 2026 |
| rm-low-tt | `make load-power LOAD=tests/cases/load_rm_low.txt CORNER=tt`, 23 December 2026 |
| rings-signoff | `signoff run signoff/dashu_bridge.toml -j 2` on the redrawn bridge, 23 December 2026 |
| rings-tt, rings-ss_hot | `signoff sim signoff/dashu.toml power --corner tt` and `ss_hot`, `--samples 0`, on the redrawn bridge, 23 December 2026 |
| rings-rc, rings-density, rings-latchup, rings-antenna | `make bridge-rc`, `make bridge-density`, `make bridge-latchup`, `make bridge-antenna`, 23 December 2026 |
| rings-drc | the kit's run_drc.py on the bridge's GDS with `--no_density`, 23 December 2026 |
| seq-8 | `bash .ci/run` in a clean clone with an empty environment and HOME, 8 cores |
| seq-2 | the same under `taskset -c 0,1` |
| pd-seq-1, pd-seq-2, pd-seq-3 | `signoff sim signoff/dashu.toml powerdown --corner ff_hot` with the first sequencer, the down-counting one, and the down-counting one mapped for low leakage |
| cell-leak-1 | single kit cells at ff_hot, 85 C, for their leakage |
| flow-2, flow-3 | the stock flow on the down-counting sequencer, and with `ABC_AREA` set |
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
| shunt-166 | a copy with `make shunt UNITS=166` (225 pF), `signoff sim` of the power bench at tt and ss_hot with 20 samples each, before the reference rework |
| shunt-225 | a copy with a 225 pF array, `signoff sim` of the power bench at ss_hot with 20 samples, before the array was resized to 141 units |

## Layout of the project

| Path | Contents |
|---|---|
| ip/ | one subcircuit a block, `dashu_core` (the hierarchy of the analog core), `dashu_trim_pair` (the trim's two cross-connected copies), the power switch and the sequencer's RTL |
| layout/ | the Magic script of dashu_bridge, its picture script and the finger merge |
| model/ | the real-number model of the core and its load |
| flow/ | the stock flow's configuration, constraints and hooks for the sequencer, its script and the script that reads its reports |
| benches/ | ngspice decks, the power bench's fixtures (with and without the trim pair) and the macro's assembly, the co-simulation wrapper, the transducer model, the model's characterisation decks and the sequencer's Icarus benches (benches/logic/) |
| scripts/ | Tcl measurement post scripts and command benches, the routed netlist's SPICE writer, the shunt array generator, the load variants, the datasheet generator and plots, the crossings table |
| tests/ | tcltest known-answer cases of the measurements and the model with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | both configurations, copies of the locked limits and the pending list |
| crossings/ | the crossings configuration, kept out of signoff/ so that CI does not run it |
| doc/ | the datasheet and its template, the design review, the design failures, the crossings table and the plots |

The block benches `benches/driver.sp`, `benches/shifter.sp`,
`benches/bias.sp` and `benches/power_switch.sp` are run by hand and not in
CI.
