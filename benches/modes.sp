Toubal bias currents through the range changes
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

* controls, high to low gain at 1 us, to bypass at 2 us, back to high gain at 3 us
* The dc values set each range's own operating point, the pwl the transient.
ven en 0 {vdd}
vgr gr 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
vbyp byp 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)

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

.save i(vsup) @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]
.save @r.xdut.xlna.xrdega.rbody[i] @r.xdut.xlna.xrdegb.rbody[i]

.control
* find each range's own operating point
echo "modes: operating points in high gain, low gain and bypass"
op
let isup = -i(vsup)
let iref = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let im1 = @l.xdut.xls.lcoil[i]
let im3 = @r.xdut.xlna.xrdega.rbody[i] + @r.xdut.xlna.xrdegb.rbody[i]
alter vgr dc=0
op
let isup = -i(vsup)
let iref = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let im1 = @l.xdut.xls.lcoil[i]
let im3 = @r.xdut.xlna.xrdega.rbody[i] + @r.xdut.xlna.xrdegb.rbody[i]
let vdd_dc = @vsup[dc]
alter vbyp dc = $&vdd_dc
op
let isup = -i(vsup)
let iref = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let im1 = @l.xdut.xls.lcoil[i]
let im3 = @r.xdut.xlna.xrdega.rbody[i] + @r.xdut.xlna.xrdegb.rbody[i]

* run the range changes
* The circuit is reloaded so the transient carries no state over from the operating points.
echo "modes: transient 4 us, range changes at 1, 2 and 3 us"
reset
tran 1n 4u 0 2n
let isup = -i(vsup)
let iref = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let im1 = @l.xdut.xls.lcoil[i]
let im3 = @r.xdut.xlna.xrdega.rbody[i] + @r.xdut.xlna.xrdegb.rbody[i]

* sample 1 us after each edge
meas tran isup_lg avg isup from=1.99u to=2.0u
meas tran iref_lg avg iref from=1.99u to=2.0u
meas tran im1_lg avg im1 from=1.99u to=2.0u
meas tran im3_lg avg im3 from=1.99u to=2.0u
meas tran isup_bp avg isup from=2.99u to=3.0u
meas tran iref_bp avg iref from=2.99u to=3.0u
meas tran im1_bp avg im1 from=2.99u to=3.0u
meas tran im3_bp avg im3 from=2.99u to=3.0u
meas tran isup_hg avg isup from=3.99u to=4.0u
meas tran iref_hg avg iref from=3.99u to=4.0u
meas tran im1_hg avg im1 from=3.99u to=4.0u
meas tran im3_hg avg im3 from=3.99u to=4.0u

* compare with each range's operating point
* An off current is held to 2 % of its largest value over the three ranges, since 2 % of its own
* value near zero would be below the solver's tolerance.
let worst = 0
let scale = op1.isup
if op2.isup gt scale
  let scale = op2.isup
end
if op3.isup gt scale
  let scale = op3.isup
end
let err_sup_lg_pct = 100*abs(isup_lg - op2.isup)/scale
if err_sup_lg_pct gt worst
  let worst = err_sup_lg_pct
end
let err_sup_bp_pct = 100*abs(isup_bp - op3.isup)/scale
if err_sup_bp_pct gt worst
  let worst = err_sup_bp_pct
end
let err_sup_hg_pct = 100*abs(isup_hg - op1.isup)/scale
if err_sup_hg_pct gt worst
  let worst = err_sup_hg_pct
end
let scale = op1.iref
if op2.iref gt scale
  let scale = op2.iref
end
if op3.iref gt scale
  let scale = op3.iref
end
let err_iref_lg_pct = 100*abs(iref_lg - op2.iref)/scale
if err_iref_lg_pct gt worst
  let worst = err_iref_lg_pct
end
let err_iref_bp_pct = 100*abs(iref_bp - op3.iref)/scale
if err_iref_bp_pct gt worst
  let worst = err_iref_bp_pct
end
let err_iref_hg_pct = 100*abs(iref_hg - op1.iref)/scale
if err_iref_hg_pct gt worst
  let worst = err_iref_hg_pct
end
let scale = op1.im1
if op2.im1 gt scale
  let scale = op2.im1
end
if op3.im1 gt scale
  let scale = op3.im1
end
let err_m1_lg_pct = 100*abs(im1_lg - op2.im1)/scale
if err_m1_lg_pct gt worst
  let worst = err_m1_lg_pct
end
let err_m1_bp_pct = 100*abs(im1_bp - op3.im1)/scale
if err_m1_bp_pct gt worst
  let worst = err_m1_bp_pct
end
let err_m1_hg_pct = 100*abs(im1_hg - op1.im1)/scale
if err_m1_hg_pct gt worst
  let worst = err_m1_hg_pct
end
let scale = op1.im3
if op2.im3 gt scale
  let scale = op2.im3
end
if op3.im3 gt scale
  let scale = op3.im3
end
let err_m3_lg_pct = 100*abs(im3_lg - op2.im3)/scale
if err_m3_lg_pct gt worst
  let worst = err_m3_lg_pct
end
let err_m3_bp_pct = 100*abs(im3_bp - op3.im3)/scale
if err_m3_bp_pct gt worst
  let worst = err_m3_bp_pct
end
let err_m3_hg_pct = 100*abs(im3_hg - op1.im3)/scale
if err_m3_hg_pct gt worst
  let worst = err_m3_hg_pct
end

let settle_err_pct = worst
print err_sup_lg_pct err_sup_bp_pct err_sup_hg_pct
print err_iref_lg_pct err_iref_bp_pct err_iref_hg_pct
print err_m1_lg_pct err_m1_bp_pct err_m1_hg_pct
print err_m3_lg_pct err_m3_bp_pct err_m3_hg_pct

* print each range's own state
* M3 must carry no current in high gain, and M1 none in bypass.
let m3_hg_pct = 100*abs(op1.im3)/op2.im3
let m1_bypass_pct = 100*abs(op3.im1)/op1.im1
let isup_hg_ma = op1.isup*1e3
let isup_lg_ma = op2.isup*1e3
let isup_bypass_ma = op3.isup*1e3
let iref_ua = op1.iref*1e6
let id_m1_ma = op1.im1*1e3
print settle_err_pct m3_hg_pct m1_bypass_pct isup_hg_ma isup_lg_ma isup_bypass_ma iref_ua id_m1_ma
.endc

.end
