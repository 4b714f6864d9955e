* Van Dyke transducer with its third-harmonic branch (bench load, not part of the IP)
*
* vcm and vc3 step a stated charge into the two series capacitors: each source
* steps from its value to 0 V in the first nanosecond, which leaves the
* capacitor plus source at the operating-point voltage less that value.
* Zero (the default) starts both branches at rest.
.subckt dashu_transducer out vss vcm=0 vc3=0

* static capacitance
c0 out vss 1.388n

* motional branch, 50.3 ohm inductive at the carrier
vim out m0 0
rm m0 m1 31.88
lm m1 m2 100u
cm m2 m3 286p
vcm m3 vss pwl(0 {vcm} 1n 0)

* third-harmonic branch: L3 = Lm, C3 = Cm/9, R3 = 3Rm
r3 out t1 95.64
l3 t1 t2 100u
c3 t2 t3 31.778p
vc3 t3 vss pwl(0 {vc3} 1n 0)
.ends dashu_transducer
