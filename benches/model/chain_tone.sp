Toubal model bench, whole front-end single tone
.include setup.spice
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

* RF tone at 2.45 GHz, -40 dBm available from 50 ohm
vrf rfs 0 dc 0 sin(0 6.325m 2.45g)
rrf rfs rfin 50
cpad rfin vss_chip 150f

* four-phase LO at 2.44 GHz, one 50 ohm source a phase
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

* run the transient
echo "chain_tone: transient, 50 ns settling and a 100 ns record"
tran 2p 150n 0 5p

* check the bias
* A failed measure leaves its vector at zero, so the bias check fails.
let iref_a = 0
let id_m1_a = 0
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=150n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=50n to=150n
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2) and (id_m1_ma lt 8)

* write the record on the 2 ps grid, 50 to 150 ns
* It holds whole periods of the RF (245), the LO (244) and the IF (1).
if bias_ok
  print iref_ua id_m1_ma
  linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
  let record_time = time[25000,75000]
  let rf_pin = v(rfin)[25000,75000]
  let if_i = v(ifip)[25000,75000] - v(ifin)[25000,75000]
  let if_q = v(ifqp)[25000,75000] - v(ifqn)[25000,75000]
  setscale record_time
  wrdata chain.txt rf_pin if_i if_q
else
  echo "chain_tone: error, bias state wrong, no record written"
  echo "chain_tone: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma
end
echo "chain_tone: done"
.endc

.end
