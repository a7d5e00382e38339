Toubal bias replicas against the devices they bias
.include ../cells/toubal_rx.spice
.param vdd=1.8

* design ratios, biased device over its replica
* M1 is 80 fingers of 5 um against the vb replica's two at the same density.
* M5 and M6 are six fingers of 5 um each against the vbmix replica's one finger.
* Each quad device is four fingers of 5 um against the vblo replica's one finger.
.csparam ratio_m1=40 ratio_mix=6 ratio_quad=4

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF source quiet
rrf rfin 0 50
cpad rfin 0 150f

* LO at rest through its 50 ohm sources
* Both quad gates then sit at vblo, which is the LO crossing that the vblo replica models, so every
* quad device is compared with it.
vlop los 0 dc 0
vlon lons 0 dc 0
rlop los lop 50
rlon lons lon 50

* baseband filter input
rbb ifp ifn 10k
cbbp ifp 0 0.5p
cbbn ifn 0 0.5p

xdut rfin lop lon ifp ifn gr en vdd_chip 0 toubal_rx

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.save v(vsrc) i(vsup) v(xdut.vbmix) v(xdut.vblo)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmrb.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmrmx.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
* core monitors
* The mixer core may be its extraction, whose devices are one per finger under other names, so the
* bench reads their currents from monitor fingers of its own. Each is a 5 um finger like those of M5,
* M6 and the quad, with every terminal a buffered copy of the core's node, so it carries exactly one
* finger's current and loads nothing. The IF loads and bleeds, which stay schematic, check the sum.
ecs1 mon_s1 0 xdut.s1 0 1
ecs2 mon_s2 0 xdut.s2 0 1
ecsp mon_csp 0 xdut.csp 0 1
ecsn mon_csn 0 xdut.csn 0 1
eclop mon_lop 0 xdut.lop_g 0 1
eclon mon_lon 0 xdut.lon_g 0 1
ecifp mon_ifp 0 xdut.ifp_c 0 1
ecifn mon_ifn 0 xdut.ifn_c 0 1
xmon5 mon_csp mon_s1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon6 mon_csn mon_s2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon7 mon_ifp mon_lop mon_csp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon8 mon_ifn mon_lon mon_csp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon9 mon_ifp mon_lon mon_csn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon10 mon_ifn mon_lop mon_csn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.save @m.xmon5.msky130_fd_pr__nfet_01v8[id] @m.xmon6.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon7.msky130_fd_pr__nfet_01v8[id] @m.xmon8.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon9.msky130_fd_pr__nfet_01v8[id] @m.xmon10.msky130_fd_pr__nfet_01v8[id]
.save @r.xdut.xio.xrlp.rbody[i] @r.xdut.xio.xrln.rbody[i]
.save @m.xdut.xio.xmbp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xio.xmbn.msky130_fd_pr__pfet_01v8[id]

.control
* run the bias transient
* Currents come from the transient, because a failed operating point would silently become one.
echo "replica: bias transient, 3 us"
tran 2n 3u

* collect currents
let p_sup = -v(vsrc)*i(vsup)
let i_m1 = @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let i_m5 = 6*@m.xmon5.msky130_fd_pr__nfet_01v8[id]
let i_m6 = 6*@m.xmon6.msky130_fd_pr__nfet_01v8[id]
let i_m7 = 4*@m.xmon7.msky130_fd_pr__nfet_01v8[id]
let i_m8 = 4*@m.xmon8.msky130_fd_pr__nfet_01v8[id]
let i_m9 = 4*@m.xmon9.msky130_fd_pr__nfet_01v8[id]
let i_m10 = 4*@m.xmon10.msky130_fd_pr__nfet_01v8[id]
let i_loads = abs(@r.xdut.xio.xrlp.rbody[i]) + abs(@r.xdut.xio.xrln.rbody[i])
let i_loads = i_loads + abs(@m.xdut.xio.xmbp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xio.xmbn.msky130_fd_pr__pfet_01v8[id])

* average over the last microsecond
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran iref_early_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
meas tran p_w avg p_sup from=2u to=3u
meas tran rep_vb_a avg @m.xdut.xbias.xmrb.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran rep_mix_a avg @m.xdut.xbias.xmrmx.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran rep_lo_a avg @m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[id] from=2u to=3u
meas tran m1_a avg i_m1 from=2u to=3u
meas tran m1_early_a avg i_m1 from=1.5u to=2u
meas tran m5_a avg i_m5 from=2u to=3u
meas tran m6_a avg i_m6 from=2u to=3u
meas tran m7_a avg i_m7 from=2u to=3u
meas tran m8_a avg i_m8 from=2u to=3u
meas tran m9_a avg i_m9 from=2u to=3u
meas tran m10_a avg i_m10 from=2u to=3u
meas tran loads_a avg i_loads from=2u to=3u
meas tran vbmix_v avg v(xdut.vbmix) from=2u to=3u
meas tran vblo_v avg v(xdut.vblo) from=2u to=3u
let i_bleed = abs(@m.xdut.xio.xmbp.msky130_fd_pr__pfet_01v8[id])
meas tran bleed_a avg i_bleed from=2u to=3u

* errors against replica times ratio
let err_m1_pct = 100*(m1_a/(rep_vb_a*ratio_m1) - 1)
let err_m5_pct = 100*(m5_a/(rep_mix_a*ratio_mix) - 1)
let err_m6_pct = 100*(m6_a/(rep_mix_a*ratio_mix) - 1)
let err_m7_pct = 100*(m7_a/(rep_lo_a*ratio_quad) - 1)
let err_m8_pct = 100*(m8_a/(rep_lo_a*ratio_quad) - 1)
let err_m9_pct = 100*(m9_a/(rep_lo_a*ratio_quad) - 1)
let err_m10_pct = 100*(m10_a/(rep_lo_a*ratio_quad) - 1)
let iref_ua = iref_a*1e6
let id_m1_ma = m1_a*1e3
let p_mw = p_w*1e3
let rep_vb_ua = rep_vb_a*1e6
let rep_mix_ua = rep_mix_a*1e6
let rep_lo_ua = rep_lo_a*1e6

* check bias state
* The reference and M1 must sit near their design values (20 uA, 4 mA) and have stopped moving.
let settled = abs(iref_a/iref_early_a - 1) lt 0.005 and abs(m1_a/m1_early_a - 1) lt 0.005
let in_window = iref_ua gt 10 and iref_ua lt 40 and id_m1_ma gt 2 and id_m1_ma lt 10
let replicas_on = rep_vb_a gt 1e-6 and rep_mix_a gt 1e-6 and rep_lo_a gt 1e-6

* check the monitors against the loads
* M5 and M6 together carry what the two IF loads and the two bleeds deliver.
let monitor_err_pct = 100*((m5_a + m6_a)/loads_a - 1)
let monitors_ok = abs(monitor_err_pct) lt 1
print monitor_err_pct

* print figures
if settled and in_window and replicas_on and monitors_ok
  print err_m1_pct err_m5_pct err_m6_pct err_m7_pct err_m8_pct err_m9_pct err_m10_pct
  print iref_ua id_m1_ma p_mw rep_vb_ua rep_mix_ua rep_lo_ua
  let bleed_ma = bleed_a*1e3
  print vbmix_v vblo_v bleed_ma
else
  echo "replica: FAILED, bias state wrong, not settled or monitors off the core, no figures printed"
end
echo "replica: done"
.endc
.end
