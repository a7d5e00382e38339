Toubal model bench, mixer small signal
.include setup.spice
.param lwire=1n
.param lvss=0.2n rvss=0.05

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond {lwire}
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

* four LO sources at rest
vloip lis 0 dc 0
vloqp lqs 0 dc 0
vloin lins 0 dc 0
vloqn lqns 0 dc 0
rloip lis loip 50
rloqp lqs loqp 50
rloin lins loin 50
rloqn lqns loqn 50

* IF test currents, no baseband load
* All four outputs are driven in phase, so every switch only cascodes M5 or M6 and each output
* shows its own load, as it does behind the ON switch while the LO runs.
iifip vss_chip ifip dc 0 ac 1
iifin vss_chip ifin dc 0 ac 1
iifqp vss_chip ifqp dc 0 ac 1
iifqn vss_chip ifqn dc 0 ac 1

xdut rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.control
* check bias
echo "mixer_small: operating point"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
let if_dc_v = v(ifip) - v(vss_chip)
echo "mixer_small: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* take the switch voltage from the phase-crossing replica
* The replica is a switch finger at its crossing density. Two phases share the current there, so
* the fraction that one phase takes moves by (gm/ID)/2 per volt of gate difference, and the model's
* tanh of each phase against the crossing level has that slope with v_sw = 1/(gm/ID).
let gm_id = @m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[id]
let vsw_v = 1/gm_id
let replica_ua = @m.xdut.xbias.xmrlo.msky130_fd_pr__nfet_01v8[id]*1e6
set opplot = $curplot

* run the IF output admittance at 10 MHz
echo "mixer_small: ac at 10 MHz"
ac lin 1 10meg 10meg
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let y_out = 1/(v(ifip) - v(vss_chip))
let rl_ohm = 1/real(y_out)
let cl_pf = imag(y_out)/(2*3.14159265358979*10e6)*1e12
let side_err = abs(v(ifin)/v(ifip) - 1) + abs(v(ifqp)/v(ifip) - 1) + abs(v(ifqn)/v(ifip) - 1)
set acplot = $curplot

* check bias
* The ac run redoes its own operating point, so its reference current must agree with the checked one.
setplot new
let iref_ua = {$opplot}.iref_ua
let id_m1_ma = {$opplot}.id_m1_ma
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2) and (id_m1_ma lt 8)
let bias_ok = bias_ok and (abs({$acplot}.iref_ac - iref_ua) lt 0.2)
let bias_ok = bias_ok and ({$opplot}.replica_ua gt 20) and ({$acplot}.side_err lt 0.01)
let rl_ohm = {$acplot}.rl_ohm
let cl_pf = {$acplot}.cl_pf
let vsw_v = {$opplot}.vsw_v
let if_dc_v = {$opplot}.if_dc_v

* print figures
if bias_ok
  print rl_ohm cl_pf vsw_v if_dc_v iref_ua id_m1_ma
else
  echo "mixer_small: error, bias state wrong, crossing replica off or IF outputs unequal, no figures printed"
end
echo "mixer_small: done"
.endc

.end
