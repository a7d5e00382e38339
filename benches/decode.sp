Toubal bias state of each range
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

* controls, high gain first
ven en 0 {vdd}
vgr gr 0 {vdd}
vbyp byp 0 0

* RF source at rest
rrf rfin 0 50
cpad rfin vss_chip 150f

* LO pins held at the 0.2 V mean of a 25 % phase, one 50 ohm source a phase
vlomean lomean 0 0.2
rloip lomean loip 50
rloqp lomean loqp 50
rloin lomean loin 50
rloqn lomean loqn 50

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
.save v(xdut.hg) v(xdut.hgb) v(xdut.bp)

.control
* find the operating point of each range
* M1's current is read in the degeneration coil and M3's in its two degeneration resistors, since
* both devices sit in the extracted LNA core under renumbered names.
echo "decode: operating point in high gain"
op
let isup = -i(vsup)
let iref = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let im1 = @l.xdut.xls.lcoil[i]
let im3 = @r.xdut.xlna.xrdega.rbody[i] + @r.xdut.xlna.xrdegb.rbody[i]
let vhg = v(xdut.hg)
let vhgb = v(xdut.hgb)
let vbp = v(xdut.bp)

echo "decode: operating point in low gain"
alter vgr dc=0
op
let isup = -i(vsup)
let iref = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let im1 = @l.xdut.xls.lcoil[i]
let im3 = @r.xdut.xlna.xrdega.rbody[i] + @r.xdut.xlna.xrdegb.rbody[i]
let vhg = v(xdut.hg)
let vhgb = v(xdut.hgb)
let vbp = v(xdut.bp)

* bypass with gr high, which byp must override
echo "decode: operating point in bypass"
let vdd_dc = @vsup[dc]
alter vgr dc = $&vdd_dc
alter vbyp dc = $&vdd_dc
op
let isup = -i(vsup)
let iref = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let im1 = @l.xdut.xls.lcoil[i]
let im3 = @r.xdut.xlna.xrdega.rbody[i] + @r.xdut.xlna.xrdegb.rbody[i]
let vhg = v(xdut.hg)
let vhgb = v(xdut.hgb)
let vbp = v(xdut.bp)

* print the state of each range
* The shares are taken of M1 and M3 together, so a range that turns on the wrong branch reads
* near the other range's share whatever the bias level.
let m3_share_hg_pct = 100*abs(op1.im3)/(op1.im1 + abs(op1.im3))
let m3_share_lg_pct = 100*op2.im3/(op2.im1 + op2.im3)
let m1_bypass_ua = abs(op3.im1)*1e6
let m3_bypass_ua = abs(op3.im3)*1e6
let iref_ua = op1.iref*1e6
let iref_lg_ua = op2.iref*1e6
let iref_bypass_ua = op3.iref*1e6
let id_m1_ma = op1.im1*1e3
let id_m1_lg_ma = op2.im1*1e3
let id_m3_lg_ma = op2.im3*1e3
let isup_hg_ma = op1.isup*1e3
let isup_lg_ma = op2.isup*1e3
let isup_bypass_ma = op3.isup*1e3
print m3_share_hg_pct m3_share_lg_pct m1_bypass_ua m3_bypass_ua
print iref_ua iref_lg_ua iref_bypass_ua id_m1_ma id_m1_lg_ma id_m3_lg_ma
print isup_hg_ma isup_lg_ma isup_bypass_ma
let hg_hg_v = op1.vhg
let hgb_hg_v = op1.vhgb
let bp_hg_v = op1.vbp
let hg_lg_v = op2.vhg
let hgb_lg_v = op2.vhgb
let bp_lg_v = op2.vbp
let hg_bypass_v = op3.vhg
let hgb_bypass_v = op3.vhgb
let bp_bypass_v = op3.vbp
print hg_hg_v hgb_hg_v bp_hg_v hg_lg_v hgb_lg_v bp_lg_v hg_bypass_v hgb_bypass_v bp_bypass_v
echo "decode: done"
.endc

.end
