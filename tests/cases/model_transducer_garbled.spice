* transducer with a garbled static capacitance
.subckt dashu_transducer out vss
c0 out vss 1.388nF2
rm m0 m1 31.88
lm m1 m2 100u
cm m2 m3 286p
r3 out t1 95.64
l3 t1 t2 100u
c3 t2 t3 31.778p
.ends dashu_transducer
