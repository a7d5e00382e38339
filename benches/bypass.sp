Toubal bypass range against low gain, small and large input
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

* controls, low gain
* gr stays low in every case, so the low-gain and bypass records differ in byp alone.
.param byp_level=0
vgr gr 0 0
ven en 0 {vdd}
vbyp byp 0 {vdd*byp_level}

* RF tone at 2.46 GHz, -40 dBm available from 50 ohm
* The large bypass case raises it to 0.6325 V peak EMF, 0 dBm available.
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

* run low gain
* Settling of 30 ns is enough here: at tt and ss_cold, records taken after 150 ns of settling moved
* every gain by at most 0.01 dB and the supply current by under 0.1 %.
echo "bypass: low gain transient, 30 ns settling and a 50 ns record"
tran 2p 80n 0 5p

* check low-gain bias
* The supply current at time zero is this range's operating point. The record's average runs about
* 0.45 mA above it in low gain and in bypass alike, after 30 ns or 150 ns of settling, so the
* difference is the running LO's and no state carried over.
let p_sup = -v(vsrc)*i(vsup)
meas tran lg_p_w avg p_sup from=30n to=80n
meas tran lg_idd_a avg i(vsup) from=30n to=80n
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=30n to=80n
meas tran lg_id_m1_a avg @l.xdut.xls.lcoil[i] from=30n to=80n
let iref_ua = iref_a*1e6
let p_lg_mw = lg_p_w*1e3
let lg_idd_ma = -lg_idd_a*1e3
let lg_idd_op_ma = -i(vsup)[0]*1e3
let lg_id_m1_ma = lg_id_m1_a*1e3
print iref_ua p_lg_mw lg_idd_ma lg_idd_op_ma lg_id_m1_ma

* write the low-gain record on the 2 ps grid, 30 to 80 ns
* linearize starts at zero, so point 15000 is exactly 30 ns. The RF sits 20 MHz above the LO, so the
* 50 ns record holds whole periods of the RF (123), the LO (122) and the IF (1).
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[15000,40000]
let rf_pin = v(rfin)[15000,40000]
let if_i = v(ifip)[15000,40000] - v(ifin)[15000,40000]
let if_q = v(ifqp)[15000,40000] - v(ifqn)[15000,40000]
setscale record_time
wrdata lg.txt rf_pin if_i if_q

* run bypass
* The circuit is reloaded before each later transient, because a second transient in one session
* carried state over from the first.
echo "bypass: bypass transient at -40 dBm"
alterparam byp_level=1
reset
tran 2p 80n 0 5p
let p_sup = -v(vsrc)*i(vsup)
meas tran byp_p_w avg p_sup from=30n to=80n
meas tran byp_idd_a avg i(vsup) from=30n to=80n
meas tran byp_id_m1_a avg @l.xdut.xls.lcoil[i] from=30n to=80n
let p_byp_mw = byp_p_w*1e3
let byp_idd_ma = -byp_idd_a*1e3
let byp_idd_op_ma = -i(vsup)[0]*1e3
let byp_id_m1_ma = byp_id_m1_a*1e3
print p_byp_mw byp_idd_ma byp_idd_op_ma byp_id_m1_ma
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[15000,40000]
let rf_pin = v(rfin)[15000,40000]
let if_i = v(ifip)[15000,40000] - v(ifin)[15000,40000]
let if_q = v(ifqp)[15000,40000] - v(ifqn)[15000,40000]
setscale record_time
wrdata byp.txt rf_pin if_i if_q

* run bypass at 0 dBm
echo "bypass: bypass transient at 0 dBm"
alterparam rf_peak=0.6325
reset
tran 2p 80n 0 5p
let p_sup = -v(vsrc)*i(vsup)
meas tran byp0_p_w avg p_sup from=30n to=80n
meas tran byp0_idd_a avg i(vsup) from=30n to=80n
let byp0_p_mw = byp0_p_w*1e3
let byp0_idd_ma = -byp0_idd_a*1e3
let byp0_idd_op_ma = -i(vsup)[0]*1e3
print byp0_p_mw byp0_idd_ma byp0_idd_op_ma
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[15000,40000]
let rf_pin = v(rfin)[15000,40000]
let if_i = v(ifip)[15000,40000] - v(ifin)[15000,40000]
let if_q = v(ifqp)[15000,40000] - v(ifqn)[15000,40000]
setscale record_time
wrdata byp0.txt rf_pin if_i if_q
echo "bypass: done"
.endc

.end
