Toubal IF outputs, common mode, impedance and bandwidth
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lwire=1n
.param lvss=0.2n rvss=0.05
.param hold_on=0.6 hold_off=0.2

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
* They are opened to 1 Tohm and 0 F for the IP's own output impedance.
rbbi ifip ifin 10k
cbbip ifip vss_chip 0.5p
cbbin ifin vss_chip 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss_chip 0.5p
cbbqn ifqn vss_chip 0.5p

xdut rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

* switch holds
* A DC level on the LO pins stops at the coupling MIMs, so each gate gets two holds, one at the
* top of a phase and one at rest, as in the noise bench. Both follow vblo, so at AC they draw no
* current through the gate-bias resistors. Every hold stays open (1 Tohm) until a held run picks
* one phase.
bholdon holdon 0 v = v(xdut.vblo) + {hold_on}
bholdoff holdoff 0 v = v(xdut.vblo) - {hold_off}
ronip holdon xdut.loip_g 1e12
ronqp holdon xdut.loqp_g 1e12
ronin holdon xdut.loin_g 1e12
ronqn holdon xdut.loqn_g 1e12
roffip holdoff xdut.loip_g 1e12
roffqp holdoff xdut.loqp_g 1e12
roffin holdoff xdut.loin_g 1e12
roffqn holdoff xdut.loqn_g 1e12

* differential test currents
* One floating source a pair, into the p pin and out of the n pin, so no common-mode current flows.
itesti ifin ifip dc 0 ac 0
itestq ifqn ifqp dc 0 ac 0

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.control
* find the common mode with the LO at rest
* Every switch gate sits at vblo, as with lo_en low in the receiver IP.
echo "ifport: operating point, LO at rest"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
let pins = vector(4)
let pins[0] = v(ifip) - v(vss_chip)
let pins[1] = v(ifin) - v(vss_chip)
let pins[2] = v(ifqp) - v(vss_chip)
let pins[3] = v(ifqn) - v(vss_chip)
let if_cm_rest_v = mean(pins)
set restplot = $curplot

* hold loip's switches ON and find the common mode
* The ON pair carries all of each source's current and the other pair none, so the mean of the
* four pins is the mean level that each pin holds while the LO runs. At rest csp and csn sit
* about 0.3 V lower, where M5 and M6 carry less current, and the pins about 0.1 V higher.
echo "ifport: operating point, loip held ON"
alter ronip 1k
alter roffqp 1k
alter roffin 1k
alter roffqn 1k
op
let on_gate_mv = 1e3*(v(xdut.loip_g) - v(xdut.vblo))
let off_gate_mv = 1e3*(v(xdut.loqp_g) - v(xdut.vblo))
let pins = vector(4)
let pins[0] = v(ifip) - v(vss_chip)
let pins[1] = v(ifin) - v(vss_chip)
let pins[2] = v(ifqp) - v(vss_chip)
let pins[3] = v(ifqn) - v(vss_chip)
let if_cm_v = mean(pins)
let if_on_pair_v = (pins[0] + pins[1])/2
let if_off_pair_v = (pins[2] + pins[3])/2
let vdd_less_cm_mv = 1e3*(v(vdd_chip) - v(vss_chip)) - 1e3*if_cm_v
let iref_held = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set heldiplot = $curplot

* run the I pair with the baseband load
echo "ifport: ac, I pair, baseband load on"
alter itesti acmag = 1
ac dec 20 100k 1g
let zt_db = db(v(ifip) - v(ifin))
let lf_flat_db = abs(zt_db[0] - zt_db[20])
let target_db = zt_db[0] - 3
meas ac if_bw_i_hz when zt_db = $&target_db fall=1
let zt_lf_i_ohm = mag(v(ifip)[0] - v(ifin)[0])
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set loadiplot = $curplot

* run the I pair alone
echo "ifport: ac, I pair, baseband load open"
alter rbbi 1e12
alter cbbip 0
alter cbbin 0
alter rbbq 1e12
alter cbbqp 0
alter cbbqn 0
ac dec 20 100k 1g
let zt_db = db(v(ifip) - v(ifin))
let target_db = zt_db[0] - 3
meas ac if_bw_own_i_hz when zt_db = $&target_db fall=1
let z = v(ifip) - v(ifin)
let f_at = frequency[40]
let z_at = z[40]
let zout_i_ohm = mag(z_at)
let zout_i_deg = 180/pi*cph(z_at)
let rout_i_ohm = 1/real(1/z_at)
let cout_i_pf = 1e12*imag(1/z_at)/(2*pi*real(f_at))
let iref_own = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set owniplot = $curplot

* hold loqp's switches ON
echo "ifport: ac, Q pair, loqp held ON, baseband load open"
alter ronip 1e12
alter roffip 1k
alter roffqp 1e12
alter ronqp 1k
alter itesti acmag = 0
alter itestq acmag = 1
op
let on_gate_mv = 1e3*(v(xdut.loqp_g) - v(xdut.vblo))
let off_gate_mv = 1e3*(v(xdut.loip_g) - v(xdut.vblo))
let iref_held = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set heldqplot = $curplot

