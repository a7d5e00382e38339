Toubal bias start-up after supply ramp and enable edge
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05

* supply ramp through the bond wire
* The dc value is used by the design-value operating point, the pwl by the transient.
vsup vsrc 0 dc {vdd} pwl(0 0 1u {vdd})
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls, en low from 3 us to 4 us
vgr gr 0 {vdd}
ven en 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.01u 0 4u 0 4.01u {vdd})
vbyp byp 0 0

* RF source and LO at rest
rrf rfin 0 50
cpad rfin vss_chip 150f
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

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
.save @l.xdut.xls.lcoil[i]

.control
* find the design value
* The design value comes from a separate operating point started in the working state, and is
* accepted only above a 5 uA floor, so a stuck loop never sets its own target.
echo "startup: design-value operating point"
op
let iref_op = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let ok_op = iref_op gt 5e-6
echo "startup: design iref (uA)" $&iref_op

* run ramp and enable edge
echo "startup: transient 10 us"
tran 2n 10u
let iref = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let bad = abs(iref - op1.iref_op) gt 0.02*abs(op1.iref_op)

* find last time outside 2 % in each window
let last1 = vecmax(bad * (time lt 2.99e-6) * time)
let last2 = vecmax(bad * (time gt 4e-6) * time)
let settle1 = last1
let settle2 = last2 - 4e-6
if last1 gt 2.9e-6
  let settle1 = 10e-6
end
if last2 gt 9.9e-6
  let settle2 = 10e-6
end
if op1.ok_op eq 0
  let settle1 = 10e-6
end
let settle = settle1
if settle2 gt settle1
  let settle = settle2
end
let settle_us = settle*1e6

* leftover start-up current and bias currents
meas tran leak_a avg @m.xdut.xbias.xmst.msky130_fd_pr__nfet_01v8[id] from=9.5u to=10u
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=9.5u to=10u
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=9.5u to=10u
let startup_leak_ua = abs(leak_a)*1e6
let startup_leak_pct = 100*abs(leak_a)/iref_a
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
print settle_us startup_leak_ua startup_leak_pct iref_ua id_m1_ma
.endc
.end
