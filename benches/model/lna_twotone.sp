Toubal model bench, LNA two tones
.include setup.spice
.param lwire=1n
.param lvss=0.2n rvss=0.05

* tone amplitude
* Peak EMF behind 50 ohm for pin_dbm available in each tone
.param tone_emf={sqrt(400*pwr(10, (pin_dbm - 30)/10))}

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

* RF tones at 2.455 and 2.46 GHz
vrf1 rfs rfm dc 0 sin(0 {tone_emf} 2.455g)
vrf2 rfm 0 dc 0 sin(0 {tone_emf} 2.46g)
rrf rfs rfin 50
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

* baseband filter inputs, on the die
rbbi ifip ifin 10k
cbbip ifip vss_chip 0.5p
cbbin ifin vss_chip 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss_chip 0.5p
cbbqn ifqn vss_chip 0.5p

xdut rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

.save v(rfin) v(xdut.s1) v(xdut.s2)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]

.control
set wr_vecnames

* run the transient
* Steps of up to 10 ps halve the run against 5 ps and move the LNA's gain by 0.6 % and its cubic
* term by 0.8 % at tt, with the LO at rest.
echo "lna_twotone: transient, 50 ns settling and a 200 ns record"
tran 2p 250n 0 10p

* check the bias
* A failed measure keeps these starting values, which fail every window, M1's off one too.
let iref_a = 0
let id_m1_a = 1
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=50n to=250n
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
* M1 must be off in bypass and inside its window otherwise
let m1_on = (id_m1_ma gt 2) and (id_m1_ma lt 8)
let m1_off = abs(id_m1_ma) lt 0.01
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and ((bypass_on and m1_off) or ((not bypass_on) and m1_on))
echo "lna_twotone: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* write the record on the 2 ps grid, 50 to 250 ns
* linearize starts at zero, so point 25000 is exactly 50 ns and the record holds whole periods
* of both tones and both IM3 products.
if bias_ok
  print iref_ua id_m1_ma
  linearize v(rfin) v(xdut.s1) v(xdut.s2)
  let record_time = time[25000,125000]
  let rf_pin = v(rfin)[25000,125000]
  let sec_diff = v(xdut.s1)[25000,125000] - v(xdut.s2)[25000,125000]
  setscale record_time
  wrdata lna_twotone.txt rf_pin sec_diff
else
  echo "lna_twotone: error, bias state wrong, no record written"
end
echo "lna_twotone: done"
.endc

.end
