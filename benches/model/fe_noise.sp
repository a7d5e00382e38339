Toubal front-end model, noise with the LO held
.include setup.spice
.include model_card.spice
.param lwire=1n

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond {lwire}
rbond vbond vdd_chip 0.2

* ground at the bench, as in the model's tone decks
vgnd vss_chip 0 dc 0

* gain range and bypass
vgr gr 0 {vdd*gain_range}
vbyp byp 0 {vdd*bypass}

* RF source, noiseless 50 ohm
vrf rfs 0 dc 0 ac 1
rrf rfs rfin 50 noisy=0
cpad rfin vss_chip 150f

* LO phases held, loip at the top of its pulse and the others at rest
vloip lis 0 dc 0.8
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

* test current across the I pair
* With every phase at one level no RF reaches the IF, so the output densities of those runs are
* taken against this source. It carries no DC and adds no noise.
itest ifin ifip dc 0 ac 0

nfe rfin loip loqp loin loqn gr byp ifip ifin ifqp ifqn vdd_chip vss_chip toubal_fe_fit

* ngspice's noise analysis refuses the KLU solver that the header sets
.options sparse

.control
* run the input-referred noise with loip held
echo "fe_noise: input-referred noise at 2.45 GHz, loip held"
op
noise v(ifip,ifin) vrf lin 1 2.45g 2.45g
let s_in_held = inoise_spectrum^2
set heldplot = $curplot

* run the held gain from the source's EMF
ac lin 1 2.45g 2.45g
let h_held = mag(v(ifip,ifin)/v(rfs))
set acplot = $curplot

* rest every phase at 0 V, so the RF path leaves the I pair
echo "fe_noise: output noise at 2.45 GHz and 10 MHz, LO at rest"
alter vloip dc = 0
alter vrf ac = 0
alter itest ac = 1
op
noise v(ifip,ifin) itest lin 1 2.45g 2.45g
let s_out_rest_rf = onoise_spectrum^2
set restplot = $curplot
noise v(ifip,ifin) itest lin 1 10meg 10meg
let s_out_if = onoise_spectrum^2
set ifplot = $curplot

* collect the densities
* The output's own part of the held run is taken out, which leaves the input noise referred to the
* source's EMF.
setplot new
let s_in_held = {$heldplot}.s_in_held
let h_held = {$acplot}.h_held
let s_out_rest_rf = {$restplot}.s_out_rest_rf
let s_out_if = {$ifplot}.s_out_if
let s_lna = s_in_held - s_out_rest_rf/h_held^2
print s_in_held s_lna s_out_rest_rf s_out_if h_held
echo "fe_noise: done"
.endc

.end
