Toubal bias replicas against the devices they bias
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05

* design ratios, biased device over its replica
* M1 is 80 fingers of 5 um against the vb replica's two at the same density.
* M5 and M6 are six fingers of 5 um each against the vbmix replica's one finger.
* Each switch is four fingers of 5 um against the vblo replica's one finger, at a phase crossing.
.csparam ratio_m1=40 ratio_mix=6 ratio_quad=4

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

* RF source quiet
rrf rfin 0 50
cpad rfin vss_chip 150f

* LO at rest, one 50 ohm source a phase, then two held crossings
* At rest every gate sits at vblo, a quarter swing below the crossing that the vblo replica models,
* so the switches are compared with it at two crossings set up by steps: 0.2 V up on two phases and
* 0.2 V down on the others puts their gates where a running LO puts them as the two cross. The
* coupling lets the gates droop back by about 2 % a 0.2 ns, so each crossing is read 0.2 to 0.4 ns
* after its step, and the first is released for 100 ns of 10 ns coupling constants before the second.
.param tcross1=3u tcross2=3.1u
.csparam tcross1={tcross1} tcross2={tcross2}
vloip lis 0 pwl(0 0 {tcross1} 0 {tcross1+60p} 0.2 {tcross1+1n} 0.2 {tcross1+1.06n} 0
+ {tcross2} 0 {tcross2+60p} -0.2)
vloqp lqs 0 pwl(0 0 {tcross1} 0 {tcross1+60p} 0.2 {tcross1+1n} 0.2 {tcross1+1.06n} 0
+ {tcross2} 0 {tcross2+60p} -0.2)
vloin lins 0 pwl(0 0 {tcross1} 0 {tcross1+60p} -0.2 {tcross1+1n} -0.2 {tcross1+1.06n} 0
+ {tcross2} 0 {tcross2+60p} 0.2)
vloqn lqns 0 pwl(0 0 {tcross1} 0 {tcross1+60p} -0.2 {tcross1+1n} -0.2 {tcross1+1.06n} 0
+ {tcross2} 0 {tcross2+60p} 0.2)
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

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.save v(vsrc) i(vsup) v(xdut.vbmix) v(xdut.vblo) v(xdut.xbias.vlx) v(vss_chip)
.save v(xdut.loip_g) v(xdut.loqp_g) v(xdut.loin_g) v(xdut.loqn_g) v(xdut.csp) v(xdut.csn)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmrb.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmrmx.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[id]
.save @l.xdut.xls.lcoil[i]
* core monitors
* The mixer core may be its extraction, whose devices are one per finger under other names, so the
* bench reads their currents from monitor fingers of its own. Each is a 5 um finger like those of M5,
* M6 and the switches, with every terminal a buffered copy of the core's node taken against the die's
* vss, so it carries exactly one finger's current and loads nothing. The IF loads and bleeds, which
* stay schematic, check the sum.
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
.save @m.xmon5.msky130_fd_pr__nfet_01v8[id] @m.xmon6.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon7.msky130_fd_pr__nfet_01v8[id] @m.xmon8.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon9.msky130_fd_pr__nfet_01v8[id] @m.xmon10.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon11.msky130_fd_pr__nfet_01v8[id] @m.xmon12.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon13.msky130_fd_pr__nfet_01v8[id] @m.xmon14.msky130_fd_pr__nfet_01v8[id]
.save @r.xdut.xio.xrlip.rbody[i] @r.xdut.xio.xrlin.rbody[i] @r.xdut.xio.xrlqp.rbody[i] @r.xdut.xio.xrlqn.rbody[i]
.save @m.xdut.xio.xmbp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xio.xmbn.msky130_fd_pr__pfet_01v8[id]

.control
* run the bias transient
* Currents come from the transient, because a failed operating point would silently become one.
echo "replica: bias transient, 3 us, and two held crossings"
tran 2n 3.101u 0 2n

* collect currents
let p_sup = -v(vsrc)*i(vsup)
let i_m1 = @l.xdut.xls.lcoil[i]
let i_m5 = 6*@m.xmon5.msky130_fd_pr__nfet_01v8[id]
let i_m6 = 6*@m.xmon6.msky130_fd_pr__nfet_01v8[id]
let i_m7 = 4*@m.xmon7.msky130_fd_pr__nfet_01v8[id]
let i_m8 = 4*@m.xmon8.msky130_fd_pr__nfet_01v8[id]
let i_m9 = 4*@m.xmon9.msky130_fd_pr__nfet_01v8[id]
let i_m10 = 4*@m.xmon10.msky130_fd_pr__nfet_01v8[id]
let i_m11 = 4*@m.xmon11.msky130_fd_pr__nfet_01v8[id]
let i_m12 = 4*@m.xmon12.msky130_fd_pr__nfet_01v8[id]
let i_m13 = 4*@m.xmon13.msky130_fd_pr__nfet_01v8[id]
let i_m14 = 4*@m.xmon14.msky130_fd_pr__nfet_01v8[id]
let i_loads = abs(@r.xdut.xio.xrlip.rbody[i]) + abs(@r.xdut.xio.xrlin.rbody[i])
let i_loads = i_loads + abs(@r.xdut.xio.xrlqp.rbody[i]) + abs(@r.xdut.xio.xrlqn.rbody[i])
let i_loads = i_loads + abs(@m.xdut.xio.xmbp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xio.xmbn.msky130_fd_pr__pfet_01v8[id])
let i_bleed = abs(@m.xdut.xio.xmbp.msky130_fd_pr__pfet_01v8[id])
let v_vbmix = v(xdut.vbmix) - v(vss_chip)
let v_vblo = v(xdut.vblo) - v(vss_chip)
let v_vlx = v(xdut.xbias.vlx) - v(vss_chip)
let v_cross = (v(xdut.loip_g) + v(xdut.loqp_g))/2 - v(vss_chip)

