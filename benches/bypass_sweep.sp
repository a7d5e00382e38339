Toubal bypass range, conversion gain against input power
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

* controls, bypass
vgr gr 0 0
ven en 0 {vdd}
vbyp byp 0 {vdd}

* RF tone at 2.46 GHz from 50 ohm
* rf_peak is the peak EMF, sqrt(8 x 50 ohm x P): 6.325 mV for -40 dBm available, 0.6325 V for 0 dBm.
* A sweep sets it with --at rf_peak=...
.param rf_peak=6.325m
vrf rfs 0 dc 0 sin(0 {rf_peak} 2.46g)
rrf rfs rfin 50
cpad rfin vss_chip 150f

* four-phase LO at 2.44 GHz, one 50 ohm source a phase
* Each phase starts at its 0.2 V mean and steps to the pulse at 1 ps, so the coupling MIMs
* begin charged as after a long run of the LO.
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

.save v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vsrc) i(vsup)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]

.control
set wr_vecnames

* run bypass
* 30 ns of settling and a 50 ns record, as in the bypass bench.
echo "bypass_sweep: bypass transient"
tran 2p 80n 0 5p
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=30n to=80n
let iref_ua = iref_a*1e6
print iref_ua

* write the record on the 2 ps grid, 30 to 80 ns
* linearize starts at zero, so point 15000 is exactly 30 ns. The RF sits 20 MHz above the LO, so the
* 50 ns record holds whole periods of the RF (123), the LO (122) and the IF (1).
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[15000,40000]
let rf_pin = v(rfin)[15000,40000]
let if_i = v(ifip)[15000,40000] - v(ifin)[15000,40000]
let if_q = v(ifqp)[15000,40000] - v(ifqn)[15000,40000]
setscale record_time
wrdata byp.txt rf_pin if_i if_q
echo "bypass_sweep: done"
.endc

.end
