Toubal noise figure, LNA and cascade estimate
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

* RF source, noiseless 50 ohm
vrf rfs 0 dc 0 ac 1
rrf rfs rfin 50 noisy=0
cpad rfin vss_chip 150f

* four LO sources held still, noiseless as in the transient benches
vloip lis 0 dc 0
vloqp lqs 0 dc 0
vloin lins 0 dc 0
vloqn lqns 0 dc 0
rloip lis loip 50 noisy=0
rloqp lqs loqp 50 noisy=0
rloin lins loin 50 noisy=0
rloqn lqns loqn 50 noisy=0

* baseband filter inputs, on the die
rbbi ifip ifin 10k
cbbip ifip vss_chip 0.5p
cbbin ifin vss_chip 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss_chip 0.5p
cbbqn ifqn vss_chip 0.5p

xdut rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

* switch hold for the cascade estimate
* A DC level on the LO pins stops at the coupling MIMs, so the bench holds the switch gates itself,
* loip_g at the top of its phase and the other three at rest, as a 0.8 V phase puts them about vblo.
* Each hold follows vblo, so at AC it draws no current through the gate-bias resistors. The
* resistors are noiseless and stay open (1 Tohm) until the cascade runs.
bholdip holdip 0 v = v(xdut.vblo) + {hold_on}
bholdqp holdqp 0 v = v(xdut.vblo) - {hold_off}
bholdin holdin 0 v = v(xdut.vblo) - {hold_off}
bholdqn holdqn 0 v = v(xdut.vblo) - {hold_off}
rholdip holdip xdut.loip_g 1e12 noisy=0
rholdqp holdqp xdut.loqp_g 1e12 noisy=0
rholdin holdin xdut.loin_g 1e12 noisy=0
rholdqn holdqn xdut.loqn_g 1e12 noisy=0

* test current into the switch sources
* A differential current into csp and out of csn stands for the transconductors' RF current, so
* the estimate can split the RF path from the IF load. It is off until the cascade runs.
iinjp vss_chip xdut.csp dc 0 ac 0
iinjn xdut.csn vss_chip dc 0 ac 0

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.options sparse

.control
* check bias
echo "noise: operating point"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
set opplot = $curplot
echo "noise: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* run LNA noise to the secondary
* The last argument asks for every device's contribution at every point, for the low-gain branch figure.
echo "noise: LNA noise, 2.40 to 2.48 GHz"
noise v(xdut.s1,xdut.s2) vrf lin 17 2.40g 2.48g 1
let iref_noise = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set sumplot = $curplot

* run gain to the secondary
echo "noise: LNA gain check"
ac lin 17 2.40g 2.48g
let gain = mag(v(xdut.s1,xdut.s2)/v(rfs))
set acplot = $curplot

* collect results
setplot new
set resplot = $curplot
let freq = noise1.frequency
let s_in = noise1.inoise_spectrum^2
let s_out = noise1.onoise_spectrum^2
let s_src = 4*1.380649e-23*290*50

* sum low-gain branch contributions
* The coupling MIM ties M3's gate, its 20 kohm from vb3 and, through M3, Rdeg to g. M3, M4 and the
* source switch are off in high gain and carry no channel noise, and the extracted core names them
* otherwise, so only the branch's resistors are summed.
let s_lg = noise1.onoise_r.xdut.xlna.xrb3.rbody^2 + noise1.onoise_r.xdut.xlna.xrb3.rhead^2
let s_lg = s_lg + noise1.onoise_r.xdut.xlna.xrdega.rbody^2 + noise1.onoise_r.xdut.xlna.xrdega.rhead^2
let s_lg = s_lg + noise1.onoise_r.xdut.xlna.xrdegb.rbody^2 + noise1.onoise_r.xdut.xlna.xrdegb.rhead^2

* noise figure, source at 290 K
let nf = 10*log10(1 + s_in/s_src)
let nf_no_lg = 10*log10(1 + s_in*(1 - s_lg/s_out)/s_src)
let nf_db = vecmax(nf)
let nf_db_no_lg = vecmax(nf_no_lg)
let nf_2g45_db = nf[10]
let lg_share_pct = 100*s_lg[10]/s_out[10]
let gain_db = db({$acplot}.gain[10])

