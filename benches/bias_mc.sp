Toubal reference and LNA bias over mismatch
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

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* RF source at rest
rrf rfin 0 50
cpad rfin vss_chip 150f

* LO held at rest, one 50 ohm source a phase
rloip loip 0 50
rloqp loqp 0 50
rloin loin 0 50
rloqn loqn 0 50

* baseband filter inputs, on the die
rbbi ifip ifin 10k
rbbq ifqp ifqn 10k

xdut rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.control
echo "bias_mc: high-gain operating point"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
let p_dc_mw = -v(vsrc)*i(vsup)*1e3
print iref_ua id_m1_ma p_dc_mw
.endc
.end
