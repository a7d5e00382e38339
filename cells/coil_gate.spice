* Toubal gate coil

.subckt coil_gate a b params: l=7.2n
* lumped coil, Q 10 at 2.45 GHz
lcoil a mid {l}
rcoil mid b {2*3.14159265*2.45e9*l/10}
.ends coil_gate
