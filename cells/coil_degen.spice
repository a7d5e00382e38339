* Toubal degeneration coil

.subckt coil_degen a b params: l=0.5n
* Set with the die's 0.2 nH, 0.05 ohm vss bond in the return. 0.3 nH left the input's real part near
* 25 ohm and S11 at -8.5 dB in high gain at tt, and 0.5 nH gives -12.4 dB (s11 bench).
* lumped coil, Q 10 at 2.45 GHz
lcoil a mid {l}
rcoil mid b {2*3.14159265*2.45e9*l/10}
.ends coil_degen
