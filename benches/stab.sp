Toubal LNA stability, both ranges
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* port 1 at the RF pin, 50 ohm, pad included
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpad rfin vss_chip 150f

* port 2 across the balun secondary, 100 ohm differential
* Bench elements reach the inner nets by their hierarchical names. The 1 uF block keeps the
* port's own 100 ohm off the DC path between s1 and s2, so vbmix alone sets their bias.
cblk xdut.s1 p2 1u
vp2 p2 xdut.s2 dc 0 ac 0 portnum 2 z0 100

* LO held at rest, one 50 ohm source a phase
rloip loip 0 50
rloqp loqp 0 50
rloin loin 0 50
rloqn loqn 0 50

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

.control
define mu(s11, s12, s21, s22) (1 - mag(s11)^2) / (mag(s22 - conj(s11)*(s11*s22 - s12*s21)) + mag(s12*s21))
set bias_ok = 1

* check the high-gain operating point
* A dead reference loop would still give S-parameters, so mu is printed only when iref and M1 sit
* within a factor of two of their design values (20 uA, 4 mA) in both ranges. M1's current is the
* degeneration coil's, which reads right only after an operating point, not after a sweep.
echo "stab: high gain operating point"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
print iref_ua id_m1_ma
if iref_ua < 10 or iref_ua > 40 or id_m1_ma < 2 or id_m1_ma > 8
  set bias_ok = 0
end

* sweep high gain
* The log sweep starts and ends exactly on 0.1 and 10 GHz, and 2.45 GHz gets its own one-point run.
echo "stab: high gain S-parameters, 0.1 to 10 GHz"
sp dec 100 0.1g 10g
set hg_sweep = $curplot
let mu_sweep = mu(s_1_1, s_1_2, s_2_1, s_2_2)
let mu_low = mu_sweep[0]
let mu_high = mu_sweep[length(mu_sweep) - 1]
let mu_least = vecmin(mu_sweep)
let f_least_ghz = vecmax(real(frequency)*(mu_sweep eq mu_least))/1e9

* find mu at 2.45 GHz
sp lin 1 2.45g 2.45g
set hg_mid = $curplot
let mu_mid = mu(s_1_1, s_1_2, s_2_1, s_2_2)

* sweep low gain
alter vgr dc=0
echo "stab: low gain operating point"
op
let iref_lg_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_lg_ma = @l.xdut.xls.lcoil[i]*1e3
print iref_lg_ua id_m1_lg_ma
if iref_lg_ua < 10 or iref_lg_ua > 40 or id_m1_lg_ma < 2 or id_m1_lg_ma > 8
  set bias_ok = 0
end
echo "stab: low gain S-parameters, 0.1 to 10 GHz"
sp dec 100 0.1g 10g
set lg_sweep = $curplot
let mu_sweep = mu(s_1_1, s_1_2, s_2_1, s_2_2)
let mu_low = mu_sweep[0]
let mu_high = mu_sweep[length(mu_sweep) - 1]
let mu_least = vecmin(mu_sweep)
let f_least_ghz = vecmax(real(frequency)*(mu_sweep eq mu_least))/1e9

* find mu at 2.45 GHz
sp lin 1 2.45g 2.45g
set lg_mid = $curplot
let mu_mid = mu(s_1_1, s_1_2, s_2_1, s_2_2)

* collect the figures
* Plot names need the braces, because ngspice silently drops a let that reads $plot.vector.
let mu_hg_0g1 = {$hg_sweep}.mu_low
let mu_hg_2g45 = {$hg_mid}.mu_mid
let mu_hg_10g = {$hg_sweep}.mu_high
let mu_lg_0g1 = {$lg_sweep}.mu_low
let mu_lg_2g45 = {$lg_mid}.mu_mid
let mu_lg_10g = {$lg_sweep}.mu_high
let mu_min = {$hg_sweep}.mu_least
let mu_lg_least = {$lg_sweep}.mu_least
if mu_lg_least < mu_min
  let mu_min = mu_lg_least
end
if mu_hg_2g45 < mu_min
  let mu_min = mu_hg_2g45
end
if mu_lg_2g45 < mu_min
  let mu_min = mu_lg_2g45
end
let f_hg_least_ghz = {$hg_sweep}.f_least_ghz
let f_lg_least_ghz = {$lg_sweep}.f_least_ghz

* print only from a working bias
if $bias_ok eq 1
  print mu_min mu_hg_0g1 mu_hg_2g45 mu_hg_10g mu_lg_0g1 mu_lg_2g45 mu_lg_10g
  print f_hg_least_ghz f_lg_least_ghz
else
  echo "stab: ERROR, operating point out of range, mu not printed"
end
echo "stab: done"
.endc

.end
