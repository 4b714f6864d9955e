Design failures
===============

Each failure met while building Dashu, with its cause and the fix. The runs
named are ``signoff sim signoff/dashu.toml BENCH --corner CORNER`` unless a
block bench is named.

Reference settled slowly at ss_hot
----------------------------------

The first start-up leg injected its current into the NMOS diode node, so its
gate drive was only the kick node less ``vbn`` (about 0.75 V) and the heavily
loaded ``vbp`` fell slowly. The bias bench gave 0.85 us at ss_hot. The
injector's source now goes to vss, and settling is about 0.35 us at every
corner.

Start-up leg kept drawing a quarter of the reference
----------------------------------------------------

A 40 um pull-up on the kick node left 1.1 uA of static start-up current, 25%
of the reference. At 200 um it carries about 0.15 uA (3%) with no loss of
settling.

Start-up overshoot on vbp
-------------------------

With the injector at L = 0.6 um the reference overshot to 15 to 20 uA while
waking, which the shifter limiters would see as three to four times their
current. At L = 2 um the overshoot stays under 10 uA and settling is no
slower.

Driver bench refused at several corners
---------------------------------------

The first driver bench fed its inputs from a source at vhv level and never
used ``{vdd}``, and signoff refused to run it at more than one corner. Each
phase now starts at ``{vdd}`` through a kit buffer and a bench translator.

Driver bench input edges off target
-----------------------------------

The first stand-in for the shifter latch gave 0.4 ns input edges, and the
first bench translator a 4.2 ns falling edge, so the drivers were not tested
at the edges they will see. Long-channel stand-in devices and a stronger
translator bring both edges to about 2 ns.

Shunt array sized for the planned drain capacitance
---------------------------------------------------

The plan budgeted up to 10 pF of switch drain capacitance and sized the
array at about 137 units. The driver bench measured 2.1 pF for both switches
with their wire, so the array grew to 141 units (191 pF at 1.355 pF a unit)
to keep the switch node at 1.582 nF.

Power bench lost its pre-run delay
----------------------------------

The pre-run delay was printed after ``reset``, which drops the pre-run's
vectors, so ngspice stopped with an error. The delay is now printed before
the reset.

Wake bench case names not substituted
-------------------------------------

ngspice ends a control variable's name at an underscore, so
``wake_$names[$wake_case]`` read a variable ``wake`` and every case wrote
the same empty file name. The loop variable is now ``index``.

Shifter edges kicked the reference
----------------------------------

In the first whole-circuit wake run, every phase edge coupled through the
shifter limiters' gate capacitance into ``vbp`` and moved the reference
current by about 25%, so the wake bench read bias_settle_us as 2.29 at tt,
above the specification's 2 us. Two cap_cmim units of 30 × 30 um from
``vbp`` to vhv now hold the node, and the same run gives 0.79 us at tt and
0.39 us at ss_cold. The whole signoff run gave 1.88 us at ss_hot, which
left little margin there. The reference has since been reworked, with a
third bypass unit (below).

Burst bench operating point fell back to a transient
----------------------------------------------------

With the enable low, neither latch node of a phase shifter has a DC path
to a rail, so ngspice found the burst bench's operating point only through
its transient fallback and signoff noted that a node might float. The bench
now starts both latch nodes of both shifters at 0 V, as the wake bench
does, which is also the state a long power-down leaks them to. The
operating point converges directly, and the first zero-voltage cycle at
ss_cold and ss_hot moved from 10.24 to 11.26 us.

Power bench start stopped at 1 ps
---------------------------------

In run shunt-225 (a copy of the project with a 225 pF array, power bench at
ss_hot), one of the 20 mismatch samples stopped at 1 ps with a time step too
small on the load's current probe. At t = 0 the bench steps the stated
charge into the motional capacitor (about 20 V in 1 ns) while the P switch
turns on, and that stiff start was the likely cause. The product's 141-unit
array ran all 20 samples at tt and at ss_hot. The next entry has the cause
found later and its fix.

Power bench start stopped at 1 ps: the cause
--------------------------------------------

