Dashu datasheet
===============

Dashu is an inductorless class DE half-bridge on IHP SG13G2 that drives a
piezoelectric therapy transducer directly, for a wearable pulsed-ultrasound
chip. A PMOS and an NMOS switch on the 3.3 V supply drive the switch node
``out`` at 0.982 MHz, a quarter of the 3.928 MHz clock. With the on-chip
shunt array the node swings to each rail during the dead quarters, so both
switches turn on at close to zero volts and no inductor is needed. A
SystemVerilog sequencer on the 1.2 V supply makes the two phases, gates the
bursts and orders the wake-up, and a current reference, level shifters and
tapered gate drivers move its signals to the 3.3 V side.

The macro is the sequencer (kit standard cells, placed and routed by the
stock OpenROAD flow) and the analog core (hand-written transistor netlists,
with the output stage drawn in Magic). The transducer is not part of it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``clk``
     - input
     - vdd
     - 3.928 MHz clock, four clocks a carrier cycle
   * - ``rst_n``
     - input
     - vdd
     - Asynchronous reset, low active. Requests the park (N switch on)
   * - ``en``
     - input
     - vdd
     - High wakes the reference and starts the sequence. Low is power-down and
       needs no clock
   * - ``on_cycles[11:0]``
     - input
     - vdd
     - Carrier cycles in a burst. Zero holds the park
   * - ``off_cycles[11:0]``
     - input
     - vdd
     - Carrier cycles of park between bursts. Zero is continuous wave
   * - ``on_trim[2:0]``
     - input
     - vdd
     - On-time trim code, static while ``en`` is high. Each step lengthens
       both phases by about 12.7 ns. Zero is the untrimmed 25% phase
   * - ``out``
     - output
     - vhv
     - Switch node, to the transducer
   * - ``vhv``
     - supply
     - 
     - Output-stage supply
   * - ``vdd``
     - supply
     - 
     - Control supply, sequencer and shifter inputs
   * - ``vss``
     - ground
     - 
     - Common ground

``on_cycles`` and ``off_cycles`` may be written at any time, synchronous to
``clk``. They are sampled on the clock edge that starts the last quarter of
each burst or park, so a burst or park keeps the length it started with. A
1 kHz train at 20% duty is ``on_cycles`` = 196 and ``off_cycles`` = 786.
A burst runs from its last N quarter straight into the park with N held,
so it ends with no switching edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vhv
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - 0
     - 27
     - 85
     - C
   * - Clock frequency
     - 
     - 3.928
     - 
     - MHz

The load is the transducer's Van Dyke model: static capacitance 1.388 nF,
motional branch 31.88 ohm, 100 uH and 286 pF, and a third-harmonic branch
with 95.64 ohm, 100 uH and 31.78 pF. The shunt array is sized for exactly
this load. With the trim at code 0 the tuning rests on the motional
capacitance: in simulation at tt a motional capacitance 2% low raised the
turn-on voltage to 9.3% of vhv and 4% low to 21.6% (run r14 in the README).
The duty-ratio trim below restores the swing for a transducer whose
resonance lies above the stated one.

Corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, 0 C), ss_hot
(1.08 V, 3.0 V, 85 C) and ff_hot (1.32 V, 3.6 V, 85 C), with the kit's
worst-case passives at ss and best-case at ff.

Operation
---------

In a burst the quarters run P on, dead, N on, dead. Between bursts the
sequencer parks the bridge low with N held on, so the motional current rings
down through the NMOS, and a dead quarter always lies between the park and a
P quarter. ``en`` low drops the reference and holds both switches off at
once, through gates only. The sequencer sits on a supply of its own,
``vdd_seq``, which a header in the power switch block turns off whenever
``en`` is low, so in power-down neither its leakage nor the running clock
costs anything. Isolation gates hold its two phases low from the moment
``en`` falls, and its reset is held until ``vdd_seq`` is back. Hosts should
drop ``en`` or pulse ``rst_n`` only between bursts. In the middle of a burst
the motional current rings down through the body diodes for a few
microseconds after ``en`` falls. After a reset, or a low on ``en`` shorter
than that ring-down, the next burst starts while the current still rings, so
its first P turn-on is hard and ``out`` goes beyond a rail through the body
diodes.

A low on ``en`` of any length is safe. Once the sequencer sees it, the
bridge returns to the park (from a P quarter after one dead quarter), and
the next burst starts with the wake-up park and a full burst count.
``rst_n`` also goes to the park at once, never to both switches off, and
the power switch lets ``phase_n`` rise only once ``phase_p`` has been low for
about 5 ns, so an asynchronous reset in a P quarter cannot turn both
switches on. With the trim set, the trim's own interlock holds N until P's
lengthened phase has ended.

On wake-up the reference starts while the header brings up ``vdd_seq``. The
sequencer's reset is released once ``vdd_seq`` is within 10% of vdd, within
100 ns of ``en``, and the synchroniser then brings ``en`` into the clock
domain. The N switch turns on as soon as the reference allows, and the first
P quarter follows one dead quarter later, five clocks after the first clock
edge that samples ``en``.

Electrical characteristics
--------------------------

