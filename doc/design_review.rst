Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases
through it, and fixed after their findings. A second review of the plan added
case S1, the review of the first whole circuit added R13 to R17, the review of
the drawn core added L1 to L3, and the review of the sequencer, its
co-simulation and the model added Q1 to Q6. An independent review of the drawn
core, the sequencer and the model added R18 to R28, and the review of the
power-gated sequencer and the duty-ratio trim added T1 to T5, the review of
the first release R29 and R30, the review of the supply network and the phased
channels C1 to C6, and a later reading of the burst bench D1. The table keeps
each finding with the test or run that covers it and whether that has run.
"Signoff" means the bench runs in every ``signoff run signoff/dashu.toml``, so
in CI, at every corner the row names. Runs named here are listed in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - An enable translator built like the phase shifter, with no current
       limit, never lets ``en_hv`` rise at ss_cold with vdd at 1.08 V.
     - serious
     - A separate ratioed, non-latching ``dashu_enable_shifter``, its
       pull-down 4.35 times the load at sf, 0 C, vdd 1.08 V, vhv 3.6 V.
     - Block bench ``benches/shifter.sp``, run outside CI at tt, ss_cold,
       ss_hot, ff_hot, ss_cold with vhv 3.6 V (20 mismatch samples each at
       3.0 V and 3.6 V) and the sf 0 C crossing. Both cells switch everywhere:
       phase delay at most 3.2 ns, ``en_hv`` at most 9.6 ns.
   * - R2
     - Losing vdd mid-burst left ``en_hv`` and the phase latches in their
       state, so a switch stayed on.
     - serious
     - The enable translator drops ``en_hv`` whenever ``bias_en`` is not
       actively high, and the driver NANDs hold both switches off.
     - Powerdown bench (signoff): vdd falls over 1 us with vhv held, with the
       phases frozen in P, in the park and dead, and a case with no vdd at
       all. The own row ``powerdown_gates`` (``powerdown.gate_on_v`` at most
       0.1 V) holds the gates off at the end. The cases start from rest, not from a running burst.
   * - R3
     - Power-down waited for parked clocks, so a host that stops ``clk``
       kept the reference and N switch on.
     - serious
     - ``bias_en`` is ``en`` through gates only.
     - Powerdown bench (signoff) drops the enable with the phases frozen in
       each quarter, and its sequencer deck holds the transistor-level
       sequencer in power-down with ``clk`` stopped. The logic bench
       (signoff) stops ``clk`` in each quarter of a burst before ``en``
       falls and checks that ``bias_en`` follows ``en`` with no clock:
       0 failures in run seq-8.
   * - R4
     - With ``out`` idling high, the first P quarter moves nothing and the
       first edge comes late.
     - serious
     - The reset state requests the park, then one dead quarter and P at
       most six clocks after ``en``.
     - Wake bench (signoff): ``out`` idling high and held low, ``en`` 1 ns
       after and before a clock edge. first_edge_us is 1.534 at tt and 1.536
       at ss_hot in run drawn-8 (limit 2), and at most 1.536 at every
       crossing (run crossings-final). The high cases hold ``out`` at vhv
       for the first nanosecond (doc/failures.rst).
   * - R5
     - The power-down figure left out the sequencer's clock.
     - serious
     - First a clock gate in the sequencer. Now the sequencer's whole
       supply is switched off in power-down (Q2, T2).
     - Powerdown bench (signoff): the routed sequencer on the kit's
       transistor-level cells behind the header, with ``en`` low and
       ``clk`` running or stopped, or vdd lost, is added to the core's worst
       case, and the own row ``powerdown_sequencer`` holds its share to the
       plan's 0.5 uA at 85 C: 0.060 uA at ff_hot (run pd-ff_hot).
   * - R6
     - Starting the power bench at the source edge left the motional current
       wrong, so vds_on read anywhere from 0 to 8%.
     - serious
     - A pre-run measures the phase-to-switch delay and the phase sources
       are moved earlier by it. The post script fails a run whose last two
       turn-on voltages differ by more than 0.3 point.
     - Power bench (signoff) with ``scripts/power_post.tcl``, whose drift
       check has a known-answer test. The settling itself is R13.
   * - R7
     - CI did not fit its time.
     - serious
     - Short wake bench, 34 us burst, faults on short rows, and a merged
       extraction of the bridge (L2).
     - README run table with the measured times. The whole ``.ci/run``,
       both configurations with five faults, the model, the logic bench and
       the stock flow, took 21 min 48 s on 8 cores (run gated-8) and
       61 min 25 s on 2 cores with taskset (run gated-2), with the power
       switch in the wake, burst and powerdown benches. With the trim, its
       block, interlock and trim benches and a sixth fault, it took 39 min
       15 s on 8 cores (run split-8) and 102 min 37 s on 2 (run split-2):
       the 30-minute budget is missed again and stands in signoff/pending.
   * - R8
     - Every on HV gate sees 3.6 V at vhv = 3.6 V.
     - serious
     - No circuit change. Gate lengths are 0.6 um (NMOS) and 0.5 um (PMOS)
       or longer in every HV device, read from the netlists.
     - Power and burst benches (signoff) print vgs_max_v and vds_max_v at
       every corner. The measurement has known-answer tests.
   * - R9
     - The shunt array was sized for the motional branch alone.
     - minor
     - Sized from the whole load, 1.582 nF at the node. With the measured
       2.1 pF of drain capacitance that is 141 units, 191 pF.
     - Power bench (signoff): vds_on_pct at most 4.01 at every corner in run
       drawn-8. Run shunt-166 (22 December 2026) is a copy of the project
       with ``make shunt UNITS=166`` (225 pF), before the reference rework,
       with ``signoff sim`` of the power bench at tt and ss_hot and 20
       mismatch samples each. It gives vds_on_pct 3.95 (tt) and 4.88
       (ss_hot) against 3.21 and 4.01 with 141 units in run drawn-8, so the
       resized array is 0.7 to 0.9 point lower, near the point the review
       expected. All 43 of its runs completed.
   * - R10
     - ``rst_n`` mid-burst released both switches with the motional current
       flowing.
     - minor
     - Reset goes to the park.
     - Logic bench (signoff) pulses ``rst_n`` in each quarter of a burst and
       checks the park after it. ``rst_n`` is asynchronous, so from a P
       quarter it goes to the park with no dead quarter (Q1). The burst
       bench pulses ``rst_n`` late in a P quarter (T3).
   * - R11
     - The park went straight to P, so a faster P path overlapped the N
       switch.
     - minor
     - A dead quarter always separates the park from P.
     - Burst bench (signoff) from the park into the first burst, with the
       co-simulated sequencer and the own row ``burst_overlap``
       (``burst.overlap_ns`` at most 0). The start of later bursts, and the
       dead quarter from a P quarter into the park on ``en`` low, are
       checked in the logic bench (signoff) on every clock, not on
       transistors.
   * - R12
     - The ZVS window holds only for a common delay, a P-to-N skew acts to
       first order.
     - minor
     - Skew budget of 4 ns over corners and 0.5 ns sigma.
     - Driver bench ``benches/driver.sp``, run outside CI at tt, ss_cold,
       ss_hot, ff_hot, sf and fs at 0 C: skew at most 0.27 ns, sigma 0.014
       ns over 20 samples at tt. The own row ``skew_mismatch`` (R16) holds
       the skew over the mismatch samples at tt and ss_hot in signoff.
   * - S1
     - In power-down ``vbp`` is at vhv, so the latch node that should be high
       can leak low. An output taken through an inverter of that node reads
       as on when ``en_hv`` releases the drivers, about 1 us before ``vbp``
       is valid, and both switches short vhv to vss.
     - serious
     - Each shifter's output is the node its own NMOS pulls low while the
       phase is off, with no inverting buffer.
     - Shifter bench (outside CI): both latch nodes at 0 V while ``vbp``
       ramps over 1 us, ``out`` stays at about 1 mV at every corner. Wake
       bench (signoff): all four cases start with both latch nodes of both
       shifters at 0 V; the own row ``wake_overlap`` (``wake.overlap_ns`` at most 0) holds, and the
       vhv current before the first P quarter is about 6 mA at tt, the park's
       gate charge.

   * - R13
     - After six settling cycles the power bench read efficiency 1.0 point
       low and vds_on 0.5 point high against a 30-cycle run.
     - serious
     - Both branches start at their periodic state under the ideal node
       waveform, a five-cycle pre-run gives the motional fixed point from
       its last four turn-on samples, and three cycles settle before the
       four measured ones.
     - Runs bench-final and settle-final (below): within 0.04 point of
       efficiency and 0.03 point of vds_on at tt and ss_hot, and within
       0.04 and 0.03 at ss_cold and ff_hot on the schematic bridge (run
       r13-corners).
   * - R14
     - The power deck stopped at 1 ps with "timestep too small" for small
       changes of the circuit.
     - serious
     - Cause found (doc/failures.rst): the stated charges stepped in at the
       operating point, the step control fell to femtoseconds, and the
       switch node's C/h turned round-off into branch-current errors above
       abstol. The state now ramps in between 0.5 and 20.5 ns. No tolerance
       was changed.
     - 24 runs of eight load variants at tt and ss_hot (run r14, among
       them the Cm of 280 pF that had stopped), 21 at ss_hot with mismatch
       (run r14-mismatch), 43 of the 225 pF copy (run shunt-166), one on
       the unmerged extraction (run fingers-tt) and the 48 power runs of
       run drawn-8 on the merged extraction: all completed.
   * - R15
     - The reference settled in 1.881 us at ss_hot against the plan's 1 us,
       and bias_startup was 92.5%.
     - serious
     - The beta-multiplier loop sat on the loaded ``vbp`` (3.35 pF) and crept
       up on its closed-loop pole, about 0.6 us at ss_hot where the PMOS
       diode's gm is lowest. The loop now has a light node of its own, an
       output branch drives ``vbp``, and a proportional boost slews it.
     - wake_bias (signoff) at most 0.540 us and bias_startup at least
       99.999% at every corner (run drawn-8). The crossings run holds
       wake.bias_settle_us to 1 us and startup.iref_pct to 95%, and all
       pass (run crossings-final, worst 0.51 us).
   * - R16
     - The mismatch run stood at tt only.
     - serious
     - zvs_mismatch runs 20 samples at tt and ss_hot, and the own row
       ``skew_mismatch`` holds power.skew_ns within ±4 ns over the same
       samples.
     - Signoff, run drawn-8: vds_on_pct 3.18 to 3.22 (tt) and 3.99 to 4.03
       (ss_hot), skew_ns −0.069 to 0.015 ns (tt) and −0.080 to −0.004 ns
       (ss_hot).
   * - R17
     - An array short of units is no fault that a row sees.
     - minor
     - The planted slip is units of 60 × 60 um, four times the capacitance
       (fault_shunt_units, a patch to the array's generator).
     - Signoff faults, run drawn-8: caught by spec:zvs. A copy with the
       patch gave vds_on_pct 16.9 at tt.
   * - L1
     - The drawn buses carry the peak motional current with no resistance
       in the extraction, so their resistance must be estimated by hand.
     - minor
     - Buses sized on TopMetal1 and TopMetal2 within the kit's current
       density rule.
     - The first estimate (6.6% of Ron) counted half the loop. R27 and the
       section on the loop resistance below replace it.
   * - L2
     - Magic extracts the bridge as 572 fingers, and a power run on that
       netlist took 6 min against 30 s, which put CI out of its budget.
     - serious
     - ``make extracted`` merges parallel fingers, adding widths, finger
       counts, junction areas and perimeters, as LVS does, and the
       configurations simulate that netlist.
     - Runs merged-tt and fingers-tt at tt and vhv 3.0 V: efficiency 95.54%
       against 95.57% and vds_on 3.283% against 3.273%. Not compared at
       another corner.
   * - L3
     - Class DE tuning rests on the transducer's Cm. With Cm 2% low the turn-on
       voltage reaches 9.3% at tt and 9.8% at ss_hot, and 4% low gives 21.6%
       at tt, above the specification's 10%.
     - serious
     - None in the circuit yet. The specification's load is the stated
       Van Dyke model, and its later duty-ratio trim search is the place to
       follow a transducer that differs. The datasheet states the
       tolerance of Cm that the fixed phases allow (about 2%).
     - Run r14 (load variants on the schematic bridge, 22 December 2026):
       Cm 275, 280, 290 and 295 pF, Rm 30.5 and 33 ohm, C0 1.36 and 1.42 nF.
   * - Q1
     - ``rst_n`` is an asynchronous reset, so asserted in a P quarter it
       turns P off and N on at the same clock-free instant, with no dead
       quarter between them.
     - minor
     - None. The drivers turn a switch off faster than on (2.1 ns against
       3.05 ns phase to gate at tt, from the model bench's
       characterisation), which leaves about 0.9 ns with both off. The node
       is then pulled low by N with up to the motional current flowing, a
       hard edge but no overlap.
     - Logic bench (signoff) exempts this one transition from its
       dead-quarter check and checks the park after it. On transistors the
       burst bench now pulses ``rst_n`` in a P quarter, and the switch block
       holds ``phase_n`` until ``phase_p`` has been low about 5 ns (T3).
   * - Q2
     - The sequencer's idle share is above the plan's 0.5 uA at ff_hot. Its
       flops leak about 20 nA each there, and the clocked synchroniser and
       clock gate draw about 0.29 uA.
     - minor
     - Three recorded attempts (below) showed that no powered sequencer
       with this state meets 0.5 uA. The whole sequencer is now power-gated
       by dashu_power_switch: a thick-oxide header to ``vdd_seq``, the
       ``bias_en`` buffer, a supply-good flag that releases the reset, and
       isolation of both phases.
     - Own row ``powerdown_sequencer`` (signoff): 0.060 uA at ff_hot, 85 C
       (run pd-ff_hot), met at every corner. It left signoff/pending.
   * - Q3
     - d_cosim loads one Icarus a process and cannot restart it after
       ``reset``, so the wake bench's four cases hung after the first.
     - serious
     - The four cases run as four copies of the circuit in one transient,
       behind one d_cosim instance with four sequencers.
     - Wake bench (signoff) at every corner, run seq-8.
   * - Q4
     - The transistor-level sequencer costs about 70 s a simulated
       microsecond, so the powerdown bench with it in every case would not
       fit CI.
     - serious
     - The powerdown bench is a command that runs the core's cases without
       the sequencer and a short sequencer deck, and adds the core's worst
       case to the sequencer's worst share. The sum overstates the macro,
       because the sequencer has no supply in the cases that lose vdd. The
       sequencer's power in a burst is left out of the power bench's total,
       which moves efficiency by 0.017 point at tt and 0.015 point at ss_hot
       (runs seqpower-tt and seqpower-ss_hot, ``make sequencer-power``).
     - Powerdown bench (signoff), run seq-8, and the two sequencer power
       runs outside CI.
   * - Q5
     - The model's gate energy comes from a drive deck that holds ``out``
       with a source, so the P switch's gate-drain charge is not counted as
       supply energy.
     - minor
     - None. Estimated at about 0.1% of supply power, not simulated.
     - Model bench (signoff): model_agreement 0.15 point at tt and at most
       0.18 at every corner in run seq-8.
   * - Q6
     - The powerdown bench simulates yosys's netlist of the sequencer (113
       cells), not the routed block. The stock flow adds 51 hold delay
       cells, 13 clock-tree buffers (some on the free clock) and 36 port and
       placement buffers (run flow-2). By the slow Liberty the routed block
       leaks about 243 nW against about 90 nW, and the clock-tree buffers on
       the free clock would add to the clocked share.
     - minor
     - The routed netlist in every bench that simulates the sequencer's
       cells (R21).
     - See R21.
   * - R18
     - The README's test command failed in a fresh shell: the flow script
       needed ``FLOW_HOME``, which only .ci/run set, and the demo's plot
       needed gnuplot, which nothing installed.
     - serious
     - The Makefile takes the kit and the stock flow from their installed
       places (/opt/pdk and /opt/orfs/flow) unless the environment names
       others, sets ``PDK``, and installs Tcl, tcllib and gnuplot from
       Debian where they are missing. flow/run.tcl falls back to the same
       flow. The README's set-up opens with ``make demo`` and ``make test``,
       and .ci/run calls ``make test``.
     - ``make demo`` in a clean clone with an empty environment apart from
       PDK_ROOT and PATH and an empty HOME (run demo-fresh), and ``bash
       .ci/run``, which calls ``make test``, in the same environment (run
       gated-8).
   * - R19
     - ``on_cycles`` written from 0 to non-zero in the last quarter of a
       held park: the park's end was decided from ``on_zero`` on the edge
       into that quarter and again on the edge out of it, so ``phase_n``
       fell and ``phase_p`` rose on the same edge (0.41 ns apart at the
       gates at ss_hot, P turning on hard at 0 V). It failed on the RTL,
       yosys's netlist and the routed netlist.
     - serious
     - Both counts are sampled once, on the edge that starts the last
       quarter of a burst or park, which loads the next section into the
       ``burst`` and ``count`` registers. The last quarter of a park is dead
       exactly when ``burst`` holds a burst, and P also waits for the dead
       quarter in the ``phase_n`` register, so a count that changes at its
       sampling edge can cost a P quarter but never the dead one.
     - Logic bench (signoff): 198 cases write the counts 0.5 ns after each
       quarter's edge, mid-quarter and 0.5 ns before its end, in every
       quarter of a held park, the wake-up park, the first and last cycle
       of a burst, the last cycle of a park and a continuous wave, and the
       reference checks a dead quarter before and after every P quarter.
       Run r19-before (the new bench on the old RTL and its routed
       netlist): 4449 failures in 36 cases, among them 9 cases of P with no
       dead quarter after N. Run r19-after: 0 failures on the RTL and the
       routed netlist.
   * - R20
     - ``en`` low for one clock, as seen in a P quarter, gave P, dead, P
       with no N between.
     - minor
     - Design fix rather than a minimum low time. Once the synchroniser
       sees ``en`` low the sequencer goes back to its reset state, from a
       P quarter through one dead quarter, and P comes again only after a
       new wake-up park. In the macro a low ``en`` also resets the
       sequencer and closes the isolation, but a glitch too short to trip
       the supply-good flag can still reach the synchroniser, so the logic
       must be safe on its own. The walk's dead quarter already holds
       "park" as the next section, so the fix costs no flop.
     - Logic bench (signoff): 63 cases of ``en`` low for 1, 2 and 3 clocks
       at every burst quarter and offset, 1 ns across the end of each
       quarter and 10 ns inside it, in the park's last cycle and the
       wake-up park, and together with ``rst_n``. Run r19-before: 6 cases
       of P after a low ``en`` with no park between. Run r19-after: 0.
   * - R22
     - ``model_agreement`` cannot tell a lossy model: with no gate or bias
       energy the model was 1.28 points off, with 10 mΩ switches 2.15, both
       inside 3.
     - minor
     - The model bench also prints the model's supply power and fundamental
       power against its own transistor run, as errors in percent.
     - Own rows ``model_supply_power`` (``model.supply_error_pct``) and
       ``model_output_power`` (``model.pout_error_pct``), each at most 2%
       at tt and printed at every corner (signoff). Run model-r22-tt:
       0.057% and 0.060%; run gated-8, on the redrawn bridge: 0.11% and
       0.060%.
   * - R23
     - The model's 1 kHz train ran its own copy of the sequence, so a
       sequencer slip never reached it.
     - minor
     - The model instantiates ip/dashu_sequencer.sv on its own 3.928 MHz
       clock, resets and enables it, and frames its carrier cycles from the
       P quarters that the RTL gives.
     - tests/model.test case model-5 (bursts of two cycles every three,
       the first P quarter 5.5 clocks after the start, as the RTL puts
       them). Own row ``model_train_zvs`` (``model.train_first_zvs_us`` at
       most 12 us, every corner, signoff). Run model-r22-tt: 8.656 us for
       each of the three bursts.
   * - R24
     - With Rm 20% low the node overshoots its rail through the body diode
       before each turn-on, and the power post script stopped ("no clear
       on-interval") where an independent reading gave 93.8% and a turn-on
       voltage of −7%.
     - serious
     - The turn-on voltage is signed, negative where the diode holds the
       node past the switch's own rail. Ron is fitted only on samples where
       the node has settled (slew at most 2 V/us), so the capacitive spike
       of such a turn-on, which set the old reference peak, is left out.
     - Known-answer test power-post-diode in tests/measure.test (node 7%
       above vhv and 4% below ground before turn-on, a current spike of
       three times the motional peak): −7% and −4%, Ron 2.0 and 1.5 Ω. The
       previous script fails it. ``make load-power`` with
       tests/cases/load_rm_low.txt (run rm-low-tt, outside CI): 93.90%,
       16.73 mW, turn-on −7.09% and third harmonic −12.41 dBc at vhv 3.3 V,
       and 93.76%, 13.80 mW, −7.03% and −12.42 dBc at 3.0 V. Note that the
       third harmonic of such a transducer lies only 0.4 dB inside the
       specification's −12 dBc.
   * - R25
     - The output devices at the pad carried single guard rings 3.6 um apart
       (the P array's NWell to the N array's p+ ring), tied only along
       their outer sides through 0.16 um Metal1 (about 38 Ω and 23 Ω at
       mid-length).
     - serious
     - Double rings between the arrays, as the SG13G2 Layout Rules ask for
       the n- and p-channel devices of output buffers (section 7.2.1,
       Latch-up Protection on Output Buffers, items 4 and 5). Each array
       keeps its own inner ring, the N array gets an outer NWell isolator
       ring tied to vhv and the P array an outer p+ isolator ring tied to
       vss. Every ring carries Metal1 to Metal5 along its whole length, and
       no point of a ring lies more than about 1.3 Ω from its supply.
     - The kit's latch-up deck (``make bridge-latchup``, run rings-latchup)
       and antenna deck (run rings-antenna) find nothing, the kit's full
       DRC finds nothing (run rings-drc), and signoff's DRC and LVS pass
       in every ``signoff run signoff/dashu_bridge.toml`` (run rings-signoff
       and CI). The guideline itself is read, not checked by a deck.
   * - R26
     - TopMetal1 density of the bridge was 73.05% against the kit's 70%
       maximum, which chip fill cannot lower.
     - minor
     - TopMetal1 comb fingers narrowed to 3.9 um under 4 um of TopMetal2,
       and the vhv spine moved to TopMetal2.
     - The kit's density deck (``make bridge-density``, run rings-density):
       TopMetal1 66.26%, TopMetal2 67.00%, Metal2 to Metal5 at most 43.8%
       (maximum 60%), Activ 42.16% (maximum 55%). Metal1 is 20.19%, under
       its 35% minimum (M1.j), which chip fill raises.
   * - R27
     - The bus estimate L1 counted half the loop. The full loop was
       0.119 Ω (P, 8.4%) and 0.192 Ω (N, 13.3%) by hand, and 0.141 and
       0.192 Ω by Magic's RC extraction.
     - minor
     - TopMetal2 stacked on every comb finger, taller buses, Metal2 columns
       along the whole finger in every unit, five rows of TopVia1, and the
       supply ports moved to the middle of the cell's top (vhv) and bottom
       (vss) edges. The cell grew from 12,535 to 14,893 um².
     - Hand estimate at typical resistances 0.048 Ω (P, 3.4%) and 0.101 Ω
       (N, 7.0%), and Magic's RC extraction 0.075 Ω (5.3%) and 0.136 Ω
       (9.5%), run rings-rc (``make bridge-rc``, outside CI). At the kit's
       maximum resistances the N loop is 12.3% of Ron at tt (section on the
       loop resistance below).
   * - R21
     - The powerdown and logic benches simulated yosys's netlist, while the
       routed block adds 51 hold, 13 clock-tree and 36 port buffers and
       re-maps the logic.
     - serious
     - ``make flow`` runs the stock flow before the sign-off, and the logic
       bench, the reset test and the powerdown bench take its routed
       netlist (211 cells). The sign-off's flow bench reads the flow's
       reports and fails on a netlist older than its sources.
     - Logic bench and reset test on the RTL and the routed netlist
       (signoff): 0 failures and 0 unknowns in run r19-after and in CI.
       Powerdown bench (signoff) on the routed netlist behind the header:
       run pd-routed-ungated, the routed netlist powered as before with no
       clock gate, drew 4.108 uA at ff_hot with the clock running and
       1.567 uA stopped. Behind the header (run pd-ff_hot) the share is
       0.060 uA.
   * - T2
     - With ``vdd_seq`` switched off the clock gate draws nothing, patched or
       not, so fault_clock_gate can no longer fail any row, and the gate has
       no job.
     - serious
     - The clock gate and its fault are gone. The logic's planted fault is
       fault_dead_quarter: the park goes straight into P.
     - Own row ``powerdown_clock`` (signoff): the running clock reaches only
       the unpowered block's input pins, 0.016 uA at ff_hot (run pd-ff_hot).
       fault_dead_quarter fails ``logic_bench`` (run dq-catch: 6330 failures
       over the RTL and the routed netlist, 1049 P quarters with no dead
       quarter before them on each; and in CI).
   * - T3
     - Isolation gated by the reset release follows ``rst_n``, so a reset in
       a burst forces both switches off with the motional current flowing,
       which reopens R10.
     - minor
     - Isolation opens on the latched supply-good flag with ``en`` and
       closes on ``en`` alone (0.29 to 0.59 ns), never on ``rst_n``. The
       sequencer's asynchronous reset drops ``phase_p`` and raises
       ``phase_n`` at the same instant, and the P turn-off path is about
       0.4 ns slower than the N turn-on path, so the switch block lets
       ``phase_n`` rise only once ``phase_p`` has been low for 4.9 to 7.7 ns
       (4.05 ns at the fs 0 C crossing).
     - Block bench (outside CI, run psw-corners): ``phase_n`` stays within
       3e-5 V of vdd while ``rst_n`` is low. Burst bench (signoff): ``rst_n``
       low for 50 ns at 0.8 of a P quarter after about thirty cycles, with
       ``burst_overlap`` (0 ns) and the own row ``burst_reset_excursion``
       (at most 0.3 V): 0.044 V at tt and 0.055 V at ss_hot (runs burst-tt
       and burst-ss_hot). Logic bench (signoff): every falling ``rst_n``
       gives the park within 1 ps.
   * - T4
     - With a release delay the wake bench's worst case is a clock edge just
       before the release, not the enable, and ``vdd_seq`` carried no load.
     - minor
     - Each wake case's clock starts from that case's ``rst_seq_n``, with its
       first edge 1 ns after the release or one period less 1 ns after it,
       and ``vdd_seq`` carries 1.8 pF, the routed block's largest
       capacitance (1.58 pF at ss_cold to 1.81 pF at ff_hot, from the charge
       into ``vdd_seq`` in the powerdown bench's header deck).
     - Wake bench (signoff): own row ``release_delay`` (at most 100 ns),
       54.1 ns at ss_hot, and first edge 1.593 us at ss_hot (runs wake-tt and
       wake-ss_hot); at most 53.0 ns over the crossings (run
       crossings-gated).
   * - T1
     - The trim holds P's falling edge while an asynchronous reset, or a
       10 ns low on ``en``, in a P quarter turns N on at once: at code 4
       about 50 ns with both switches on at about 1.1 A, at code 7 at the
       slow corner 120 ns at 0.7 A. The dead-time budget assumed that the
       sequencer always leaves a dead quarter.
     - serious
     - Break before make in ``dashu_on_trim``: each copy's rising edge
       waits until the other copy's output has been low for 2.4 to 4.2 ns,
       which covers the P path turning off up to 0.4 ns after the N path
       turns on. In normal running the other output fell a dead quarter
       earlier, so no edge waits.
     - Block bench ``on_trim`` (signoff): own row ``trim_interlock`` (at
       least 1 ns), N's output 2.67 ns after P's at tt and 2.37 to 4.22 ns
       over the corners when both phases swap at once at code 7 (run
       split-8), at least 2.11 ns at the 14 crossings (run crossings-trim).
       Interlock bench (signoff): own row ``trim_overlap`` at code
       7 with ``rst_n`` low at 0.8 of a P quarter and ``en`` low for 10 ns
       at half of one, 0 ns at every corner. N's gate comes on 2.2 to 3.6 ns
       after P's goes off after the reset and 9.3 to 24.1 ns after it after
       the short low, with P held 76 to 115 ns (run split-8).
       fault_trim_interlock, the start gate no longer reading the other
       copy, gives 68.5 to 100.5 ns of overlap (run split-8). The short low
       on ``en`` also drops ``en_hv`` for a moment, so the drivers take P
       off 11 to 15 ns after the edge and P comes back on 32 to 53 ns after
       it, while the trim still holds it, with ``out`` at 3.12 V on 3.3 V
       at tt and 2.71 V on 3.0 V at ss_hot: one P edge at up to 10% of vhv,
       at a short low on ``en`` only (run interlock-corners, on the
       48-transistor block; not measured again on the 34-transistor one).
   * - T5
     - The host sets one static code, but a bench that picks the code again
       at each corner overstates the trim: code 4 spans 33 to 69 ns over
       35%, about 5.7 to 6.0% for Cm 2% low against the 4.0% that a
       per-corner choice prints.
     - minor
     - The trim bench picks the codes at tt only. The spread file states
       the code that the host sets for each transducer, and the transistors
       run those codes at tt, ss_hot and ff_hot. At ss_hot and ff_hot the
       model runs the stated codes alone, for its error against the
       transistors, and makes no choice.
     - Trim bench (signoff), run split-8: worst turn-on voltage 7.18% at
       tt, 7.95% at ss_hot and 6.94% at ff_hot, at least 11.47 mW and
       94.11%. In run trim-8, where the model still searched at every
       corner, the search would have changed 5 of the 9 codes at ss_hot and
       all 9 at ff_hot. Own row ``trim_code_loss`` (at most 0.5 point at
       tt): the stated codes lose 0.056 point in the model against the
       search's picks, which moved for two near ties (c0_low10,
       c0_high10).
   * - R28
     - The documents stated device voltages without citing the kit's
       rating, a netlist comment called the lengths rated for 3.6 V, runs
       named in the documents were missing from the run table, "extracted"
       named a view where only the bridge is drawn, a fixed failure was
       still called open, and the crossings table referred to a plan
       section outside the project.
     - minor
     - The datasheet cites the SG13G2 Process Specification, sections 2.4
       and 2.5 (|VGS| up to 3.3 V at 27 C for L of at least 0.6 um NMOS
       and 0.5 um PMOS). The bias netlist's comment is corrected, the view
       is called "bridge extracted", doc/failures.rst and the crossings
       table's text are mended, and every run named in doc/ is in the
       README's run table.
     - Reading. Every run named in doc/ was checked against the README's run
       table at this release.
   * - R29
     - Every bench feeds the macro from ideal supplies. With one bond per
       supply, the hard-switched edges at wake-up, in a burst's first cycles
       and at a reset in a burst (up to 0.66 A from vhv) lift the macro's
       vss by 0.46 V and bring vdd less vss inside to 0.58 V for 1 to 3.4 ns
       at a time, which the co-simulated sequencer cannot see.
     - serious
     - The plan's stated package in the benches that see hard edges, several
       supply pads, damped decoupling inside the macro if the budgets need
       it, and rows on the internal supplies.
     - Fixed. The wake bench runs through the stated package
       (benches/package.spice, three pads for vhv and vss and one for vdd,
       1 nH and 0.1 ohm each) at every corner, with damped decoupling
       between vdd and vss inside (dashu_decap, about 95 pF behind 3.4 ohm).
       Own rows wake_vss_bounce, wake_vdd_inside and wake_vhv_inside hold at
       every corner in run pkg-corners: vss inside at most 0.212 V against
       the board's ground, vdd less vss inside at least 82.0% of vdd and vhv
       inside within 7.9%, all at ff_hot. The largest HV device voltages
       with the ringing are 4.04 V drain-source and 3.61 V gate-source at
       ff_hot. Still open: the run of the routed sequencer's cells and the
       power switch through the recorded internal supply (own row
       state_upsets) is not built. Its first cut stopped with "timestep too
       small" at a clock buffer, and the row stands in signoff/pending.
   * - R30
     - Every burst ends with a dead quarter and then the park's N quarter,
       so N turns on hard from vhv once a burst, about 7 nJ and a peak near
       2 A.
     - minor
     - The burst's last N quarter runs straight into the park with N held.
     - Fixed in the sequencer's RTL. The logic bench checks on the RTL and
       on the routed netlist that N is never off for a lone dead quarter
       before the park (0 in run pkg-logic, 873 times on the first release's
       sequencer in run pkg-logic-old),
       and the planted fault_burst_end puts the old line back and fails the
       logic_bench row. The model bench counts N turn-ons above 10% of vhv
       after each burst's last P quarter in its 1 kHz train
       (train_end_hard_n, 0 at tt in run pkg-model-tt), and the train rows
       hold. A low ``en`` seen in the dead quarter after N still turns N on
       hard once, at a power-down, as the review accepts.
   * - C1
     - The trim delays only the falling edge that starts each swing, so a
       channel's fundamental lags by about half the extension, and a phase
       row with different codes per channel fails by construction.
     - serious
     - The phase row holds at equal codes on equal loads, and the array bench
       prints each channel's shift against code 0 for its own code.
     - Open: the array is not built (signoff/pending, dashu_array).
   * - C2
     - With ``out`` idling low, each channel's first edge comes at 1.65 us
       plus code times 127.3 ns, past the 1.8 us budget from code 2.
     - serious
     - The array's wake row runs at codes 0, 2, 4, 6 from ``out`` low with a
       limit of 1.8 us plus code times 127.3 ns a channel.
     - Open: the array is not built (signoff/pending, dashu_array).
   * - C3
     - Masks and codes sampled at the reset release follow ``rst_n``, so a
       mask written in a burst and a reset open both switches of a parked
       channel with current still flowing.
     - serious
     - Masks and codes captured when ``en`` rises and held until it falls,
       the mask in always-on latches, each channel's ``bias_en`` through
       gates only.
     - Open: the phaser and the array are not built (signoff/pending,
       dashu_array).
   * - C4
     - A masked channel's phases still toggle its trim pair and shifter
       inputs, about 0.13 uA.
     - minor
     - The isolation holds a masked channel's phases low; a 0.5 uA row from
       both supplies.
     - Open: the array is not built (signoff/pending, dashu_array).
   * - C5
     - The array's benches add 100 to 135 core-minutes to CI.
     - serious
     - CI runs the array at ss_hot only; the other corners and cases are make
       targets whose results are recorded.
     - Open: the array is not built. CI already misses its 30-minute budget
       on 8 cores without it (doc/failures.rst, signoff/pending).
   * - C6
     - Only leaves are listed and the decks join them through schematic
       hierarchy, so the assembled macro is never signed off: a swap of
       nets between leaves passes every leaf's checks.
     - serious
     - A configuration of kind analog for the assembled macro: DRC, LVS and
       the efficiency row on its whole extraction.
     - Open: the macro's assembly is not drawn, which comes after the
       phased channels.
   * - D1
     - After a reset or short ``en`` low mid-burst, the next burst's first
       P turn-on is hard and ``out`` leaves a rail.
     - minor
     - Documented; the figure is stated for the park only.
     - Reading; the burst bench ends before the restart.

The sequencer's power-down share
--------------------------------

Q2's row, ``powerdown_sequencer``, had three recorded attempts, each
``signoff sim signoff/dashu.toml powerdown --corner ff_hot`` (85 C, 1.32 V).

.. list-table::
   :header-rows: 1

   * - Run
     - Sequencer
     - Cells (flops)
     - Clock running
     - Clock stopped
   * - pd-seq-1
     - first cut, up-counter compared with ``on_cycles`` - 1 and ``off_cycles`` - 1
     - 190 (21)
     - 1.502 uA
     - 1.216 uA
   * - pd-seq-2
     - each section counted down from its length, one burst flop
     - 119 (19)
     - 1.105 uA
     - 0.819 uA
   * - pd-seq-3
     - the same, mapped with only the least leaky cell of each footprint and
       abc's area mapper
     - 113 (19)
     - 1.057 uA
     - 0.772 uA

Single kit cells at the same corner (run cell-leak-1) leak 20.7 nA
(``sg13g2_dfrbpq_1`` holding 0) to 25.8 nA (holding 1), 16.9 nA (the closed
clock gate) and 11.0 nA (``sg13g2_buf_2``), and the free clock adds 0.285 uA
in all three runs. Twenty flops, the clock gate and the ``bias_en`` buffer
with no logic at all would draw about 0.45 uA stopped and 0.73 uA running,
so no flop-based sequencer with this state meets 0.5 uA. Switching off the
supply of the sequence flops and their logic in power-down would: only the
synchroniser, the clock gate and the buffer stay powered, about 69 nA plus
the clock's 0.285 uA. The power-down state is the reset state, so nothing
needs keeping, but the kit has no power-switch or isolation cells, so they
would be drawn by hand, and the wake-up must still fit in six clocks.

That is what dashu_power_switch does. With the whole sequencer behind its
header, the share at ff_hot is 0.060 uA (run pd-ff_hot): 0.043 uA of the
switch block itself, 0.016 uA that the running clock delivers into the
unpowered block's input pins, and 0.001 uA into the count inputs. The
header is a thick-oxide PMOS of 1500 um, because a thin one wide enough for
the drop leaks about 0.4 uA there. Its drop while the routed sequencer wakes
and starts its first burst is 29.9 mV at ss_cold and 38.4 mV at ss_cold's
process and supply at 85 C, against 50 mV, and the release follows ``en``
by at most 54.1 ns.

Settling of the power bench
---------------------------

R13 asks that the power bench's figures lie within 0.1 point of a 30-cycle
run. Run settle-final is ``make settle CORNER=tt`` and ``CORNER=ss_hot``,
the power bench started from the ideal state with 30 settling cycles and no
fitted start. Run bench-final is ``signoff sim signoff/dashu.toml power
--samples 0`` at the same corners. Both ran on 22 December 2026 with the
extracted bridge and the reworked reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, bench-final
     - tt, settle-final
     - ss_hot, bench-final
     - ss_hot, settle-final
   * - efficiency_pct
     - 95.48
     - 95.52
     - 94.73
     - 94.69
   * - efficiency_pct at vhv 3.0 V
     - 95.34
     - 95.37
     - 94.73
     - 94.69
   * - vds_on_pct
     - 3.214
     - 3.184
     - 4.008
     - 3.999
   * - pout_mw
     - 16.68
     - 16.69
     - 13.50
     - 13.49
   * - h3_dbc
     - −14.50
     - −14.50
     - −14.79
     - −14.80

Before this change, six cycles from the ideal state read efficiency 1.04
points low and vds_on 0.53 point high at tt. On the schematic bridge the
same comparison gave differences of at most 0.04 point of efficiency and
0.03 point of vds_on at ss_cold and ff_hot as well (run r13-corners). At ss_hot the motional
state moves along a line in the pre-run, and the bench then uses the
one-mode extrapolation (state_fit = 1 in its output).

Loop resistance of the drawn bridge
-----------------------------------

The sign-off extracts capacitance only, so the switches' loop resistance
(the drain and source buses with their vias, from the cell's supply and
``out`` ports to the devices) is recorded twice: by hand, and by Magic's RC
extraction in ``make bridge-rc`` outside CI. Sheet and via resistances are
the typical values of the SG13G2 Process Specification, sections 2.13 and
2.14, because the comparison is with Ron at tt, and current densities are
checked against section 2.15.

.. list-table::
   :header-rows: 1

   * - Layer or via
     - Typical
   * - TopMetal1
     - 0.018 Ω/sq
   * - TopMetal2
     - 0.011 Ω/sq
   * - Metal1
     - 0.110 Ω/sq
   * - Metal2 to Metal5
     - 0.088 Ω/sq
   * - Contact
     - 17 Ω each
   * - Via1 to Via4
     - 9 Ω each
   * - TopVia1
     - 2.2 Ω each
   * - TopVia2
     - 1.1 Ω each

Each segment is weighted by the square of the current it carries at the
35 mA peak.

.. list-table::
   :header-rows: 1

   * - Path
     - Metal
     - Width (um)
     - Length (um)
     - P (Ω)
     - N (Ω)
     - mA/um
   * - vhv bus, fed at its centre
     - TopMetal1 and 2
     - 14
     - 2 × 36
     - 0.003
     - 
     - 1.1
   * - vss bus, fed at its centre
     - TopMetal1 and 2
     - 18 (TopMetal2 22.4)
     - 2 × 36
     - 
     - 0.002
     - 0.9
   * - supply fingers (7), with TopVia2
     - TopMetal1 and 2
     - 3.9 and 4.0
     - 56 (P), 11 (N)
     - 0.006
     - 0.006
     - 1.3
   * - units, per net, contact to TopVia1
     - 
     - 
     - 
     - 0.023
     - 0.076
     - via1 0.02 mA, TopVia1 0.13 mA
   * - out fingers (7), with TopVia2
     - TopMetal1 and 2
     - 3.9 and 4.0
     - 56 (P), 11 (N)
     - 0.006
     - 0.006
     - 1.3
   * - out bus
     - TopMetal1 16, TopMetal2 24.9
     - 16 and 24.9
     - 85
     - 0.011
     - 0.011
     - 1.4
   * - Loop
     - 
     - 
     - 
     - 0.048
     - 0.101
     - 

One unit's 0.49 Ω a net is 0.111 Ω of contacts, 0.016 Ω of Metal1 and Metal2
column, 0.074 Ω of via1, 0.078 Ω of via2, 0.082 Ω of via3 and via4, 0.02 Ω
of Metal5 spread and 0.110 Ω of TopVia1, so the N loop, with 13 units
against the P side's 42, is set by its units' contacts and via stacks.

The full loop is 0.048 Ω for the P switch and 0.101 Ω for the N switch by
hand, 3.4% and 7.0% of Ron at tt (1.42 Ω P, 1.44 Ω N). Magic's RC
extraction (run rings-rc) gives 0.075 and 0.136 Ω, 5.3% and 9.5%, higher
because it treats the wide buses pessimistically. It holds each switch on at
DC with 35 mA through it, in the RC and the merged capacitance-only netlists
at once, and divides the difference of the port-to-port voltages by the
current. The same deck on the previous drawing gave the review's 0.141 and
0.192 Ω. At the kit's maximum sheet and via resistances the hand figures
become 0.077 Ω (P) and 0.178 Ω (N), and the N loop is then 12.3% of Ron at
tt, or 8.8% of the 2.02 Ω it has at ss_hot, where the maximum resistances
belong. Meeting 10% on Magic's figure needs the supply pads at the middle of
the cell's top and bottom edges, where the ports now sit. A variant with the
supply ports at the right edge extracted at 0.159 Ω (N, 11.0%).
