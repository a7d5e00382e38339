Toubal conversion gain, I and Q, both ranges and a large low-gain input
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

* controls
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* RF tone at 2.45 GHz, -40 dBm available from 50 ohm
* The low-gain large-signal run raises it to 0.2 V peak EMF, -10 dBm available. The pad's
* capacitance is to the die's substrate.
vrf rfs 0 dc 0 sin(0 6.325m 2.45g)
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

.save v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vsrc) i(vsup)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]

* headroom monitors
* The mixer core may be its extraction, whose devices are one per finger under other names, so the
* bench reads VDS less VDSAT from monitor fingers of its own. Each is a 5 um finger like those of M5,
* M6 and the switches, with every terminal a buffered copy of the core's node taken against the
* die's vss, so it sits at exactly their bias and loads nothing.
ecs1 mon_s1 0 xdut.s1 vss_chip 1
ecs2 mon_s2 0 xdut.s2 vss_chip 1
ecsp mon_csp 0 xdut.csp vss_chip 1
ecsn mon_csn 0 xdut.csn vss_chip 1
ecloip mon_loip 0 xdut.loip_g vss_chip 1
ecloqp mon_loqp 0 xdut.loqp_g vss_chip 1
ecloin mon_loin 0 xdut.loin_g vss_chip 1
ecloqn mon_loqn 0 xdut.loqn_g vss_chip 1
ecifip mon_ifip 0 xdut.ifip_c vss_chip 1
ecifin mon_ifin 0 xdut.ifin_c vss_chip 1
ecifqp mon_ifqp 0 xdut.ifqp_c vss_chip 1
ecifqn mon_ifqn 0 xdut.ifqn_c vss_chip 1
xmon5 mon_csp mon_s1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon6 mon_csn mon_s2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon7 mon_ifip mon_loip mon_csp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon8 mon_ifqp mon_loqp mon_csp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon9 mon_ifin mon_loin mon_csp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon10 mon_ifqn mon_loqn mon_csp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon11 mon_ifin mon_loip mon_csn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon12 mon_ifqn mon_loqp mon_csn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon13 mon_ifip mon_loin mon_csn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon14 mon_ifqp mon_loqn mon_csn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.save @m.xmon5.msky130_fd_pr__nfet_01v8[vds] @m.xmon5.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmon6.msky130_fd_pr__nfet_01v8[vds] @m.xmon6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmon7.msky130_fd_pr__nfet_01v8[vds] @m.xmon7.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon7.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon8.msky130_fd_pr__nfet_01v8[vds] @m.xmon8.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon8.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon9.msky130_fd_pr__nfet_01v8[vds] @m.xmon9.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon9.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon10.msky130_fd_pr__nfet_01v8[vds] @m.xmon10.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon10.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon11.msky130_fd_pr__nfet_01v8[vds] @m.xmon11.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon11.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon12.msky130_fd_pr__nfet_01v8[vds] @m.xmon12.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon12.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon13.msky130_fd_pr__nfet_01v8[vds] @m.xmon13.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon13.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon14.msky130_fd_pr__nfet_01v8[vds] @m.xmon14.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon14.msky130_fd_pr__nfet_01v8[id]

.control
set wr_vecnames

* run high gain
echo "conv: high gain transient, 50 ns settling and a 100 ns record"
tran 2p 150n 0 5p

* supply power and bias currents
let p_sup = -v(vsrc)*i(vsup)
meas tran p_hg_w avg p_sup from=50n to=150n
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=150n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=50n to=150n

* headroom of M5 and M6 over the record
* Points before 50 ns get 10 V added, so the start-up transient never sets the least.
let early = 10*(time lt 50n)
let h5 = vecmin(@m.xmon5.msky130_fd_pr__nfet_01v8[vds] - @m.xmon5.msky130_fd_pr__nfet_01v8[vdsat] + early)
let h6 = vecmin(@m.xmon6.msky130_fd_pr__nfet_01v8[vds] - @m.xmon6.msky130_fd_pr__nfet_01v8[vdsat] + early)

