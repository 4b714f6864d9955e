* transducer without its third-harmonic capacitor
.subckt dashu_transducer out vss
c0 out vss 1.388n
rm m0 m1 31.88
lm m1 m2 100u
cm m2 m3 286p
r3 out t1 95.64
l3 t1 t2 100u
.ends dashu_transducer