Every figure below is from run @run@ (the sign-off of the whole circuit at
the four corners) unless its view says otherwise. The views are: bridge
extracted (every analog block as transistors, the output stage as its
capacitance-only extraction and the other blocks as schematics with their
wire estimates, the sequencer co-simulated in Icarus or, in the powerdown
bench, its routed netlist on the kit's transistor-level cells),
schematic (the same power bench with the output stage as its schematic, run
by ``make datasheet-schematic``), bridge (the drawn cell's own sign-off),
block (a block's own bench in the same sign-off run, on its schematic) and
model (the real-number model, parameterised at the same corner from block
simulations of the same netlists). Min and max are taken over the corners,
each at its own vhv unless the parameter names 3.0 V, and typ is tt.

@electrical@

The sequencer's supply power in a continuous burst was simulated on its
routed netlist on the kit's transistor-level cells outside the sign-off
(``make sequencer-power``): 3.70 uW at tt and 2.90 uW at ss_hot (runs
seqpower-routed-tt and seqpower-routed-ss_hot). The power bench leaves it
and the power switch out of its total, which moves efficiency by about
0.02 point.

Wake-up and power-down
----------------------

@wake@

The power-down current adds the core's worst case to the sequencer's worst
share: the power switch's own current with the routed sequencer unpowered
behind its header, what the running clock delivers into the unpowered
block, and the count inputs' current. The core's case includes the trim
pair, which sits on the always-on vdd with no static path and leaks up to
about 0.1 uA at ff_hot and 85 C. The header's drop is taken while the
routed sequencer wakes and starts its first burst at 3.928 MHz.

Duty-ratio trim
---------------

The shunt array tunes the switch node for the stated transducer. A
transducer whose series resonance lies above the stated one (a smaller Cm or
Lm) is less inductive at the carrier, so at the end of an on-time its
motional current is too small to swing the node to the other rail within the
dead quarter. The trim lengthens both on-times: ``dashu_on_trim``, one copy
per phase between the power switch's isolation and each level shifter,
passes the phase's rising edge and holds its falling edge for ``on_trim``
steps of about 12.7 ns, so each switch turns off later, at a larger motional
current. Code 0 is the untrimmed 25% phase, and every other row of this
datasheet is at code 0. The steady-state rows come from the power bench,
which leaves the pair out: at code 0 it moved efficiency by 0.01 point and
the turn-on voltage by 0.03 point at tt (runs profile-trim and
profile-link). The host sets one static code for its transducer,
for example from a production test at room temperature, and the same code
then holds over supply and temperature. The code must not change while
``en`` is high.

The hold is an RC timing node (rppd and cap_cmim units of 300 fF, switched
in binary weights) sensed by an inverter that snaps the node to ground once
it trips, so a dip of vdd against vss cannot turn the hold back on. Each
copy's rising edge waits until the other copy's output has been low for 2 to
4 ns. In normal running a dead quarter lies between them, but a reset or a
short low on ``en`` in a P quarter turns N on at once while P's falling edge
is still held. Without the interlock both switches would then be on together
for up to about 100 ns (68 to 100 ns with it left out, in the interlock
bench at code 7).

The extension of the falling edge at each code, the mean of the two copies,
in ns (block bench, run @run@):

@trim_codes@

@trim_steps@

The trim search (the ``trim`` bench of the sign-off) runs the real-number
model at every code on each transducer of a stated spread and picks the code
whose larger turn-on voltage, in magnitude, is smallest. The code table
below is the one that the search picks at tt, and the same codes run on the
transistors at ss_hot and ff_hot, at vhv 3.0 V (run @run@). A negative
turn-on voltage means that the body diode conducted before the switch turned
on.

@trim_spread@

The window reaches from a motional capacitance 2.5% low (resonance about
1.3% above the stated one, code 4) to 1% high (code 0) with the turn-on
voltage within 10% of vhv and at least 11 mW in Rm at every corner run. A
transducer whose resonance lies below the stated one draws less power, and
at a fixed carrier and 3.0 V no code restores 11 mW there: with Cm 2% high
(resonance about 1% below) the power bench at tt gives 9.94 mW at code 0 and
10.67 mW at code 7, the longest on-time (runs cm-high2-0 and cm-high2-7). A
motional capacitance 4% low is outside the window, at 11.7% of vhv with code
6 and 12.2% with code 7 (runs cm-low4-6 and cm-low4-7).

Burst train (model)
-------------------

The real-number model runs a 1 kHz train at 20% duty, three bursts from
rest, at each corner. Powers are averaged over whole train periods.

@train@

Device voltages
---------------

At vhv 3.6 V every on HV gate sees 3.6 V. The SG13G2 Process Specification
(sections 2.4, HV-NMOS, and 2.5, HV-PMOS) rates the thick-oxide devices at
|VGS| up to 3.3 V at 27 C for gate lengths of at least 0.6 um (NMOS) and
0.5 um (PMOS), which every HV device here meets, and gives a drain-source
breakdown of at least 5.3 V. The kit characterises its own I/O cells, built
on the same devices, up to 3.6 V (its fast Liberty corner at 1.32 V and
3.6 V), so we take 3.3 V plus 10% as the operating range.

The wake bench runs through the stated package (1 nH and 0.1 ohm a pad,
three pads for vhv and vss, one for vdd), where the park's hard edge rings
on the bonds. There the largest HV |Vds| is 4.04 V and |Vgs| 3.61 V at
ff_hot, measured against vss inside the macro (run pkg-corners), under the
5.3 V breakdown. Inside the macro, vss moves by at most 0.212 V against the
board's ground, vdd less vss stays above 82.0% of vdd and vhv less vss
within 7.9% of vhv, all at ff_hot.

@voltages@

Sequencer
---------

@logic@

Plots
-----

.. image:: steady_tt.png

The power bench at tt with the bridge extracted: the switch node reaches
each rail before its switch turns on.

.. image:: wake_tt.png

Wake-up at tt from ``out`` idling low: the park, one dead quarter, then the
first P quarter.

.. image:: model_train_tt.png

The model's 1 kHz train at tt.

.. image:: dashu_bridge_layout.png

The drawn output stage, dashu_bridge.

.. image:: dashu_sequencer_layout.png

The sequencer after the stock flow.