* headroom of each switch while it is ON
* A switch is ON where it carries more current than the other three on its source node. Other
* points get 10 V added.
let i7 = @m.xmon7.msky130_fd_pr__nfet_01v8[id]
let i8 = @m.xmon8.msky130_fd_pr__nfet_01v8[id]
let i9 = @m.xmon9.msky130_fd_pr__nfet_01v8[id]
let i10 = @m.xmon10.msky130_fd_pr__nfet_01v8[id]
let i11 = @m.xmon11.msky130_fd_pr__nfet_01v8[id]
let i12 = @m.xmon12.msky130_fd_pr__nfet_01v8[id]
let i13 = @m.xmon13.msky130_fd_pr__nfet_01v8[id]
let i14 = @m.xmon14.msky130_fd_pr__nfet_01v8[id]
let off7 = 10*(1 - ((i7 gt i8) and (i7 gt i9) and (i7 gt i10)))
let off8 = 10*(1 - ((i8 gt i7) and (i8 gt i9) and (i8 gt i10)))
let off9 = 10*(1 - ((i9 gt i7) and (i9 gt i8) and (i9 gt i10)))
let off10 = 10*(1 - ((i10 gt i7) and (i10 gt i8) and (i10 gt i9)))
let off11 = 10*(1 - ((i11 gt i12) and (i11 gt i13) and (i11 gt i14)))
let off12 = 10*(1 - ((i12 gt i11) and (i12 gt i13) and (i12 gt i14)))
let off13 = 10*(1 - ((i13 gt i11) and (i13 gt i12) and (i13 gt i14)))
let off14 = 10*(1 - ((i14 gt i11) and (i14 gt i12) and (i14 gt i13)))
let h7 = vecmin(@m.xmon7.msky130_fd_pr__nfet_01v8[vds] - @m.xmon7.msky130_fd_pr__nfet_01v8[vdsat] + off7 + early)
let h8 = vecmin(@m.xmon8.msky130_fd_pr__nfet_01v8[vds] - @m.xmon8.msky130_fd_pr__nfet_01v8[vdsat] + off8 + early)
let h9 = vecmin(@m.xmon9.msky130_fd_pr__nfet_01v8[vds] - @m.xmon9.msky130_fd_pr__nfet_01v8[vdsat] + off9 + early)
let h10 = vecmin(@m.xmon10.msky130_fd_pr__nfet_01v8[vds] - @m.xmon10.msky130_fd_pr__nfet_01v8[vdsat] + off10 + early)
let h11 = vecmin(@m.xmon11.msky130_fd_pr__nfet_01v8[vds] - @m.xmon11.msky130_fd_pr__nfet_01v8[vdsat] + off11 + early)
let h12 = vecmin(@m.xmon12.msky130_fd_pr__nfet_01v8[vds] - @m.xmon12.msky130_fd_pr__nfet_01v8[vdsat] + off12 + early)
let h13 = vecmin(@m.xmon13.msky130_fd_pr__nfet_01v8[vds] - @m.xmon13.msky130_fd_pr__nfet_01v8[vdsat] + off13 + early)
let h14 = vecmin(@m.xmon14.msky130_fd_pr__nfet_01v8[vds] - @m.xmon14.msky130_fd_pr__nfet_01v8[vdsat] + off14 + early)

* take the least of every device
* A switch that is never ON keeps its 10 V, which is above any real headroom, so it fails below.
let heads = vector(10)
let heads[0] = h5
let heads[1] = h6
let heads[2] = h7
let heads[3] = h8
let heads[4] = h9
let heads[5] = h10
let heads[6] = h11
let heads[7] = h12
let heads[8] = h13
let heads[9] = h14
let hmin = vecmin(heads)
let never_on = vecmax(heads) gt 5

* print high-gain figures
let p_hg_mw = p_hg_w*1e3
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
let headroom_mv = hmin*1e3
let headroom_m5_mv = h5*1e3
let headroom_m6_mv = h6*1e3
let headroom_m7_mv = h7*1e3
let headroom_m8_mv = h8*1e3
let headroom_m9_mv = h9*1e3
let headroom_m10_mv = h10*1e3
let headroom_m11_mv = h11*1e3
let headroom_m12_mv = h12*1e3
let headroom_m13_mv = h13*1e3
let headroom_m14_mv = h14*1e3
print p_hg_mw iref_ua id_m1_ma
if never_on
  echo "conv: FAILED, a switch monitor was never ON, no headroom printed"
else
  print headroom_mv headroom_m5_mv headroom_m6_mv
  print headroom_m7_mv headroom_m8_mv headroom_m9_mv headroom_m10_mv
  print headroom_m11_mv headroom_m12_mv headroom_m13_mv headroom_m14_mv
end

* write the record on the 2 ps grid, 50 to 150 ns
* linearize starts at zero, so point 25000 is exactly 50 ns and the record holds whole periods of
* the RF (245), the LO (244) and the IF (1).
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[25000,75000]
let rf_pin = v(rfin)[25000,75000]
let if_i = v(ifip)[25000,75000] - v(ifin)[25000,75000]
let if_q = v(ifqp)[25000,75000] - v(ifqn)[25000,75000]
setscale record_time
wrdata hg.txt rf_pin if_i if_q

* run low gain
* The circuit is reloaded first. A second transient in one session carried state over from the
* first and left M1 near 5.6 mA, against its 3.8 mA operating point, for the whole record.
echo "conv: low gain transient"
reset
alter vgr dc=0
tran 2p 150n 0 5p
let p_sup = -v(vsrc)*i(vsup)
meas tran p_lg_w avg p_sup from=50n to=150n
let p_lg_mw = p_lg_w*1e3
print p_lg_mw
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[25000,75000]
let rf_pin = v(rfin)[25000,75000]
let if_i = v(ifip)[25000,75000] - v(ifin)[25000,75000]
let if_q = v(ifqp)[25000,75000] - v(ifqn)[25000,75000]
setscale record_time
wrdata lg.txt rf_pin if_i if_q

