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
0.39 us at ss_cold. The whole signoff run gives 1.88 us at ss_hot, which
leaves little margin there, and the corner work has to look at it again.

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
turns on, and that stiff start is the likely cause. It is not fixed yet.
The product's 141-unit array ran all 20 samples at tt and at ss_hot.
