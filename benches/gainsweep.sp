Toubal conversion gain of I and Q at one RF frequency, both ranges
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param rf_hz=2.45e9
.param lvss=0.2n rvss=0.05

* LO 10 MHz below the tone
* The period comes from rf_hz at full precision, so the IF lands on exactly 10 MHz and the
* 100 ns record holds whole periods of every tone when rf_hz is a multiple of 10 MHz.
.param tlo={1/(rf_hz - 10e6)}

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* RF tone, -40 dBm available from 50 ohm
vrf rfs 0 dc 0 sin(0 6.325m {rf_hz})
rrf rfs rfin 50
cpad rfin vss_chip 150f

* four-phase LO, one 50 ohm source a phase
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
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]

.control
set wr_vecnames

* run high gain
echo "gainsweep: high gain transient"
tran 2p 150n 0 5p
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=150n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=50n to=150n
let hg_iref_ua = iref_a*1e6
let hg_id_m1_ma = id_m1_a*1e3
let hg_bias_ok = (hg_iref_ua gt 12) and (hg_iref_ua lt 30) and (hg_id_m1_ma gt 2) and (hg_id_m1_ma lt 8)

* write the high-gain record, 50 to 150 ns
* linearize starts at zero, so point 25000 is exactly 50 ns.
if hg_bias_ok
  print hg_iref_ua hg_id_m1_ma
  linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
  let record_time = time[25000,75000]
  let rf_pin = v(rfin)[25000,75000]
  let if_i = v(ifip)[25000,75000] - v(ifin)[25000,75000]
  let if_q = v(ifqp)[25000,75000] - v(ifqn)[25000,75000]
  setscale record_time
  wrdata hg.txt rf_pin if_i if_q
else
  echo "gainsweep: error, high-gain bias state wrong, no record written"
  echo "gainsweep: iref (uA)" $&hg_iref_ua "M1 (mA)" $&hg_id_m1_ma
end

* run low gain
* The measures are cleared first, because a failed measure keeps its old value.
echo "gainsweep: low gain transient"
reset
alter vgr dc=0
tran 2p 150n 0 5p
let iref_a = 0
let id_m1_a = 0
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=150n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=50n to=150n
let lg_iref_ua = iref_a*1e6
let lg_id_m1_ma = id_m1_a*1e3
let lg_bias_ok = (lg_iref_ua gt 12) and (lg_iref_ua lt 30) and (lg_id_m1_ma gt 2) and (lg_id_m1_ma lt 8)

* write the low-gain record
if lg_bias_ok
  print lg_iref_ua lg_id_m1_ma
  linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
  let record_time = time[25000,75000]
  let rf_pin = v(rfin)[25000,75000]
  let if_i = v(ifip)[25000,75000] - v(ifin)[25000,75000]
  let if_q = v(ifqp)[25000,75000] - v(ifqn)[25000,75000]
  setscale record_time
  wrdata lg.txt rf_pin if_i if_q
else
  echo "gainsweep: error, low-gain bias state wrong, no record written"
  echo "gainsweep: iref (uA)" $&lg_iref_ua "M1 (mA)" $&lg_id_m1_ma
end
echo "gainsweep: done"
.endc

.end