* run low gain at -10 dBm
echo "conv: low gain transient at -10 dBm"
reset
alter vgr dc=0
alter @vrf[sin] = [ 0 0.2 2.45g ]
tran 2p 150n 0 5p
meas tran lg10_id_m1_a avg @l.xdut.xls.lcoil[i] from=50n to=150n

* least headroom over the large record
let early = 10*(time lt 50n)
let i7 = @m.xmon7.msky130_fd_pr__nfet_01v8[id]
let i8 = @m.xmon8.msky130_fd_pr__nfet_01v8[id]
let i9 = @m.xmon9.msky130_fd_pr__nfet_01v8[id]
let i10 = @m.xmon10.msky130_fd_pr__nfet_01v8[id]
let i11 = @m.xmon11.msky130_fd_pr__nfet_01v8[id]
let i12 = @m.xmon12.msky130_fd_pr__nfet_01v8[id]
let i13 = @m.xmon13.msky130_fd_pr__nfet_01v8[id]
let i14 = @m.xmon14.msky130_fd_pr__nfet_01v8[id]
let off7 = 10*(1 - ((i7 gt i8) and (i7 gt i9) and (i7 gt i10)))
let off8 = 10*(1 - ((i8 gt i7) and (i8 gt i9) and (i8 gt i10)))
let off9 = 10*(1 - ((i9 gt i7) and (i9 gt i8) and (i9 gt i10)))
let off10 = 10*(1 - ((i10 gt i7) and (i10 gt i8) and (i10 gt i9)))
let off11 = 10*(1 - ((i11 gt i12) and (i11 gt i13) and (i11 gt i14)))
let off12 = 10*(1 - ((i12 gt i11) and (i12 gt i13) and (i12 gt i14)))
let off13 = 10*(1 - ((i13 gt i11) and (i13 gt i12) and (i13 gt i14)))
let off14 = 10*(1 - ((i14 gt i11) and (i14 gt i12) and (i14 gt i13)))
let heads = vector(10)
let heads[0] = vecmin(@m.xmon5.msky130_fd_pr__nfet_01v8[vds] - @m.xmon5.msky130_fd_pr__nfet_01v8[vdsat] + early)
let heads[1] = vecmin(@m.xmon6.msky130_fd_pr__nfet_01v8[vds] - @m.xmon6.msky130_fd_pr__nfet_01v8[vdsat] + early)
let heads[2] = vecmin(@m.xmon7.msky130_fd_pr__nfet_01v8[vds] - @m.xmon7.msky130_fd_pr__nfet_01v8[vdsat] + off7 + early)
let heads[3] = vecmin(@m.xmon8.msky130_fd_pr__nfet_01v8[vds] - @m.xmon8.msky130_fd_pr__nfet_01v8[vdsat] + off8 + early)
let heads[4] = vecmin(@m.xmon9.msky130_fd_pr__nfet_01v8[vds] - @m.xmon9.msky130_fd_pr__nfet_01v8[vdsat] + off9 + early)
let heads[5] = vecmin(@m.xmon10.msky130_fd_pr__nfet_01v8[vds] - @m.xmon10.msky130_fd_pr__nfet_01v8[vdsat] + off10 + early)
let heads[6] = vecmin(@m.xmon11.msky130_fd_pr__nfet_01v8[vds] - @m.xmon11.msky130_fd_pr__nfet_01v8[vdsat] + off11 + early)
let heads[7] = vecmin(@m.xmon12.msky130_fd_pr__nfet_01v8[vds] - @m.xmon12.msky130_fd_pr__nfet_01v8[vdsat] + off12 + early)
let heads[8] = vecmin(@m.xmon13.msky130_fd_pr__nfet_01v8[vds] - @m.xmon13.msky130_fd_pr__nfet_01v8[vdsat] + off13 + early)
let heads[9] = vecmin(@m.xmon14.msky130_fd_pr__nfet_01v8[vds] - @m.xmon14.msky130_fd_pr__nfet_01v8[vdsat] + off14 + early)
let lg10_headroom_mv = vecmin(heads)*1e3
let lg10_id_m1_ma = lg10_id_m1_a*1e3
if vecmax(heads) gt 5
  echo "conv: FAILED, a switch monitor was never ON in the large record, no headroom printed"
else
  print lg10_headroom_mv
end
print lg10_id_m1_ma

* write the large record
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[25000,75000]
let rf_pin = v(rfin)[25000,75000]
let if_i = v(ifip)[25000,75000] - v(ifin)[25000,75000]
let if_q = v(ifqp)[25000,75000] - v(ifqn)[25000,75000]
setscale record_time
wrdata lg10.txt rf_pin if_i if_q
echo "conv: done"
.endc

.end