* average over the last microsecond
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran iref_early_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
meas tran p_w avg p_sup from=2u to=3u
meas tran rep_vb_a avg @m.xdut.xbias.xmrb.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran rep_mix_a avg @m.xdut.xbias.xmrmx.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran rep_lo_a avg @m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran m1_a avg i_m1 from=2u to=3u
meas tran m1_early_a avg i_m1 from=1.5u to=2u
meas tran m5_rest_a avg i_m5 from=2u to=3u
meas tran m6_rest_a avg i_m6 from=2u to=3u
* switches on at the first crossing (M7, M8, M11, M12) and the second (M9, M10, M13, M14)
meas tran m7_a avg i_m7 from=tcross1+0.2n to=tcross1+0.4n
meas tran m8_a avg i_m8 from=tcross1+0.2n to=tcross1+0.4n
meas tran m9_a avg i_m9 from=tcross2+0.2n to=tcross2+0.4n
meas tran m10_a avg i_m10 from=tcross2+0.2n to=tcross2+0.4n
meas tran m11_a avg i_m11 from=tcross1+0.2n to=tcross1+0.4n
meas tran m12_a avg i_m12 from=tcross1+0.2n to=tcross1+0.4n
meas tran m13_a avg i_m13 from=tcross2+0.2n to=tcross2+0.4n
meas tran m14_a avg i_m14 from=tcross2+0.2n to=tcross2+0.4n
meas tran rep_lo1_a avg @m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[id] from=tcross1+0.2n to=tcross1+0.4n
meas tran rep_lo2_a avg @m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[id] from=tcross2+0.2n to=tcross2+0.4n
* M5 and M6 at the first crossing, where csp and csn sit as the vbmix replica's cascode models
meas tran m5_a avg i_m5 from=tcross1+0.2n to=tcross1+0.4n
meas tran m6_a avg i_m6 from=tcross1+0.2n to=tcross1+0.4n
meas tran off_a max i_m9 from=tcross1+0.2n to=tcross1+0.4n
meas tran cross_v avg v_cross from=tcross1+0.2n to=tcross1+0.4n
meas tran loads_a avg i_loads from=2u to=3u
meas tran bleed_a avg i_bleed from=2u to=3u
meas tran vbmix_v avg v_vbmix from=2u to=3u
meas tran vblo_v avg v_vblo from=2u to=3u
meas tran vlx_v avg v_vlx from=2u to=3u

* errors against replica times ratio
let err_m1_pct = 100*(m1_a/(rep_vb_a*ratio_m1) - 1)
let err_m5_pct = 100*(m5_a/(rep_mix_a*ratio_mix) - 1)
let err_m6_pct = 100*(m6_a/(rep_mix_a*ratio_mix) - 1)
let err_m7_pct = 100*(m7_a/(rep_lo1_a*ratio_quad) - 1)
let err_m8_pct = 100*(m8_a/(rep_lo1_a*ratio_quad) - 1)
let err_m9_pct = 100*(m9_a/(rep_lo2_a*ratio_quad) - 1)
let err_m10_pct = 100*(m10_a/(rep_lo2_a*ratio_quad) - 1)
let err_m11_pct = 100*(m11_a/(rep_lo1_a*ratio_quad) - 1)
let err_m12_pct = 100*(m12_a/(rep_lo1_a*ratio_quad) - 1)
let err_m13_pct = 100*(m13_a/(rep_lo2_a*ratio_quad) - 1)
let err_m14_pct = 100*(m14_a/(rep_lo2_a*ratio_quad) - 1)
let err_m5_rest_pct = 100*(m5_rest_a/(rep_mix_a*ratio_mix) - 1)
let off_ua = off_a*1e6
let iref_ua = iref_a*1e6
let id_m1_ma = m1_a*1e3
let p_mw = p_w*1e3
let rep_vb_ua = rep_vb_a*1e6
let rep_mix_ua = rep_mix_a*1e6
let rep_lo_ua = rep_lo_a*1e6
let bleed_ma = bleed_a*1e3
let shift_mv = 1e3*(vlx_v - vblo_v)
let cross_gap_mv = 1e3*(cross_v - vlx_v)

* check bias state
* The reference and M1 must sit near their design values (20 uA, 4 mA) and have stopped moving.
let settled = abs(iref_a/iref_early_a - 1) lt 0.005 and abs(m1_a/m1_early_a - 1) lt 0.005
let in_window = iref_ua gt 10 and iref_ua lt 40 and id_m1_ma gt 2 and id_m1_ma lt 10
let replicas_on = rep_vb_a gt 1e-6 and rep_mix_a gt 1e-6 and rep_lo_a gt 1e-6

* check the monitors against the loads
* M5 and M6 together carry what the four IF loads and the two bleeds deliver.
let monitor_err_pct = 100*((m5_rest_a + m6_rest_a)/loads_a - 1)
let monitors_ok = abs(monitor_err_pct) lt 1
print monitor_err_pct

* print figures
if settled and in_window and replicas_on and monitors_ok
  print err_m1_pct err_m5_pct err_m6_pct
  print err_m7_pct err_m8_pct err_m9_pct err_m10_pct err_m11_pct err_m12_pct err_m13_pct err_m14_pct
  print iref_ua id_m1_ma p_mw rep_vb_ua rep_mix_ua rep_lo_ua
  print vbmix_v vblo_v vlx_v shift_mv bleed_ma err_m5_rest_pct off_ua
  print cross_gap_mv
else
  echo "replica: FAILED, bias state wrong, not settled or monitors off the core, no figures printed"
end
echo "replica: done"
.endc
.end