* check gain and bias
* The noise run's own gain (output over input noise) must match the ac gain, so the output really is the secondary.
let gain_err = vecmax(abs(sqrt(s_out/s_in)/{$acplot}.gain - 1))
let bias_ok = ({$opplot}.iref_ua gt 10) and ({$opplot}.iref_ua lt 40) and ({$opplot}.id_m1_ma gt 2) and ({$opplot}.id_m1_ma lt 10)
let bias_ok = bias_ok and (abs({$sumplot}.iref_noise - {$opplot}.iref_ua) lt 0.2)
let iref_ua = {$opplot}.iref_ua
let id_m1_ma = {$opplot}.id_m1_ma
wrdata nf.txt nf nf_no_lg

* print figures
* A wrong bias state or a gain mismatch prints no figure, so the rows fail.
if bias_ok and (gain_err lt 0.01)
  print nf_db nf_2g45_db gain_db iref_ua id_m1_ma
  echo "noise: nf_db_no_lg removes only the low-gain branch's own noise, not its load on g"
  print nf_db_no_lg lg_share_pct
else
  echo "noise: FAILED, bias state wrong or noise gain differs from ac gain, no figures printed"
end

* Cascade estimate
* ngspice has no periodic noise analysis, so every part is taken from .noise and .ac with loip's
* switches held ON, and referred through the gain that it sees while the LO runs. Per channel,
* with the source's noise counted in both sidebands (DSB) at 2.45 GHz and the IF at 10 MHz:
*   F = 1 + S_lna/S_src + (N_mix + N_load + N_bb) / (2 Gc^2 S_src)
*   Gc = (c1/2) T Zt(IF), with c1 = 2 sqrt(2)/pi, the fundamental of one channel's switching
*   N_mix = <p^2> S_mix T^2 Zt(IF)^2, with <p^2> = 1/2, the mean square of that switching
* S_src is 4 k 290 K 50 ohm. S_lna is the input-referred noise at the secondary. S_mix is what the
* IF output adds at 2.45 GHz over the secondary (M5, M6, the bleeds and the switches), input-referred.
* T is the RF current into csp and out of csn per volt of source EMF, Zt the transimpedance from
* that current to the IF pair. N_load (RL and the IF wires) and N_bb (the baseband resistor) are
* their own densities at the IF pair at 10 MHz. Noise at the LO's odd harmonics reaches the
* transconductors' current through <p^2>, while the LNA's and the source's is filtered by the
* balun and counted at the fundamental only. The switches' noise while they commutate and every
* device's flicker noise are left out.
echo "noise: cascade estimate, loip's switches held ON"
alter rholdip 1k
alter rholdqp 1k
alter rholdin 1k
alter rholdqn 1k

* check the held state
* The ON gate sits where its hold and the 10 kohm gate-bias resistor divide, about 0.55 V over vblo.
op
let on_gate_mv = 1e3*(v(xdut.loip_g) - v(xdut.vblo))
let off_gate_mv = 1e3*(v(xdut.loqp_g) - v(xdut.vblo))
let iref_held = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set heldplot = $curplot

* run secondary noise in the held state
noise v(xdut.s1,xdut.s2) vrf lin 1 2.45g 2.45g
let iref_sec = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set secplot = $curplot

* run IF noise at 2.45 GHz
noise v(ifip,ifin) vrf lin 1 2.45g 2.45g 1
let iref_rf = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set rfplot = $curplot

* run RF gain to the IF
ac lin 1 2.45g 2.45g
let h_rf = mag(v(ifip,ifin)/v(rfs))
let pin_emf = mag(v(rfin)/v(rfs))
let sec_emf = mag(v(xdut.s1,xdut.s2)/v(rfs))
set hplot = $curplot

* run the transimpedance from csp and csn at 2.45 GHz and at 10 MHz
alter vrf ac = 0
alter iinjp ac = 1
alter iinjn ac = 1
ac lin 1 2.45g 2.45g
let zt_rf = mag(v(ifip,ifin))
set ztrfplot = $curplot
ac lin 1 10meg 10meg
let zt_if = mag(v(ifip,ifin))
set ztifplot = $curplot

* run IF noise at 10 MHz
alter iinjp ac = 0
alter iinjn ac = 0
alter vrf ac = 1
noise v(ifip,ifin) vrf lin 1 10meg 10meg 1
let iref_if = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set ifplot = $curplot

