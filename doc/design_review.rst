Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases
through it, and fixed after their findings. A second review of the plan added
case S1. The table keeps each finding with the test or run that covers it and
whether that has run. "Signoff" means the bench runs in every
``signoff run signoff/dashu.toml``, so in CI, at every corner the row names.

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
       each quarter. The sequencer's case with ``clk`` stopped is not built
       (signoff/pending).
   * - R4
     - With ``out`` idling high, the first P quarter moves nothing and the
       first edge comes late.
     - serious
     - The reset state requests the park, then one dead quarter and P at
       most six clocks after ``en``.
     - Wake bench (signoff): ``out`` idling high and held low, ``en`` 1 ns
       after and before a clock edge. first_edge_us is 1.534 at tt and 1.535
       at ss_cold (limit 2).
   * - R5
     - The power-down figure left out the sequencer's clock.
     - serious
     - Clock gate in the sequencer.
     - Not built. idd_ua covers the core only until the sequencer's netlist
       is in the powerdown bench. The bench prints the vdd and vhv parts.
       The clock-gate fault is pending.
   * - R6
     - Starting the power bench at the source edge left the motional current
       wrong, so vds_on read anywhere from 0 to 8%.
     - serious
     - A one-cycle pre-run measures the phase-to-switch delay and the phase
       sources are moved earlier by it; the post script fails a run whose
       last two turn-on voltages differ by more than 0.3 point.
     - Power bench (signoff) with ``scripts/power_post.tcl``, whose drift
       check has a known-answer test. The 30-cycle run (below) moved
       efficiency by 1.04 points and vds_on by 0.53 point, so the settling
       is still open (below).
   * - R7
     - CI did not fit its time.
     - serious
     - Short wake bench, 34 us burst, faults on short rows.
     - README run table with the measured times. A whole signoff run took
       3 min 39 s on 8 cores and 12 min 1 s on 2 cores (runs full-8 and
       full-2), without faults, which are not built yet.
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
     - Power bench (signoff): vds_on_pct at most 4.42 at every corner.
       Run shunt-225 (22 December 2026) is a copy of the project with
       ``make shunt UNITS=166`` (225 pF) and ``make sim BENCH=power`` at tt
       and ss_hot. It gives vds_on_pct 4.34 (tt) and 5.06 (ss_hot) against
       3.79 and 4.42 with 141 units, so the resized array is 0.5 to 0.6
       point lower, not the full point the review expected. Its efficiency
       was 0.5 point higher (95.07 and 94.67 against 94.57 and 94.14). One
       of its 20 ss_hot mismatch samples stopped at 1 ps with a time step
       too small, and that fragile start is still open (doc/failures.rst). The product's
       141-unit array ran all 20 ss_hot samples.
   * - R10
     - ``rst_n`` mid-burst released both switches with the motional current
       flowing.
     - minor
     - Reset goes to the park.
     - Not built: the sequencer and its reset are pending.
   * - R11
     - The park went straight to P, so a faster P path overlapped the N
       switch.
     - minor
     - A dead quarter always separates the park from P.
     - Burst bench (signoff) from the park into the first burst, with the
       own row ``burst_overlap`` (``burst.overlap_ns`` at most 0). The second burst needs the
       sequencer's gating and is not built.
   * - R12
     - The ZVS window holds only for a common delay, a P-to-N skew acts to
       first order.
     - minor
     - Skew budget of 4 ns over corners and 0.5 ns sigma.
     - Driver bench ``benches/driver.sp``, run outside CI at tt, ss_cold,
       ss_hot, ff_hot, sf and fs at 0 C: skew at most 0.27 ns, sigma 0.014
       ns over 20 samples at tt. The power bench prints skew_ns at every
       corner.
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

Settling of the power bench
---------------------------

R6 asks how far the power bench's figures move with 30 settling cycles in
place of 6. The run ``make settle`` (22 December 2026) is the power bench at tt with
24 more carrier cycles before the four measured ones, and is compared here
with run full-8 of the README at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - 6 cycles (full-8)
     - 30 cycles (settle)
     - Moved
   * - efficiency_pct
     - 94.57
     - 95.61
     - +1.04 points
   * - vds_on_pct
     - 3.794
     - 3.267
     - −0.53 points
   * - pout_mw
     - 16.37
     - 16.69
     - +0.32 mW
   * - h3_dbc
     - −14.65
     - −14.49
     - +0.16 dB

Both figures moved by more than the 0.3 point that the bench's own drift
check allows between the last two cycles, although that check passed. The
tank's envelope settles with a time constant of about six carrier cycles
(Q of 19.4 at 0.982 MHz), so after six cycles a third of the starting error
is left and the cycle-to-cycle drift is already small. The stated state is
the ideal class DE one, whose motional current (32.9 mA) is about 2% above
the settled 32.4 mA. The six-cycle figures are pessimistic for efficiency,
turn-on voltage and output power, and optimistic by 0.16 dB for the third
harmonic, which still has 2.5 dB of margin at tt. The item stays open until
the stated state is taken nearer to the settled one or the bench settles
longer within its time budget.
