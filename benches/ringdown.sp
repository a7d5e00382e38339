Toubal ring-down after kicks at rfin, the primary, vdd and the vb replica loop
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* RF source at rest
vrf rfs 0 dc 0
rrf rfs rfin 50
cpad rfin vss_chip 150f

* LO at rest, one 50 ohm source a phase
rloip loip 0 50
rloqp loqp 0 50
rloin loin 0 50
rloqn loqn 0 50

* baseband filter inputs, on the die
rbbi ifip ifin 10k
cbbip ifip vss_chip 0.5p
cbbin ifin vss_chip 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss_chip 0.5p
cbbqn ifqn vss_chip 0.5p

xdut rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

* kicks, 5 mA for 100 ps each
* Each is 0.5 pC, which moves the pin by about 0.2 V and the supply by about 20 mV.
ikrf 0 rfin pulse(0 5m 10n 20p 20p 100p 1)
ikpri 0 xdut.pri pulse(0 5m 30n 20p 20p 100p 1)
ikvdd 0 vdd_chip pulse(0 5m 50n 20p 20p 100p 1)

* kick into the vb replica's follower loop
* yb is the loop's dominant node inside the bias cell. The loop's speed moves by a third over the
* corners, so its damping is read from the swing back after vb's main undershoot, not at a fixed time.
ikyb 0 xdut.xbias.yb pulse(0 5m 70n 20p 20p 100p 1)

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.save v(rfin) v(xdut.pri) v(vdd_chip) v(xdut.s1) v(xdut.s2) v(xdut.vb)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]

.control
echo "ringdown: transient 110 ns, kicks at 10, 30, 50 and 70 ns"
tran 2p 110n 0 5p

* take bias from the quiet first 9 ns
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=1n to=9n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=1n to=9n

let vsec = v(xdut.s1) - v(xdut.s2)

* take each node's level before the first kick
meas tran base_rf avg v(rfin) from=8n to=9.9n
meas tran base_pri avg v(xdut.pri) from=8n to=9.9n
meas tran base_vdd avg v(vdd_chip) from=8n to=9.9n
meas tran base_sec avg vsec from=8n to=9.9n
meas tran base_vb avg v(xdut.vb) from=68n to=69.9n
let dev_rf = abs(v(rfin) - base_rf)
let dev_pri = abs(v(xdut.pri) - base_pri)
let dev_vdd = abs(v(vdd_chip) - base_vdd)
let dev_sec = abs(vsec - base_sec)
let dev_vb = abs(v(xdut.vb) - base_vb)

* rfin kick: peak over 10 ns, envelope 10 to 12 ns after
meas tran pk_rf_rf max dev_rf from=10n to=20n
meas tran end_rf_rf max dev_rf from=20n to=22n
meas tran pk_rf_sec max dev_sec from=10n to=20n
meas tran end_rf_sec max dev_sec from=20n to=22n

* primary kick
meas tran pk_pri_pri max dev_pri from=30n to=40n
meas tran end_pri_pri max dev_pri from=40n to=42n
meas tran pk_pri_sec max dev_sec from=30n to=40n
meas tran end_pri_sec max dev_sec from=40n to=42n

* vdd kick
meas tran pk_vdd_vdd max dev_vdd from=50n to=60n
meas tran end_vdd_vdd max dev_vdd from=60n to=62n
meas tran pk_vdd_sec max dev_sec from=50n to=60n
meas tran end_vdd_sec max dev_sec from=60n to=62n

* vb loop kick, swing back over the main undershoot
* A second-order loop with a phase margin near 45 degrees swings back by about 0.2.
let in_loop = (time ge 70n) and (time le 110n)
let swing_vb = (v(xdut.vb) - base_vb)*in_loop
let vb_low = vecmin(swing_vb)
let t_low = vecmax(time*(swing_vb eq vb_low))
let vb_back = vecmax(swing_vb*(time gt t_low))

* envelope over peak, the worse node of each kick
let decay_rf = end_rf_rf/pk_rf_rf
if end_rf_sec/pk_rf_sec > decay_rf
  let decay_rf = end_rf_sec/pk_rf_sec
end
let decay_pri = end_pri_pri/pk_pri_pri
if end_pri_sec/pk_pri_sec > decay_pri
  let decay_pri = end_pri_sec/pk_pri_sec
end
let decay_vdd = end_vdd_vdd/pk_vdd_vdd
if end_vdd_sec/pk_vdd_sec > decay_vdd
  let decay_vdd = end_vdd_sec/pk_vdd_sec
end
let vb_low_mv = vb_low*1e3
let vb_back_mv = vb_back*1e3
let vb_loop_swing_back = vb_back/abs(vb_low)
let decay_max = decay_rf
if decay_pri > decay_max
  let decay_max = decay_pri
end
if decay_vdd > decay_max
  let decay_max = decay_vdd
end

* print figures
let pk_rf_mv = pk_rf_rf*1e3
let pk_pri_mv = pk_pri_pri*1e3
let pk_vdd_mv = pk_vdd_vdd*1e3
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
print decay_max decay_rf decay_pri decay_vdd pk_rf_mv pk_pri_mv pk_vdd_mv iref_ua id_m1_ma

* print the loop's swing back only after a real undershoot
* A kick that gave no undershoot of at least 5 mV leaves nothing to judge, so no figure is printed.
if vb_low lt -5e-3
  print vb_loop_swing_back vb_low_mv vb_back_mv
else
  echo "ringdown: FAILED, the vb loop kick gave no undershoot, no swing-back figure printed"
end
echo "ringdown: done"
.endc

.end
