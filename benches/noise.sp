Toubal LNA noise figure
.include ../cells/toubal_rx.spice
.param vdd=1.8

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF source, noiseless 50 ohm
vrf rfs 0 dc 0 ac 1
rrf rfs rfin 50 noisy=0
cpad rfin 0 150f

* LO held at rest
vlop los 0 dc 0
vlon lons 0 dc 0
rlop los lop 50
rlon lons lon 50

* baseband filter input
rbb ifp ifn 10k
cbbp ifp 0 0.5p
cbbn ifn 0 0.5p

xdut rfin lop lon ifp ifn gr en vdd_chip 0 toubal_rx

* quad hold for the cascade estimate
* The LO enters through coupling MIMs, so the bench holds the quad gates itself: lop_g high, lon_g low,
* each through a noiseless resistor that stays open (1 Tohm) until the cascade run.
vholdp holdp 0 1.6
vholdn holdn 0 0.8
rholdp holdp xdut.lop_g 1e12 noisy=0
rholdn holdn xdut.lon_g 1e12 noisy=0

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.options sparse

.control
* check bias
echo "noise: operating point"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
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
* M3 has no channel in high gain, but its coupling MIM ties M3, M4, Rdeg and the 20 kohm from vb3 to g.
let s_lg = noise1.onoise.m.xdut.xlna.xm3.msky130_fd_pr__nfet_01v8^2
let s_lg = s_lg + noise1.onoise.m.xdut.xlna.xm4.msky130_fd_pr__nfet_01v8^2
let s_lg = s_lg + noise1.onoise_r.xdut.xlna.xrb3.rbody^2 + noise1.onoise_r.xdut.xlna.xrb3.rhead^2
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

* run the cascade estimate to the IF
* With the quad held in one state, .noise gives the chain's noise with the switches still. It leaves out
* the noise that the switching folds in, so it is an estimate and reads low.
echo "noise: cascade estimate, LO switches held still"
alter rholdp 1k
alter rholdn 1k
noise v(ifp,ifn) vrf lin 17 2.40g 2.48g
set cascplot = $curplot
* The spectrum of this second noise run is plot noise3, after noise1 and its summary noise2.
let iref_casc = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
setplot new
let s_casc = noise3.inoise_spectrum^2
let nf_casc = 10*log10(1 + s_casc/(4*1.380649e-23*290*50))
let nf_cascade_db = nf_casc[10]
let casc_ok = {$resplot}.bias_ok and (abs({$cascplot}.iref_casc - {$opplot}.iref_ua) lt 0.2)
if casc_ok
  echo "noise: nf_cascade_db is an estimate at 2.45 GHz with the LO switches held still"
  print nf_cascade_db
else
  echo "noise: FAILED, bias state wrong in the cascade run, no cascade figure printed"
end
echo "noise: done"
.endc
.end
