Toubal model bench, LNA small signal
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

* controls
vgr gr 0 {vdd*gain_range}
ven en 0 {vdd}
vbyp byp 0 {vdd*bypass}
.csparam bypass_on={bypass}

* RF source, noiseless 50 ohm
* vin is a zero-volt sense source past the pad, so i(vin) is the chip's own input current.
vrf rfs 0 dc 0 ac 1
rrf rfs rfin 50 noisy=0
cpad rfin vss_chip 150f
vin rfin rfchip dc 0

* four LO sources at rest
vloip lis 0 dc 0
vloqp lqs 0 dc 0
vloin lins 0 dc 0
vloqn lqns 0 dc 0
rloip lis loip 50
rloqp lqs loqp 50
rloin lins loin 50
rloqn lqns loqn 50

* baseband filter inputs, on the die
rbbi ifip ifin 10k
cbbip ifip vss_chip 0.5p
cbbin ifin vss_chip 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss_chip 0.5p
cbbqn ifqn vss_chip 0.5p

xdut rfchip loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.options sparse

.control
* check bias
echo "lna_small: operating point"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
set opplot = $curplot
echo "lna_small: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* run gain and input impedance at 2.455 GHz
echo "lna_small: ac at 2.455 GHz"
ac lin 1 2.455g 2.455g
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let gain_emf = mag(v(xdut.s1) - v(xdut.s2))
let lna_gain = mag((v(xdut.s1) - v(xdut.s2))/v(rfin))
let zin = v(rfin)/i(vin)
let zin_re = real(zin)
let zin_im = imag(zin)
set acplot = $curplot

* run noise to the secondary
echo "lna_small: noise at 2.455 GHz"
noise v(xdut.s1,xdut.s2) vrf lin 1 2.455g 2.455g
let iref_noise = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set noiseplot = $curplot

* noise figure, source at 290 K
* The first noise plot holds the spectrum, so the input noise is taken from noise1.
setplot new
let s_in = noise1.inoise_spectrum^2
let s_out = noise1.onoise_spectrum^2
let nf_db = 10*log10(1 + s_in/(4*1.380649e-23*290*50))

* check bias and the noise run's gain
* M1 must be off in bypass and inside its window otherwise. Each analysis reruns its own operating
* point, so its reference current must agree with the checked one. The noise run's output over
* input must match the ac gain from the source, so the output is really the secondary.
let gain_err = abs(sqrt(s_out/s_in)/{$acplot}.gain_emf - 1)
let iref_ua = {$opplot}.iref_ua
let id_m1_ma = {$opplot}.id_m1_ma
let m1_on = (id_m1_ma gt 2) and (id_m1_ma lt 8)
let m1_off = abs(id_m1_ma) lt 0.01
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and ((bypass_on and m1_off) or ((not bypass_on) and m1_on))
let bias_ok = bias_ok and (abs({$acplot}.iref_ac - iref_ua) lt 0.2) and (abs({$noiseplot}.iref_noise - iref_ua) lt 0.2)
let lna_gain = {$acplot}.lna_gain
let zin_re = {$acplot}.zin_re
let zin_im = {$acplot}.zin_im

* print figures
if bias_ok and (gain_err lt 0.01)
  print lna_gain zin_re zin_im nf_db iref_ua id_m1_ma
else
  echo "lna_small: error, bias state wrong or noise gain differs from ac gain, no figures printed"
end
echo "lna_small: done"
.endc

.end