The fragile start above came back with the load's Cm at 280 pF in place of
286 pF (tt, run r14 of 22 December 2026), and a standalone copy of that deck
showed what happens. The stated charges stepped in over the first
nanosecond, right at the operating point, and the step control cut the
second time step to about 10 fs. At such a step the 1.6 nF switch node's C/h
is about 10^5 S, so round-off in the node voltage becomes a branch current
above abstol (1 pA), Newton stops converging, and the step collapses to
10^-22 s. Moving the ramps after the operating point, or slowing them, or
removing either branch's step each let that copy run, which confirms the
start as the cause. The stated state now ramps in between 0.5 and 20.5 ns,
with inductor currents set by parallel current sources that ramp out the
same way, and the phase sources are moved by the ramps' mid-point. No
tolerance was changed.

Power bench read efficiency a point low
---------------------------------------

After six cycles from the ideal class DE state the bench read efficiency
1.04 points low and vds_on 0.53 point high against a 30-cycle run (R13).
Two things were slow. The third-harmonic branch started at rest, and a
sampled trajectory showed its fast mode masking the motional one for the
first five cycles, and the motional state itself settles with a time
constant of about five cycles because the real node waveform differs from
the ideal one. Both branches now start at their periodic state under the
ideal node waveform (fundamental and third harmonic, in closed form), and a
pre-run of five cycles gives the motional fixed point from its last four
turn-on samples. Three settling cycles follow. The result is within 0.04
point of efficiency and 0.03 point of vds_on of a 30-cycle run at every
corner (doc/design_review.rst, R13).

Fixed-point fit from substituted times
--------------------------------------

The first fit sampled the motional state with ``meas ... at=`` at computed
instants. ngspice substitutes a vector into a command with six significant
digits, which is 100 ps of resolution at 10 us, so the samples carried up to
10 uA of timing noise and the fitted fixed point was off by more than the
correction it made. The samples are now taken at the P gate's crossing
itself (``meas ... when ... fall=N``).

Fixed-point fit degenerate at ss_hot
------------------------------------

At ss_hot the motional state moves along a line during the pre-run, so the
two-dimensional fit of the cycle map was singular and the first version
fell back to the last sample, 0.11 point of efficiency off. Where the three
differences lie on a line the bench now extrapolates the one real mode
(vector Aitken), which gives 0.04 point.

Restart from the node's harmonics overshot
------------------------------------------

One tried start took harmonics 1 to 7 of the node voltage in the pre-run's
second cycle and put each branch at its periodic response to them. It
overshot by 0.14 point of efficiency at tt and 0.27 at ss_hot, because in
class DE the node waveform in the dead quarters is set by the very current
being estimated. It was dropped for the fitted fixed point.

Wake bench operating point failed at fs and 0 C
-----------------------------------------------

In run crossings (22 December 2026) the wake bench's two cases with ``out``
idling high stopped in the operating point at fs_cold_low and
fs_cold_high, with gmin and source stepping failing. With both switches off
the switch node has no DC path but leakage. A ``.nodeset`` at vhv let the
old reference converge there but not the reworked one. The high cases now
hold ``out`` at vhv for the first nanosecond, as the low cases hold it at
0 V, and all four cases converge at every crossing (run crossings-final).

Reference settled slowly at ss_hot, second time
-----------------------------------------------

The whole beta-multiplier loop sat on ``vbp``, which carried the 2.7 pF
bypass and the limiter gates, about 3.35 pF. The start-up leg released at
about half the final current, and from there the loop crept up on its own
closed-loop pole, C/(gm (1 - loop gain)) = 3.35 pF/(14.7 uS x 0.37), about
0.6 us at ss_hot where the PMOS diode's gm is lowest. Going from 52% to 95%
took 2.3 time constants, 1.88 us in the wake bench and 1.99 us in the bias
bench. Shifter edges during the park landed on that slow node too. The loop
now has a light node of its own (``loop``), and an output branch of two
units at twice the reference current drives ``vbp``, which then settles with
C/(2 gm), about 150 ns at ss_hot. Block bench runs of 22 December 2026: the
wake figure went from 1.881 to 0.540 us at ss_hot, and startup.iref_pct
from 92.5% to 99.999%.

Output branch alone was slower at ss_cold
-----------------------------------------

Without help the output branch slewed ``vbp`` from vhv at only 10 uA, so the
bias bench at ss_cold went from 0.39 to 0.93 us. A boost now copies about a
hundred times the shortfall of a sensed copy of the output current below
about 80% of its final value.

Boost drew current while disabled
---------------------------------

