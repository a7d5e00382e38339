Toubal IF offset, LO only
.include ../cells/toubal_rx.spice
.param vdd=1.8

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF source held at zero
vrf rfs 0 dc 0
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

.save v(ifp) v(ifn)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]

.control
echo "offset: LO-only transient"
tran 5p 60n 0 10p

* average over the last 73 LO periods
* The window starts at 30.14 ns, about seven IF time constants and three quad-gate coupling time constants in.
let vif = v(ifp)-v(ifn)
meas tran vos_v avg vif from=30.143n to=60n
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=30.143n to=60n
meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=30.143n to=60n
let vos_mv = vos_v*1e3
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
print vos_mv iref_ua id_m1_ma
.endc

.end
