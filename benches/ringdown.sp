Toubal ring-down after kicks at rfin, the primary and vdd
.include ../cells/toubal_rx.spice
.param vdd=1.8

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF source at rest
vrf rfs 0 dc 0
rrf rfs rfin 50
cpad rfin 0 150f

* LO at rest
vlop los 0 dc 0
vlon lons 0 dc 0
rlop los lop 50
rlon lons lon 50

* baseband filter input
rbb ifp ifn 10k
cbbp ifp 0 0.5p
cbbn ifn 0 0.5p

xdut rfin lop lon ifp ifn gr en vdd_chip 0 toubal_rx

* kicks, 5 mA for 100 ps each
* Each is 0.5 pC, which moves the pin by about 0.2 V and the supply by about 20 mV.
ikrf 0 rfin pulse(0 5m 10n 20p 20p 100p 1)
ikpri 0 xdut.pri pulse(0 5m 30n 20p 20p 100p 1)
ikvdd 0 vdd_chip pulse(0 5m 50n 20p 20p 100p 1)

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.save v(rfin) v(xdut.pri) v(vdd_chip) v(xdut.s1) v(xdut.s2)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]

.control
echo "ringdown: transient 70 ns, kicks at 10, 30 and 50 ns"
tran 2p 70n 0 5p

* take bias from the quiet first 9 ns
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=1n to=9n
meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=1n to=9n

let vsec = v(xdut.s1) - v(xdut.s2)

* take each node's level before the first kick
meas tran base_rf avg v(rfin) from=8n to=9.9n
meas tran base_pri avg v(xdut.pri) from=8n to=9.9n
meas tran base_vdd avg v(vdd_chip) from=8n to=9.9n
meas tran base_sec avg vsec from=8n to=9.9n
let dev_rf = abs(v(rfin) - base_rf)
let dev_pri = abs(v(xdut.pri) - base_pri)
let dev_vdd = abs(v(vdd_chip) - base_vdd)
let dev_sec = abs(vsec - base_sec)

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
echo "ringdown: done"
.endc

.end