The first boost had ``ready`` clamped low while ``vbp`` was clamped high, so
it fought the clamp and drew 30 to 90 uA in power-down. ``ready`` is now
clamped to vhv.

Switched boost overshot
-----------------------

A boost switched by a rail-to-rail ``ready`` overshot by 24% at sf, 0 C,
vhv 3.6 V, because ``ready`` lagged about 20 ns behind a 20 ns slew, and a
higher threshold still overshot 6 to 9% at tt and ff_hot. The proportional
boost through ``xshort`` has no overshoot (peak equals final current at
every corner).

Two bypass units left little room
---------------------------------

With the faster output branch, shifter kicks on ``vbp`` reached 3.9% of the
current at ff_hot with wcs passives. A third 30 x 30 um unit brings the
worst corner and crossing to 2.7%. A split kick pull-up was also tried and
dropped, because it leaked 16 to 21 nA in power-down and did not start the
reference faster.

Layout: cells left from the previous run
----------------------------------------

Magic's ``load`` read the previous run's cells from build/layout and the
script drew over them, so a ring contact grew by 0.1 um and failed M1.e.
The script now clears build/layout before drawing.

Layout: TopVia2 over TopVia1
----------------------------

Where the two vias were painted stacked, Magic wrote TopVia2 cuts of the
wrong size and spacing (458 TV2.a and 786 TV2.b errors in KLayout's DRC).
The bus fingers are now TopMetal1 alone, and TopVia2 sits only in bands of
the buses clear of TopVia1.

Layout: ring rules
------------------

A 0.3 um ring diffusion with no device beside it gave 0.84 um of
ThickGateOx (TGO.f), so the ring sides are 0.4 um. The wide ring tie merged
with the ring 0.185 um from the top gate bar (M1.e), so the outer ring sides
moved 0.1 um out. Corner contacts of the ring had no end cap (M1.c1), so the
tap Metal1 now runs 0.05 um past the ends. After widening, the nwell
enclosed the ring by only 0.57 um (NW.e1), and it now extends 0.82 um beyond
the ring's centre line.

Layout: blank picture
---------------------

Magic's ``plot pnm`` under ``-dnull`` loads no layer colours and drew an
almost blank picture. ``make layout-png`` runs Magic under xvfb-run with the
Cairo display.

Extracted bridge ran ten times slower
-------------------------------------

Magic extracts each of the bridge's 572 fingers as a transistor, and a power
run on that netlist took 6 min against 30 s on the schematic, so a whole
sign-off with every row extracted would not fit CI. ``make extracted`` now
merges fingers that are in parallel (same model, length, gate, bulk and
source-drain pair), adding widths, finger counts and junction areas and
perimeters, as LVS merges them. At tt and vhv 3.0 V the merged netlist gives
efficiency 95.54% and vds_on 3.283% against 95.57% and 3.273% finger by
finger (runs merged-tt and fingers-tt, 22 December 2026), in 42 s instead of
6 min.

Sequencer: a dead quarter in every park cycle
---------------------------------------------

The first sequencer released ``phase_n`` in the last quarter of every park
cycle, not only of the park's last one, so N dropped once a carrier cycle
between bursts. The logic bench caught it on its first run (78,451 failures,
all this dead quarter; with ``on_cycles`` 2 and ``off_cycles`` 3, ``phase_n``
fell 16, 20 and 24 clocks after the first sampling edge instead of only at
24). The condition now takes the park's last cycle alone.

Sequencer: the kit's cell models in Icarus
------------------------------------------

Icarus stops on the kit's specify blocks (``ifnone`` on edge-sensitive
paths), and without them the cells read undriven ``delayed_*`` nets, so the
clock gate never passed a clock. ``make cells`` writes a copy with the
specify blocks dropped and the pins read directly.

Sequencer: cells lost in synthesis and in the flow
--------------------------------------------------

Yosys removed the clock gate of the planted-fault copy as unused, so the
synthesis script marks both instantiated kit cells keep and checks that they
survive. In the stock flow, timing-driven placement removed ``bias_buffer``
as redundant, so it is marked dont_touch before floorplan. Marking the clock
gate dont_touch as well stopped clock-tree synthesis (ODB-0370), so only the
buffer is marked. With ``en`` given only a maximum delay, the flow warned
that the synchroniser's first stage was unconstrained; ``en`` now has a zero
input delay on ``clk`` and no hold check.

