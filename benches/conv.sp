Toubal conversion gain, both ranges and a large low-gain input
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lwire=1n

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond {lwire}
rbond vbond vdd_chip 0.2

* controls
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF tone, -40 dBm available from 50 ohm
* The low-gain large-signal run raises it to 0.2 V peak EMF, -10 dBm available.
vrf rfs 0 dc 0 sin(0 6.325m 2.45g)
rrf rfs rfin 50
cpad rfin 0 150f

* LO, 2.445 GHz trapezoid, 0.4 V peak each side
vlop los 0 pulse(-0.4 0.4 0 60p 60p 144.499p 408.998p)
vlon lons 0 pulse(0.4 -0.4 0 60p 60p 144.499p 408.998p)
rlop los lop 50
rlon lons lon 50

* baseband filter input
rbb ifp ifn 10k
cbbp ifp 0 0.5p
cbbn ifn 0 0.5p

xdut rfin lop lon ifp ifn gr en vdd_chip 0 toubal_rx

.save v(rfin) v(ifp) v(ifn) v(vsrc) i(vsup)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
* headroom monitors
* The mixer core may be its extraction, whose devices are one per finger under other names, so the
* bench reads VDS less VDSAT from monitor fingers of its own. Each is a 5 um finger like those of M5, M6
* and the quad, with every terminal a buffered copy of the core's node, so it sits at exactly their
* bias and loads nothing.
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
.save @m.xmon5.msky130_fd_pr__nfet_01v8[vds] @m.xmon5.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmon6.msky130_fd_pr__nfet_01v8[vds] @m.xmon6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xmon7.msky130_fd_pr__nfet_01v8[vds] @m.xmon7.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon7.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon8.msky130_fd_pr__nfet_01v8[vds] @m.xmon8.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon8.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon9.msky130_fd_pr__nfet_01v8[vds] @m.xmon9.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon9.msky130_fd_pr__nfet_01v8[id]
.save @m.xmon10.msky130_fd_pr__nfet_01v8[vds] @m.xmon10.msky130_fd_pr__nfet_01v8[vdsat] @m.xmon10.msky130_fd_pr__nfet_01v8[id]

.control
set wr_vecnames

* run high gain
echo "conv: high gain transient"
tran 2p 250n 0 5p

* supply power and bias currents
let p_sup = -v(vsrc)*i(vsup)
meas tran p_hg_w avg p_sup from=50n to=250n
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=50n to=250n

* headroom of M5, M6 and the ON quad device
* The ON device of each pair is taken at every point as the one with the larger drain current.
let h5 = @m.xmon5.msky130_fd_pr__nfet_01v8[vds] - @m.xmon5.msky130_fd_pr__nfet_01v8[vdsat]
let h6 = @m.xmon6.msky130_fd_pr__nfet_01v8[vds] - @m.xmon6.msky130_fd_pr__nfet_01v8[vdsat]
let h7 = @m.xmon7.msky130_fd_pr__nfet_01v8[vds] - @m.xmon7.msky130_fd_pr__nfet_01v8[vdsat]
let h8 = @m.xmon8.msky130_fd_pr__nfet_01v8[vds] - @m.xmon8.msky130_fd_pr__nfet_01v8[vdsat]
let h9 = @m.xmon9.msky130_fd_pr__nfet_01v8[vds] - @m.xmon9.msky130_fd_pr__nfet_01v8[vdsat]
let h10 = @m.xmon10.msky130_fd_pr__nfet_01v8[vds] - @m.xmon10.msky130_fd_pr__nfet_01v8[vdsat]
let on78 = @m.xmon7.msky130_fd_pr__nfet_01v8[id] gt @m.xmon8.msky130_fd_pr__nfet_01v8[id]
let on910 = @m.xmon9.msky130_fd_pr__nfet_01v8[id] gt @m.xmon10.msky130_fd_pr__nfet_01v8[id]
let hq1 = on78*h7 + (1-on78)*h8
let hq2 = on910*h9 + (1-on910)*h10

