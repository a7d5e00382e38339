Toubal two-tone intermodulation
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param pin_dbm=-40 gain_range=1 bypass=0
.param lvss=0.2n rvss=0.05

* tone amplitude
* Peak EMF behind 50 ohm for pin_dbm available in each tone
.param tone_dbm={pin_dbm}
.param tone_emf={sqrt(400*pwr(10, (tone_dbm - 30)/10))}
.param gr_level={gain_range}

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls
vgr gr 0 {vdd*gr_level}
ven en 0 {vdd}
vbyp byp 0 {vdd*bypass}
.csparam bypass_on={bypass}

* RF tones at 2.455 and 2.4575 GHz
vrf1 rfs rfm dc 0 sin(0 {tone_emf} 2.455g)
vrf2 rfm 0 dc 0 sin(0 {tone_emf} 2.4575g)
rrf rfs rfin 50
cpad rfin vss_chip 150f

* four-phase LO at exactly 2.445 GHz, one 50 ohm source a phase
* The period is given to the attosecond, because 408.998 ps moves every IF tone by about 270 Hz
* and leaks the fundamentals into the IM3 bins of a 400 ns record.
.param tlo=408.997955p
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

.save v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]

.control
set wr_vecnames

* run the transient
* After 50 ns the IF still settles at every corner, and the settling moves the gain as well as the
* DC, so it puts sidebands on each fundamental that reach the IM3 bins. The record starts after
* 250 ns, and the measurement also fits out what drift is left.
echo "twotone: transient, 250 ns settling and a 400 ns record"
tran 2p 650n 0 5p

* check the bias
* A failed measure keeps these starting values, which fail every window. M1 must be off in
* bypass and inside its window otherwise.
let iref_a = 0
let id_m1_a = 1
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=250n to=650n
meas tran id_m1_a avg @l.xdut.xls.lcoil[i] from=250n to=650n
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
let m1_on = (id_m1_ma gt 2) and (id_m1_ma lt 12)
let m1_off = abs(id_m1_ma) lt 0.01
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and ((bypass_on and m1_off) or ((not bypass_on) and m1_on))

* write the record on the 2 ps grid, 250 to 650 ns
* linearize starts at zero, so point 125000 is exactly 250 ns and the record holds whole periods.
if bias_ok
  print iref_ua id_m1_ma
  linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
  let record_time = time[125000,325000]
  let rf_pin = v(rfin)[125000,325000]
  let if_i = v(ifip)[125000,325000] - v(ifin)[125000,325000]
  let if_q = v(ifqp)[125000,325000] - v(ifqn)[125000,325000]
  setscale record_time
  wrdata twotone.txt rf_pin if_i if_q
else
  echo "twotone: error, bias state wrong, no record written"
  echo "twotone: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma
end
echo "twotone: done"
.endc

.end
