Toubal receiver IP conversion gain through its LO generator, and power by range
.include ../cells/toubal.spice
.param vdd=1.8
.param lwire=1n
.param lvss=0.2n rvss=0.05
.param flo2=4.88g

* supplies through their own bond wires
vsup vsrc 0 {vdd}
lbond vsrc vbond {lwire}
rbond vbond vdd_chip 0.2
vsuplo vsrclo 0 {vdd}
lbondlo vsrclo vbondlo 1n
rbondlo vbondlo vddlo_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls
* High gain for the record, then low gain at 222 ns and bypass at 282 ns for their power
vgr gr 0 pwl(0 {vdd} 222n {vdd} 223n 0)
vbyp byp 0 pwl(0 0 282n 0 283n {vdd})
ven en 0 {vdd}
vloen lo_en 0 {vdd}

* RF tone at 2.45 GHz, -40 dBm available from 50 ohm
vrf rfs 0 dc 0 sin(0 6.325m 2.45g)
rrf rfs rfin 50
cpad rfin vss_chip 150f

* LO at twice the carrier, 4.88 GHz, 0.3 V peak a side at the pins, from 50 ohm a side
vlo2p lo2ps 0 dc 0 sin(0 0.6 {flo2})
vlo2n lo2ns 0 dc 0 sin(0 -0.6 {flo2})
rlo2p lo2ps lo2p 50
rlo2n lo2ns lo2n 50
cpadlo2p lo2p vss_chip 150f
cpadlo2n lo2n vss_chip 150f

* baseband filter inputs, on the die
rbbi ifip ifin 10k
cbbip ifip vss_chip 0.5p
cbbin ifin vss_chip 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss_chip 0.5p
cbbqn ifqn vss_chip 0.5p

xdut rfin lo2p lo2n ifip ifin ifqp ifqn gr byp en lo_en vdd_chip vddlo_chip vss_chip toubal

.save v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vsrc) i(vsup) v(vsrclo) i(vsuplo)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]

.control
set wr_vecnames

* run the three ranges
* The LO generator and the coupling MIMs settle over the first 120 ns, and the record is the
* next 100 ns, whole periods of the RF (245), the LO (244), twice the LO (488) and the IF (1).
echo "conv_ip: transient, high gain to 222 ns, low gain to 282 ns, then bypass"
tran 2p 342n 0 5p

* power by domain and range
let p_vdd = -v(vsrc)*i(vsup)
let p_lo = -v(vsrclo)*i(vsuplo)
meas tran p_hg_vdd_w avg p_vdd from=120n to=220n
meas tran p_hg_lo_w avg p_lo from=120n to=220n
meas tran p_lg_vdd_w avg p_vdd from=262n to=282n
meas tran p_lg_lo_w avg p_lo from=262n to=282n
meas tran p_byp_vdd_w avg p_vdd from=322n to=342n
meas tran p_byp_lo_w avg p_lo from=322n to=342n
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=120n to=220n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=120n to=220n
let p_hg_vdd_mw = p_hg_vdd_w*1e3
let p_hg_lo_mw = p_hg_lo_w*1e3
let p_hg_mw = p_hg_vdd_mw + p_hg_lo_mw
let p_lg_vdd_mw = p_lg_vdd_w*1e3
let p_lg_lo_mw = p_lg_lo_w*1e3
let p_lg_mw = p_lg_vdd_mw + p_lg_lo_mw
let p_byp_vdd_mw = p_byp_vdd_w*1e3
let p_byp_lo_mw = p_byp_lo_w*1e3
let p_byp_mw = p_byp_vdd_mw + p_byp_lo_mw
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
print p_hg_vdd_mw p_hg_lo_mw p_hg_mw
print p_lg_vdd_mw p_lg_lo_mw p_lg_mw
print p_byp_vdd_mw p_byp_lo_mw p_byp_mw
print iref_ua id_m1_ma

* write the high-gain record on the 2 ps grid, 120 to 220 ns
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[60000,110000]
let rf_pin = v(rfin)[60000,110000]
let if_i = v(ifip)[60000,110000] - v(ifin)[60000,110000]
let if_q = v(ifqp)[60000,110000] - v(ifqn)[60000,110000]
setscale record_time
wrdata hg.txt rf_pin if_i if_q
echo "conv_ip: done"
.endc

.end