* collect the parts
* A one-point noise run leaves its spectrum as the current plot, so each is named from there.
setplot new
let s_src = 4*1.380649e-23*290*50
let s_lna = {$secplot}.inoise_spectrum^2
let n_load_rf = {$rfplot}.onoise_r.xdut.xio.xrlip.rbody^2 + {$rfplot}.onoise_r.xdut.xio.xrlip.rhead^2
let n_load_rf = n_load_rf + {$rfplot}.onoise_r.xdut.xio.xrlin.rbody^2 + {$rfplot}.onoise_r.xdut.xio.xrlin.rhead^2
let n_load_rf = n_load_rf + {$rfplot}.onoise_r.xdut.xio.rw_ifip^2 + {$rfplot}.onoise_r.xdut.xio.rw_ifin^2
let n_bb_rf = {$rfplot}.onoise_rbbi^2
let n_load = {$ifplot}.onoise_r.xdut.xio.xrlip.rbody^2 + {$ifplot}.onoise_r.xdut.xio.xrlip.rhead^2
let n_load = n_load + {$ifplot}.onoise_r.xdut.xio.xrlin.rbody^2 + {$ifplot}.onoise_r.xdut.xio.xrlin.rhead^2
let n_load = n_load + {$ifplot}.onoise_r.xdut.xio.rw_ifip^2 + {$ifplot}.onoise_r.xdut.xio.rw_ifin^2
let n_bb = {$ifplot}.onoise_rbbi^2
let h_rf = {$hplot}.h_rf
let t_rf = h_rf/{$ztrfplot}.zt_rf
let zt_if = {$ztifplot}.zt_if
let s_mix = {$rfplot}.inoise_spectrum^2 - s_lna - (n_load_rf + n_bb_rf)/h_rf^2
let c1 = 2*sqrt(2)/3.14159265358979
let g_c = c1/2*t_rf*zt_if
let n_mix = 0.5*s_mix*t_rf^2*zt_if^2

* add the parts
let cascade_lna_part = s_lna/s_src
let cascade_mix_part = n_mix/(2*g_c^2*s_src)
let cascade_load_part = n_load/(2*g_c^2*s_src)
let cascade_bb_part = n_bb/(2*g_c^2*s_src)
let nf_cascade_db = 10*log10(1 + cascade_lna_part + cascade_mix_part + cascade_load_part + cascade_bb_part)
let nf_lna_held_db = 10*log10(1 + cascade_lna_part)
let cascade_gain_db = db(g_c)
let cascade_gain_pin_db = db(g_c/{$hplot}.pin_emf)
let cascade_mixer_gain_db = db(g_c/{$hplot}.sec_emf)
let mix_out_nv = 1e9*sqrt(n_mix)
let load_out_nv = 1e9*sqrt(n_load)
let bb_out_nv = 1e9*sqrt(n_bb)
let on_gate_mv = {$heldplot}.on_gate_mv
let off_gate_mv = {$heldplot}.off_gate_mv

* check the held state
* Every run keeps the checked bias, the ON gate sits at its hold, and the mixer's part is not negative.
let iref_op = {$opplot}.iref_ua
let casc_ok = {$resplot}.bias_ok
let casc_ok = casc_ok and (abs({$secplot}.iref_sec - iref_op) lt 0.2) and (abs({$rfplot}.iref_rf - iref_op) lt 0.2)
let casc_ok = casc_ok and (abs({$ifplot}.iref_if - iref_op) lt 0.2)
let casc_ok = casc_ok and (abs({$heldplot}.iref_held - iref_op) lt 0.2)
let casc_ok = casc_ok and (on_gate_mv gt 500) and (off_gate_mv lt -150) and (s_mix gt 0)
if casc_ok
  echo "noise: nf_cascade_db is an estimate from .noise with the switches held, DSB, at 2.45 GHz"
  print nf_cascade_db nf_lna_held_db cascade_lna_part cascade_mix_part cascade_load_part cascade_bb_part
  print cascade_gain_db cascade_gain_pin_db cascade_mixer_gain_db mix_out_nv load_out_nv bb_out_nv on_gate_mv off_gate_mv
else
  echo "noise: FAILED, bias or held state wrong in the cascade runs, no cascade figure printed"
  print on_gate_mv off_gate_mv s_mix
end
echo "noise: done"
.endc
.end
