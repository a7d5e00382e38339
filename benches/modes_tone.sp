Toubal IF gain through the range changes
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lwire=1n
.param lvss=0.2n rvss=0.05
.param tlo={1/2.44g}
.param tseg=600n

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond {lwire}
rbond vbond vdd_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls, high to low gain, to bypass and back to high gain, one segment each, 1 ns edges
ven en 0 {vdd}
vgr gr 0 pwl(0 {vdd} {tseg} {vdd} {tseg+1n} 0 {3*tseg} 0 {3*tseg+1n} {vdd})
vbyp byp 0 pwl(0 0 {2*tseg} 0 {2*tseg+1n} {vdd} {3*tseg} {vdd} {3*tseg+1n} 0)

* RF tone at 2.46 GHz, -40 dBm available from 50 ohm
vrf rfs 0 dc 0 sin(0 6.325m 2.46g)
rrf rfs rfin 50
cpad rfin vss_chip 150f

* four-phase LO at 2.44 GHz, one 50 ohm source a phase
* The width excludes the edges, so each phase is exactly a quarter period at its 50 % level.
* Each phase starts at its 0.2 V mean and steps to the pulse at 1 ps, so the coupling MIMs
* begin charged as after a long run of the LO and vblo needs no 70 ns to settle.
vloip lis lism pulse(0 0.8 0 60p 60p {tlo/4-60p} {tlo})
vmeanip lism 0 pwl(0 0.2 1p 0)
vloqp lqs lqsm pulse(0 0.8 {tlo/4} 60p 60p {tlo/4-60p} {tlo})
vmeanqp lqsm 0 pwl(0 0.2 1p 0)
vloin lins linsm pulse(0 0.8 {tlo/2} 60p 60p {tlo/4-60p} {tlo})
vmeanin linsm 0 pwl(0 0.2 1p 0)
vloqn lqns lqnsm pulse(0 0.8 {3*tlo/4} 60p 60p {tlo/4-60p} {tlo})
vmeanqn lqnsm 0 pwl(0 0.2 1p 0)
rloip lis loip 50
rloqp lqs loqp 50
rloin lins loin 50
rloqn lqns loqn 50

* baseband filter inputs, on the die
rbbi ifip ifin 10k
cbbip ifip vss_chip 0.5p
cbbin ifin vss_chip 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss_chip 0.5p
cbbqn ifqn vss_chip 0.5p

xdut rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

.save v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)

.control
set wr_vecnames
echo "modes_tone: transient of four segments"
tran 0.5n 2.4u 0 5p

* write the record on a 0.5 ns grid
* The grid aliases the 2.46 GHz tone to 460 MHz and the LO to 440 MHz, both far from the 20 MHz IF,
* and a 50 ns window holds whole periods of all three.
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let rf_pin = v(rfin)
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
wrdata record.txt rf_pin if_i if_q
echo "modes_tone: done"
.endc

.end
