Toubal front-end model, two tones
.include setup.spice
.include model_card.spice
.param lwire=1n
.param tlo=408.997955p

* tone amplitude
* Peak EMF behind 50 ohm for pin_dbm available in each tone
.param tone_emf={sqrt(400*pwr(10, (pin_dbm - 30)/10))}

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond {lwire}
rbond vbond vdd_chip 0.2

* ground at the bench
* The model's input network and gains are fitted from the pin against the bench ground, with the
* transistor decks' ground bond inside them, so the model's vss is the bench ground.
vgnd vss_chip 0 dc 0

* gain range and bypass
vgr gr 0 {vdd*gain_range}
vbyp byp 0 {vdd*bypass}

* RF tones at 2.455 and 2.4575 GHz
vrf1 rfs rfm dc 0 sin(0 {tone_emf} 2.455g)
vrf2 rfm 0 dc 0 sin(0 {tone_emf} 2.4575g)
rrf rfs rfin 50
cpad rfin vss_chip 150f

* four-phase LO at exactly 2.445 GHz
* The period is given to the attosecond, so every IF tone falls on its bin.
vloip lis 0 pulse(0 0.8 0 60p 60p {tlo/4-60p} {tlo})
vloqp lqs 0 pulse(0 0.8 {tlo/4} 60p 60p {tlo/4-60p} {tlo})
vloin lins 0 pulse(0 0.8 {tlo/2} 60p 60p {tlo/4-60p} {tlo})
vloqn lqns 0 pulse(0 0.8 {3*tlo/4} 60p 60p {tlo/4-60p} {tlo})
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

nfe rfin loip loqp loin loqn gr byp ifip ifin ifqp ifqn vdd_chip vss_chip toubal_fe_fit

.control
set wr_vecnames

* run the transient
* Steps are held to 2 ps. At 5 ps the IF tone came out 0.02 dB low, because the
* mixer's product of RF and LO edges is sampled too coarsely.
echo "fe_twotone: transient, 50 ns settling and a 400 ns record"
tran 2p 450n 0 2p

* write the record on the 2 ps grid, 50 to 450 ns
* linearize starts at zero, so point 25000 is exactly 50 ns and the record holds whole periods.
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[25000,225000]
let rf_pin = v(rfin)[25000,225000]
let if_i = v(ifip)[25000,225000] - v(ifin)[25000,225000]
let if_q = v(ifqp)[25000,225000] - v(ifqn)[25000,225000]
setscale record_time
wrdata fe_twotone.txt rf_pin if_i if_q
echo "fe_twotone: done"
.endc

.end
