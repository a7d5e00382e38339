Toubal second-order intermodulation, high gain
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lwire=1n
.param lvss=0.2n rvss=0.05
.param tlo={1/2.44g}

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond {lwire}
rbond vbond vdd_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* two tones at 2.45 and 2.4525 GHz, -30 dBm available each from 50 ohm
* The IF tones fall at 10 and 12.5 MHz and their difference at 2.5 MHz.
vrf1 rfs rfm sin(0 20m 2.45g)
vrf2 rfm 0 sin(0 20m 2.4525g)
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
echo "iip2: two-tone transient, 100 ns settling and a 400 ns record"
tran 2p 500n 0 5p

* write the record on the 2 ps grid, 100 to 500 ns
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[50000,250000]
let rf_pin = v(rfin)[50000,250000]
let if_i = v(ifip)[50000,250000] - v(ifin)[50000,250000]
let if_q = v(ifqp)[50000,250000] - v(ifqn)[50000,250000]
setscale record_time
wrdata iip2.txt rf_pin if_i if_q
echo "iip2: done"
.endc

.end