* run the Q pair alone
ac dec 20 100k 1g
let zt_db = db(v(ifqp) - v(ifqn))
let target_db = zt_db[0] - 3
meas ac if_bw_own_q_hz when zt_db = $&target_db fall=1
let z = v(ifqp) - v(ifqn)
let f_at = frequency[40]
let z_at = z[40]
let zout_q_ohm = mag(z_at)
let zout_q_deg = 180/pi*cph(z_at)
let rout_q_ohm = 1/real(1/z_at)
let cout_q_pf = 1e12*imag(1/z_at)/(2*pi*real(f_at))
let iref_own = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set ownqplot = $curplot

* run the Q pair with the baseband load
echo "ifport: ac, Q pair, baseband load on"
alter rbbq 10k
alter cbbqp 0.5p
alter cbbqn 0.5p
ac dec 20 100k 1g
let zt_db = db(v(ifqp) - v(ifqn))
let lf_flat_db = abs(zt_db[0] - zt_db[20])
let target_db = zt_db[0] - 3
meas ac if_bw_q_hz when zt_db = $&target_db fall=1
let zt_lf_q_ohm = mag(v(ifqp)[0] - v(ifqn)[0])
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set loadqplot = $curplot

* check bias, holds and flatness
* Every ac run redoes its operating point, so each must keep the reference of the checked one. The
* ON gate sits where its hold and the 10 kohm gate-bias resistor divide, about 0.55 V over vblo,
* and the transfer must be flat from 100 kHz to 1 MHz for its low-frequency value to stand.
setplot new
let iref_ua = {$restplot}.iref_ua
let id_m1_ma = {$restplot}.id_m1_ma
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2) and (id_m1_ma lt 8)
let held_ok = 1
let held_ok = held_ok and ({$heldiplot}.on_gate_mv gt 400) and ({$heldiplot}.off_gate_mv lt -100)
let held_ok = held_ok and ({$heldqplot}.on_gate_mv gt 400) and ({$heldqplot}.off_gate_mv lt -100)
let drift = vector(6)
let drift[0] = abs({$heldiplot}.iref_held - iref_ua)
let drift[1] = abs({$loadiplot}.iref_ac - iref_ua)
let drift[2] = abs({$owniplot}.iref_own - iref_ua)
let drift[3] = abs({$heldqplot}.iref_held - iref_ua)
let drift[4] = abs({$ownqplot}.iref_own - iref_ua)
let drift[5] = abs({$loadqplot}.iref_ac - iref_ua)
let bias_ok = bias_ok and (vecmax(drift) lt 0.2)
let flat_ok = ({$loadiplot}.lf_flat_db lt 0.05) and ({$loadqplot}.lf_flat_db lt 0.05)
let at_10meg = abs({$owniplot}.f_at/10e6 - 1) lt 1e-6

* print figures
let if_cm_v = {$heldiplot}.if_cm_v
let if_on_pair_v = {$heldiplot}.if_on_pair_v
let if_off_pair_v = {$heldiplot}.if_off_pair_v
let vdd_less_cm_mv = {$heldiplot}.vdd_less_cm_mv
let if_cm_rest_v = {$restplot}.if_cm_rest_v
let zout_i_ohm = {$owniplot}.zout_i_ohm
let zout_i_deg = {$owniplot}.zout_i_deg
let rout_i_ohm = {$owniplot}.rout_i_ohm
let cout_i_pf = {$owniplot}.cout_i_pf
let zout_q_ohm = {$ownqplot}.zout_q_ohm
let zout_q_deg = {$ownqplot}.zout_q_deg
let rout_q_ohm = {$ownqplot}.rout_q_ohm
let cout_q_pf = {$ownqplot}.cout_q_pf
let if_bw_i_mhz = {$loadiplot}.if_bw_i_hz/1e6
let if_bw_q_mhz = {$loadqplot}.if_bw_q_hz/1e6
let if_bw_own_i_mhz = {$owniplot}.if_bw_own_i_hz/1e6
let if_bw_own_q_mhz = {$ownqplot}.if_bw_own_q_hz/1e6
let zt_lf_i_ohm = {$loadiplot}.zt_lf_i_ohm
let zt_lf_q_ohm = {$loadqplot}.zt_lf_q_ohm
print iref_ua id_m1_ma
if bias_ok and held_ok and flat_ok and at_10meg
  print if_cm_v vdd_less_cm_mv if_on_pair_v if_off_pair_v if_cm_rest_v
  print zout_i_ohm zout_i_deg rout_i_ohm cout_i_pf
  print zout_q_ohm zout_q_deg rout_q_ohm cout_q_pf
  print if_bw_i_mhz if_bw_q_mhz if_bw_own_i_mhz if_bw_own_q_mhz zt_lf_i_ohm zt_lf_q_ohm
else
  echo "ifport: FAILED, bias state wrong, a hold off its level, a transfer not flat at low frequency or no 10 MHz point, no figures printed"
end
echo "ifport: done"
.endc

.end