Co-simulation: one Icarus a process
-----------------------------------

The wake bench ran its four cases with ``reset`` between them. After the
first case, d_cosim reloaded Icarus with no ports ("mismatched XSPICE/
co-simulator input counts: 3/0") and the next transient hung, and a second
d_cosim instance in one circuit gave no output. The wake bench now runs its
four cases as four copies of the circuit in one transient, behind one
d_cosim instance with four sequencers (``sequencer_cosim`` with ``COPIES``
set to 4). It takes about a minute at tt.

Powerdown bench: the sequencer's transistors are slow
-----------------------------------------------------

With the synthesised sequencer on the kit's transistor-level cells in every
powerdown case, the first case at ff_hot had not finished after 8 min: the
190 cells cost about 70 s a simulated microsecond on one thread. The bench
is now a command that runs the core's seven 5 us cases without the sequencer
and a short deck of the sequencer (two 1.32 us cases, reset with the enable
low, clock running and stopped) driving the core, and adds the core's worst
case to the sequencer's worst share. It takes about 4 min at ff_hot.

Model: node frozen with both switches off
-----------------------------------------

The model's exponential node update lost the whole step to rounding when the
off-state conductance was tiny, so the node never swung and the turn-on
voltage read about 97%. It now integrates the node's net current, with a
series form for small steps. An explicit resistor term in a branch also went
unstable for a large R/L (the known-answer test that opens the overtone
branch with 1e12 ohm), so each resistor's drop is taken at the new current.

Model: a figure missing without an error
----------------------------------------

In the switch deck a ``let`` on an operating-point vector, used after the
transient, printed an empty figure while ngspice still exited 0. The deck
was fixed, and the model bench now rejects empty or non-numeric figures and
ngspice ``Error`` lines. A spurious fourth burst marker written at the train's
last clock edge was also removed.

Sequencer: idle share above the plan's budget
---------------------------------------------

With the enable low the first sequencer drew 1.50 uA from vdd at ff_hot
(run pd-seq-1) against the plan's 0.5 uA, because its 21 flops leak about
20 nA each at 85 C and 1.32 V and the free clock still reaches the
synchroniser and the clock gate. Counting each section down from its length
(119 cells, 19 flops) gave 1.105 uA, and mapping for low leakage (113 cells)
1.057 uA (runs pd-seq-2 and pd-seq-3). The row stays unmet: the design
review's section on the sequencer's power-down share has the floor and the
change that would meet it. Setting ``ABC_AREA`` in the stock flow made its
netlist larger (158 cells in place of 137, run flow-3), so the flow keeps
its own mapping.

Fault that could catch nothing
------------------------------

fault_clock_gate first aimed at ``powerdown_sequencer``, which already fails
at ff_hot, and signoff refused it: a row that fails without the fault can
catch nothing. The own row ``powerdown_clock`` now holds the running clock's
part of the share (clock running less clock stopped), the current the clock
gate is there for, and the fault is aimed at it.

Sequencer: a park ended twice
-----------------------------

The end of a held park was decided from ``on_zero`` on the edge into its
last quarter and again on the edge out of it. A count written from 0 to
non-zero between the two dropped the dead quarter, so ``phase_n`` fell and
``phase_p`` rose on the same edge (run r19-before). Both counts are now
sampled once, on the edge into the last quarter of a burst or park, which
loads the next section into its registers, and P also waits for the dead
quarter held in ``phase_n``.

Sequencer: a short low on the enable went back into the burst
-------------------------------------------------------------

The dead quarter that the walk from a P quarter takes on a low ``en``
looked like the last quarter of a park with a zero count, so an ``en`` that
came back after one clock went straight into P. That quarter now holds a
park as the next section, so the sequencer always returns to its reset
state and wakes again through the park.

Sequencer transient stopped on a tie cell
-----------------------------------------

The first ``make sequencer-tran`` on the routed netlist of the new sequencer
stopped at 7.26 us with "timestep too small" at a tie cell's inner node
(run seq-tran-1), after the phase figures had been measured. The counts now
come from kit buffers on the bench rails, as the host would drive them, and
the run completes (run seq-tran-2).

Layout: gate straps shorted to the rings
----------------------------------------

In the first drawing of the double rings, ``gp`` and ``gn`` were shorted to
vhv and vss, because the Metal2 gap in each ring was placed on the wrong
side of the gate strap that crosses it. The gap now takes the strap's own
position. Three spacing slips in the new ring bands (M1.e, M2.b against the
generator's gate pads, and V2.b to V4.b where two via arrays overlapped) were
each mended by moving one band edge or via end.

Layout: a bus that measured worse
---------------------------------

An ``out`` bus of TopMetal2 alone on via islands extracted at 0.211 Ω, more
than the bus it replaced, and splitting the TopVia2 bands into patches also
raised Magic's figure. Magic reads wide buses about 2.5 times higher than
the hand estimate. Keeping TopMetal1 under the bus with one continuous
TopVia2 band, taller buses, TopMetal2 on the comb fingers and the supply
ports at the middle of the top and bottom edges brought the N loop to
0.136 Ω (run rings-rc).

Power switch: the comparator drew current while awake
-----------------------------------------------------

The first switch block drew 71 uA with ``en`` high, because the
supply-good comparator's output reset grounded the pair and current ran
from the mirror through the pair and the tail back into the pair. The
output is now held high while the comparator is off, and the set is armed
late instead. In the same cut the two dividers shared a foot, so 8.5 uA ran
in power-down from vdd through both dividers into the clamped ``vdd_seq``.
The feet are now separate.

Power switch: released at 88% of vdd
------------------------------------

The comparator's low output sits at its tail, about 0.5 V at ff_hot, which
half turned on the latch's set stack and released the reset at 88% of vdd.
A skewed inverter now follows the comparator, and the trip point lies
between 93.7% and 95.9% of vdd at every corner and crossing.

Power switch: both switches on after a reset in a P quarter
-----------------------------------------------------------

With the isolation in place, ``rst_n`` pulsed in a P quarter gave 0.42 ns
with both switches on at ss_hot (burst_overlap failed). The sequencer's
asynchronous reset drops ``phase_p`` and raises ``phase_n`` at the same
instant, and the P turn-off path is about 0.4 ns slower than the N turn-on
path. The switch block now lets ``phase_n`` rise only once ``phase_p`` has
been low for 4.9 to 7.7 ns, which costs nothing in normal running, where a
dead quarter always comes first.

Powerdown bench: operating point of the unpowered sequencer
-----------------------------------------------------------

With the routed sequencer behind the closed header, the operating point
failed at ss_cold and 0 C (gmin and source stepping, then "timestep too
small"), because the unpowered block's inner nodes float. The two decks
that hold it set ngspice's ``rshunt`` to 1 Tohm, which puts that resistance
from every node to ground and adds about a picoampere a node to the
currents read. The figure is then slightly high, never low.

Power switch bench: step too small at a crossing
------------------------------------------------

The block bench stopped with "timestep too small" at the ss_hot_bcs
crossing with a 0.05 ns print step. It now steps 0.1 ns as the other benches
do, and runs at all 14 crossings (run crossings-switch).

On-time trim: steps a quarter too long, and a long first step
--------------------------------------------------------------

The first cut timed its hold with 100 kohm and 184 fF units and sent code 0
around the timing node. At tt (run trim-cut-1) each step was 15.7 ns against
12.7 ns and the first one 20.3 ns. The sense inverter switches at about 0.45
of vdd, so the node falls by ln(1/0.45) = 0.8 time constants rather than
ln 2, and the node's own 36 fF with the three gates of the hold path fell on
the first step alone. The resistor is now 50 kohm with 300 fF units, and code
0 runs through the same path with the node discharged at once, so the gates
are common to every code and only the node's capacitance remains. The first
unit is smaller by half of that, which splits it between the odd and even
steps: 11.4 to 13.9 ns at tt (run trim-cut-2).

On-time trim: operating point failed at ss_cold
-----------------------------------------------

An unselected code unit sat behind an open transmission gate with no DC
path, and at 0 C the block bench's operating point failed in gmin and source
stepping (run trim-cut-2). A small NMOS then held each unselected unit at vss
(run trim-cut-3), and the units are now switched as below, where an
unselected unit is shorted across itself.

On-time trim: uneven steps at ss_cold
-------------------------------------

With the units switched at the timing node's side, the transmission gates
are nearly off at mid-rail at 1.08 V and 0 C, so the four-unit bank lagged
the node and the steps that add it were long: 12.2 to 17.0 ns at ss_cold
(run trim-cut-3) against the 17.1 ns bound. Each bank is now switched at its
bottom plate by an NMOS with the whole of vdd as gate drive, and an
unselected unit is shorted across by a small transmission gate that carries
no current: 13.3 to 16.1 ns at ss_cold (run trim-corners).

Power bench: operating point failed at trim codes of 4 and more
---------------------------------------------------------------

With the trim in the core, the power deck's operating point, which starts in
a P quarter, failed at vhv 3.0 V and tt for codes 4 and 7 (gmin and source
stepping, then "timestep too small", on a transducer with Cm 2% high; run
cm-high2-7-first). Every node went to NaN after warnings from the trim's
rppd. The same block converged alone with P high, and with an ideal resistor in the
deck it converged only through source stepping, so the whole deck sits near
the edge of what the homotopy solves. A small PMOS that held the resistor's
lower end at vdd while the node charged did not help there, and it broke the
block bench's operating point at ss_cold, so it was taken out. The power deck
sets ngspice's ``rshunt`` to 1 Tohm, as the powerdown decks
do, and converges at codes 0, 2, 4 and 7 (code 7 through source stepping).

On-time trim: the pair doubled the cost of every whole-circuit bench
--------------------------------------------------------------------

The first trim had 48 transistors a copy, in plain gates (an input
inverter, a NOR with an inverter for the start, a NOR3 for code 0, a NOR and
an inverter at the output). With the pair in the core, the core went from 80
transistors with its bench buffers to 188, and a power run from about 39 s to
85 to 107 s on a loaded machine (the trim bench's runs at tt, ss_hot and
ff_hot), which put CI past its budget. The start is now one NAND of the
phase and the delayed idle signal, the output one NAND of the start and the
sense output, and code 0's fast discharge a stack of three devices on the
code complements that the block makes anyway: 34 transistors a copy, with
the same budgets met at every corner (run trim-lean).

Power bench: a mismatch sample and ff_hot not settled
-----------------------------------------------------

After the trim went into the core, the whole sign-off run (run trim-first)
stopped the power bench's post at tt sample 15 and at ff_hot with its own
settling check (0.37 point in the last cycle). In both the fixed-point fit
of the pre-run had missed, and the run started with the first N turn-on at
-13% and was still converging, by about half each cycle. The trim's 0.3 ns
and its new devices moved the pre-run's trajectories and every sample's
mismatch draws, so these are new draws on which the fit misses rather than a
fault of the trim. The bench now settles four cycles instead of three, which
costs about 8% more simulated time, and the check is unchanged: ff_hot
settles and gives 2.86% (run check-ff_hot).

Powerdown bench: operating point at ss_cold
-------------------------------------------

The powerdown bench's core deck, whose phases are frozen in a quarter,
failed its operating point at ss_cold with the trim pair in the core (run
trim-first). It now sets ngspice's ``rshunt`` to 1 Tohm, as the sequencer's
decks do, which reads the idle current a few pA high, never low. The two park
cases still failed there (run check-ss_cold), and a ``.nodeset`` of the trim
outputs at the frozen phases lets them converge at the first gmin stepping.

Burst bench: operating point at ss_cold with the leaner trim
------------------------------------------------------------

In the whole CI run on the 34-transistor trim (run trim-8, 49 min 53 s on 8
cores), the burst bench's operating point failed at ss_cold although the
trim outputs start low, and four rows gave no value there. The deck now sets
ngspice's ``rshunt`` to 1 Tohm as the power and powerdown decks do, and its
operating point converges at ss_cold at the first gmin stepping (run
burst-shunt-ss_cold, stopped after the operating point). The burst bench
then met its rows at ss_cold in run split-burst-ss_cold and in the whole CI
run split-8, with the trim pair beside the core.

CI past its budget with the trim pair in every whole-circuit bench
------------------------------------------------------------------

With the pair in dashu_core, every bench that ran the core ran the pair's 68
transistors as well, and a power run at tt took 74 s against 42 s with the
pair replaced by a link (runs profile-trim and profile-link, the same deck
from run trim-8, two runs at once): in the pre-run the time a Newton iteration
takes grew by about 60%, for 4% more time points. The power bench runs 56 times in CI and
once more in each model run, so run trim-8 took 49 min 53 s on 8 cores
against the 30-minute budget. At code 0 the pair passes both edges within a
nanosecond and moved efficiency by 0.01 point and the turn-on voltage by
0.03 point at tt. The pair now sits beside the core, in the macro's assembly
(benches/macro.spice) as the power switch does, and the power bench leaves
it out as it leaves the switch out; the model bench, whose transistor run is
the power bench, runs the model with no trim, and the trim bench's power runs
put the pair back in through benches/fixture_trim.spice. At ss_hot and
ff_hot the trim bench's model runs only the stated codes, since the host's
code is chosen at tt (20 s there against 90 s for the search at tt). A
power run now takes 0.73 min on average in CI, and the model bench 2.2 min
against 3.9 (run split-8).

The whole CI run then took 39 min 15 s on 8 cores (run split-8), still
against 30. The trim bench is now the sign-off's longest path: its three
runs start about 14 minutes in, once the locked rows' runs have all begun,
and take 13.2 to 14.7 minutes each, against the plan's 10 minutes a corner
on one thread (14.6 minutes at tt in run trim-alone-tt, one thread beside
six other runs). Nine transistor power runs with the pair take 75 to 84 s
each, over 11 minutes of it, and the pair's 68 transistors are in all of
them. Three attempts are recorded for each budget: the block cut from 48 to
34 transistors (run trim-lean), the model search at 40 cycles instead of
80, and this change (the pair out of the power and model benches, the model
at the stated codes alone at the hot corners). Both budgets stay in
signoff/pending. What is left to try: start the trim bench's power runs
from the model's steady state at the stated code instead of the five-cycle
pre-run, which is 5.1 us of each run's 13.3 us, and share the static code
decoding between the two copies.

Wake bench through the package took 9 minutes
---------------------------------------------

With the stated package, the wake bench's four cases in one transient took
8 min 53 s at tt (run pkg-first), against 2 min 5 s on ideal supplies and
the plan's 3 minutes. Each case's bonds ring at their own instants, and in
one matrix every case takes the time steps of all four. The single vdd bond
also rang with the control rails near 110 MHz after every hard edge, about
±50 mV for tens of nanoseconds. One case alone took 82 s, 44 s with an ideal
100 pF behind 3.2 ohm from vdd to vss inside, and 47 s with the same from
the kit's devices (run pkg-cases), where the four cases in one transient with it still took 5.3 min. The damped decoupling is now its own
leaf, dashu_decap, in the macro's assembly, the wake bench runs each case in
its own ngspice process, and its time step is at most 1 ns as in the other
long benches. The four cases take 2 min 44 s at tt alone (run pkg-wake-tt)
and 2.8 to 3.05 min a corner with four corners at once (run pkg-corners).
The same decoupling hardly moves the dip itself (vdd less vss inside at
least 83.8% of vdd at tt with or without it), since vss inside rises within
half a nanosecond, faster than a capacitor behind the 1 nH vdd bond and its
damping resistor can follow, but it lowers the vss bounce at tt from 0.191
to 0.169 V and ends the ringing within a few nanoseconds.

A digital node and a written vector with one name
-------------------------------------------------

The first run of the one-case wake deck wrote no table: wrdata stopped with
"Option 'singlescale' not possible", because the co-simulation's event node
``release`` and the written vector ``release`` (the reset release against
vss inside) had one name and different lengths. The event node is now
``release_d``.

State bench stops at a clock edge
---------------------------------

The first cut of the state bench (the routed sequencer's transistor
netlist and the power switch, their rails following the wake bench's record
of vdd and vss inside) stopped with "Timestep too small" at the node inside
the host's clock buffer (xbuf_clk.net1), on a rising clock edge at 1.31 us
or 0.80 us of bench time, in the recorded run and with plain DC rails alike
(runs state-try), so the record is not the cause. It also took 5.8 to 7.2
min against the 4 minutes aimed at. Not yet tried: the clock straight from
its source, other solver options and a shorter window. The row stands in
signoff/pending. The same runs showed that scripts/bench_deck.tcl looked for
"timestep too small" in lower case only, while ngspice writes "Timestep too
small", so a deck run by a command bench that aborted that way passed the
check and was caught only by its post script. The check now ignores case and
also reads "simulation(s) aborted".

