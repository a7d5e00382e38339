Toubal front-end model, single tone
.include setup.spice
.include model_card.spice
.param lwire=1n
.param tlo={1/2.44g}
.csparam tone_step_ps={tone_step_ps}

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

* RF tone at 2.45 GHz, tone_emf peak behind 50 ohm (6.325 mV for -40 dBm available)
vrf rfs 0 dc 0 sin(0 {tone_emf} 2.45g)
rrf rfs rfin 50
cpad rfin vss_chip 150f

* four-phase LO at 2.44 GHz, one 50 ohm source a phase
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
* Steps are held to tone_step_ps, 2 ps for the gain figures. At 5 ps the IF tone came out 0.02 dB
* low, because the mixer's product of RF and LO edges is sampled too coarsely. The compression
* search runs at 5 ps, with its small-signal reference at 5 ps too.
let step = tone_step_ps*1e-12
let first = 50000/tone_step_ps
let last = 150000/tone_step_ps
echo "fe_tone: transient, 50 ns settling and a 100 ns record, $&tone_step_ps ps steps"
tran $&step 150n 0 $&step

* write the record on the step's grid, 50 to 150 ns
* linearize starts at zero, so point first is exactly 50 ns.
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[$&first,$&last]
let rf_pin = v(rfin)[$&first,$&last]
let if_i = v(ifip)[$&first,$&last] - v(ifin)[$&first,$&last]
let if_q = v(ifqp)[$&first,$&last] - v(ifqn)[$&first,$&last]
setscale record_time
wrdata fe_tone.txt rf_pin if_i if_q
echo "fe_tone: done"
.endc

.end