* take the least over the record only
* Points before 50 ns get 10 V added, so the start-up transient never sets the least.
let early = 10*(time lt 50n)
let h5 = h5 + early
let h6 = h6 + early
let hq1 = hq1 + early
let hq2 = hq2 + early
let hmin = vecmin(h5)
if vecmin(h6) < hmin
  let hmin = vecmin(h6)
end
if vecmin(hq1) < hmin
  let hmin = vecmin(hq1)
end
if vecmin(hq2) < hmin
  let hmin = vecmin(hq2)
end

* print high-gain figures
let p_hg_mw = p_hg_w*1e3
let headroom_mv = hmin*1e3
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
print p_hg_mw headroom_mv iref_ua id_m1_ma

* write the record on the 2 ps grid, 50 to 250 ns
* linearize starts at zero, so point 25000 is exactly 50 ns and the record holds whole periods.
linearize v(rfin) v(ifp) v(ifn)
let record_time = time[25000,125000]
let rf_pin = v(rfin)[25000,125000]
let if_diff = v(ifp)[25000,125000] - v(ifn)[25000,125000]
setscale record_time
wrdata hg.txt rf_pin if_diff

* run low gain
echo "conv: low gain transient"
alter vgr dc=0
tran 2p 250n 0 5p
linearize v(rfin) v(ifp) v(ifn)
let record_time = time[25000,125000]
let rf_pin = v(rfin)[25000,125000]
let if_diff = v(ifp)[25000,125000] - v(ifn)[25000,125000]
setscale record_time
wrdata lg.txt rf_pin if_diff

* run low gain at -10 dBm
echo "conv: low gain transient at -10 dBm"
alter @vrf[sin] = [ 0 0.2 2.45g ]
tran 2p 250n 0 5p
meas tran lg10_id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=50n to=250n

* headroom over the large record
let h5 = @m.xmon5.msky130_fd_pr__nfet_01v8[vds] - @m.xmon5.msky130_fd_pr__nfet_01v8[vdsat]
let h6 = @m.xmon6.msky130_fd_pr__nfet_01v8[vds] - @m.xmon6.msky130_fd_pr__nfet_01v8[vdsat]
let h7 = @m.xmon7.msky130_fd_pr__nfet_01v8[vds] - @m.xmon7.msky130_fd_pr__nfet_01v8[vdsat]
let h8 = @m.xmon8.msky130_fd_pr__nfet_01v8[vds] - @m.xmon8.msky130_fd_pr__nfet_01v8[vdsat]
let h9 = @m.xmon9.msky130_fd_pr__nfet_01v8[vds] - @m.xmon9.msky130_fd_pr__nfet_01v8[vdsat]
let h10 = @m.xmon10.msky130_fd_pr__nfet_01v8[vds] - @m.xmon10.msky130_fd_pr__nfet_01v8[vdsat]
let on78 = @m.xmon7.msky130_fd_pr__nfet_01v8[id] gt @m.xmon8.msky130_fd_pr__nfet_01v8[id]
let on910 = @m.xmon9.msky130_fd_pr__nfet_01v8[id] gt @m.xmon10.msky130_fd_pr__nfet_01v8[id]
let hq1 = on78*h7 + (1-on78)*h8
let hq2 = on910*h9 + (1-on910)*h10
let early = 10*(time lt 50n)
let h5 = h5 + early
let h6 = h6 + early
let hq1 = hq1 + early
let hq2 = hq2 + early
let hmin = vecmin(h5)
if vecmin(h6) < hmin
  let hmin = vecmin(h6)
end
if vecmin(hq1) < hmin
  let hmin = vecmin(hq1)
end
if vecmin(hq2) < hmin
  let hmin = vecmin(hq2)
end
let lg10_headroom_mv = hmin*1e3
let lg10_id_m1_ma = lg10_id_m1_a*1e3
print lg10_headroom_mv lg10_id_m1_ma

* write the large record
linearize v(rfin) v(ifp) v(ifn)
let record_time = time[25000,125000]
let rf_pin = v(rfin)[25000,125000]
let if_diff = v(ifp)[25000,125000] - v(ifn)[25000,125000]
setscale record_time
wrdata lg10.txt rf_pin if_diff
echo "conv: done"
.endc

.end
