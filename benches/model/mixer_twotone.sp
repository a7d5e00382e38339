Toubal model bench, mixer two tones
.include setup.spice
.param lwire=1n
.param lvss=0.2n rvss=0.05
.param tlo=409.836065574p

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

* RF input terminated, no tone
rrf rfin 0 50
cpad rfin vss_chip 150f

* RF currents into the balun primary, 2.455 and 2.46 GHz
* They drive the primary tank against vdd_chip, so the secondary shows the mixer its real impedance.
iinj1 vdd_chip xdut.pri dc 0 ac 1 sin(0 1u 2.455g)
iinj2 vdd_chip xdut.pri dc 0 sin(0 1u 2.46g)

* four-phase LO at exactly 2.44 GHz
* The IF tones fall at 15 and 20 MHz and IM3 at 10 and 25 MHz, clear of the tones' 5 MHz beat,
* which an LO at 2.445 GHz would put on the lower IM3 product.
* The period is given to the attosecond, so every IF tone falls on its bin.
* Each phase starts at its 0.2 V mean and steps to the pulse at 1 ps, so the coupling MIMs
* begin charged as after a long run of the LO and vblo needs no 70 ns to settle.
vloip lis lism pulse(0 0.8 0 60p 60p {tlo/4-60p} {tlo})
vmeanip lism 0 pwl(0 0.2 1p 0)
vloqp lqs lqsm pulse(0 0.8 {tlo/4} 60p 60p {tlo/4-60p} {tlo})
vmeanqp lqsm 0 pwl(0 0.2 1p 0)
vloin lins linsm pulse(0 0.8 {tlo/2} 60p 60p {tlo/4-60p} {tlo})
vmeanin linsm 0 pwl(0 0.2 1p 0)
vloqn lqns lqnsm pulse(0 0.8 {3*tlo/4} 60p 60p {tlo/4-60p} {tlo})
vmeanqn lqnsm 0 pwl(0 0.2 1p 0)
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

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.save v(xdut.s1) v(xdut.s2) v(ifip) v(ifin) v(ifqp) v(ifqn)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]

.control
set wr_vecnames

* find the secondary's response to the injected current
* The LO sits at rest here, so the aim is close but not exact. The record gives the real swing.
echo "mixer_twotone: ac at 2.455 GHz"
ac lin 1 2.455g 2.455g
let sec_ohm = mag(v(xdut.s1) - v(xdut.s2))
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set acplot = $curplot

* aim each tone at 40 mV peak on the secondary
* That is about twice the secondary's tones at -40 dBm in high gain, so IM3 stands about 55 dB
* under the tones, far above the transient's floor and still rising 3 dB/dB.
let sec_aim_v = 0.04
let inj_a = sec_aim_v/sec_ohm
alter @iinj1[sin] = [ 0 $&inj_a 2.455g ]
alter @iinj2[sin] = [ 0 $&inj_a 2.46g ]
echo "mixer_twotone: transient," $&inj_a "A a tone, 100 ns settling and a 200 ns record"
tran 2p 300n 0 5p

* check the bias
let iref_a = 0
let id_m1_a = 0
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=100n to=300n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=100n to=300n
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2) and (id_m1_ma lt 8)
let bias_ok = bias_ok and (abs({$acplot}.iref_ac - iref_ua) lt 0.5)
echo "mixer_twotone: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* write the record on the 2 ps grid, 100 to 300 ns
* After 50 ns the IF was still settling and its IM3 stood 9 to 14 dB above the settled level at tt,
* more than a fitted drift could take out. With the LO phases started at their mean, 100 ns holds
* the mixer's cubic within 1 % of its value after 250 ns at tt. The fit still removes a linear drift
* before it reads the tones.
if bias_ok
  let sec_aim_v = {$acplot}.sec_aim_v
  print iref_ua id_m1_ma sec_aim_v
  linearize v(xdut.s1) v(xdut.s2) v(ifip) v(ifin) v(ifqp) v(ifqn)
  let record_time = time[50000,150000]
  let sec_diff = v(xdut.s1)[50000,150000] - v(xdut.s2)[50000,150000]
  let if_i = v(ifip)[50000,150000] - v(ifin)[50000,150000]
  let if_q = v(ifqp)[50000,150000] - v(ifqn)[50000,150000]
  setscale record_time
  wrdata mixer_twotone.txt sec_diff if_i if_q
else
  echo "mixer_twotone: error, bias state wrong, no record written"
end
echo "mixer_twotone: done"
.endc

.end
