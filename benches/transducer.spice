* Van Dyke transducer with its third-harmonic branch (bench load, not part of the IP)
*
* vcm and vc3 are the series capacitors' source offsets (each capacitor then
* holds the node's operating-point voltage less its offset), im and i3 the
* inductor currents. All four ramp out between 0.5 and 20.5 ns, which leaves
* the state that a step at 10.5 ns would. Zero (the default) starts both
* branches at rest.
*
* The ramps start after the operating point and are slow on purpose. A 1 ns
* step at t = 0 made the step control fall to femtoseconds, where the 1.6 nF
* switch node's C/h turns round-off into branch-current errors above abstol,
* and some runs stopped with "timestep too small".
.subckt dashu_transducer out vss vcm=0 vc3=0 im=0 i3=0

* static capacitance
c0 out vss 1.388n

* motional branch, 50.3 ohm inductive at the carrier
vim out m0 0
rm m0 m1 31.88
lm m1 m2 100u
cm m2 m3 286p
vcm m3 vss pwl(0 {vcm} 0.5n {vcm} 20.5n 0)
ilm m2 m1 pwl(0 {im} 0.5n {im} 20.5n 0)

* third-harmonic branch: L3 = Lm, C3 = Cm/9, R3 = 3Rm
r3 out t1 95.64
l3 t1 t2 100u
c3 t2 t3 31.778p
vc3 t3 vss pwl(0 {vc3} 0.5n {vc3} 20.5n 0)
il3 t2 t1 pwl(0 {i3} 0.5n {i3} 20.5n 0)
.ends dashu_transducer
