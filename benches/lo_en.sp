Toubal LO generator disabled, then enabled with the bias settled
.include ../cells/balun.spice
.include ../cells/mixer_core.spice
.include ../cells/mixer_io.spice
.include ../cells/bias.spice
.include ../cells/lo_gen.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd 0.2

* ground return through its own bond
lgnd vss vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* secondary, no RF
* The balun is loaded on its primary as in the LNA (C1, Rd1, its wire and 2.1 kohm for M2's drain),
* so the switch sources sit at their working bias.
xbal pri vdd s1 s2 vbmix balun
xc1 pri vdd sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35
xrd1 pri vdd vss sky130_fd_pr__res_high_po w=10 l=2.7
cw_pri pri vss 20f
rdrain pri vdd 2.1k

* LO at twice the carrier from 50 ohm a side, 0.3 V peak a side at the pins
vlo2p lo2ps 0 dc 0 sin(0 0.6 4.88g)
vlo2n lo2ns 0 dc 0 sin(0 -0.6 4.88g)
rlo2p lo2ps lo2p 50
rlo2n lo2ns lo2n 50
cpadlo2p lo2p vss 150f
cpadlo2n lo2n vss 150f

* LO generator on its own supply and bond, with the IP's decoupling
vsuplo vsrclo 0 {vdd}
lbondlo vsrclo vbondlo 1n
rbondlo vbondlo vddlo 0.2
xlo lo2p lo2n loip loqp loin loqn ilo lo_en vddlo vss lo_gen
* vddlo decoupling, 12 x 1.8 pF MIM, half of it damped
* As on vdd, the bare half holds the drivers' edges and the damped half takes the Q out of the
* 1 nH bond's resonance with it.
xcl1 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl4 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl5 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl6 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl7 vddlo dml7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl8 vddlo dml8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl9 vddlo dml9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl10 vddlo dml10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl11 vddlo dml11 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl12 vddlo dml12 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrdml7 dml7 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml8 dml8 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml9 dml9 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml10 dml10 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml11 dml11 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml12 dml12 vss vss sky130_fd_pr__res_high_po w=8 l=1

* baseband filter inputs, on the die
rbbi ifip ifin 10k
cbbip ifip vss 0.5p
cbbin ifin vss 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss 0.5p
cbbqn ifqn vss 0.5p

* mixer, bias and their wires as in the top level
xcore s1 s2 loip_g loqp_g loin_g loqn_g ifip_c ifin_c ifqp_c ifqn_c csp csn vss mixer_core
xio s1 s2 loip loqp loin loqn loip_g loqp_g loin_g loqn_g ifip ifin ifqp ifqn
+ ifip_c ifin_c ifqp_c ifqn_c csp csn vblo vbp vdd vss mixer_io
xbias en gr byp vb vb3 vbs vbmix vblo vbp ilo hg hgb bp vdd vss bias
cw_s1 s1 vss 15f
cw_s2 s2 vss 15f
cw_vbmix vbmix vss 20f
cw_loip loip vss 15f
cw_loqp loqp vss 15f
cw_loin loin vss 15f
cw_loqn loqn vss 15f
cw_ifip ifip vss 10f
cw_ifin ifin vss 10f
cw_ifqp ifqp vss 10f
cw_ifqn ifqn vss 10f
cw_vblo vblo vss 30f
cw_vbp vbp vss 30f
cw_ilo ilo vss 30f

* supply decoupling of the top level
xcd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd7 vdd dmp7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd8 vdd dmp8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd9 vdd dmp9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd10 vdd dmp10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd11 vdd dmp11 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd12 vdd dmp12 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrdmp7 dmp7 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdmp8 dmp8 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdmp9 dmp9 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdmp10 dmp10 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdmp11 dmp11 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdmp12 dmp12 vss vss sky130_fd_pr__res_high_po w=8 l=1


* enable, low for the first 20 ns
vloen lo_en 0 pwl(0 0 20n 0 20.1n {vdd})

.save v(loip_g) v(loqp_g) v(loin_g) v(loqn_g) v(vss) v(xbias.vlx) v(vblo) v(vsrclo) i(vsuplo)
.save @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]

.control
set wr_vecnames

* run through the enable edge
* The operating point holds the bias settled with lo_en low. The record is the last 16.4 ns,
* 40 LO periods, after 60 ns of running.
echo "lo_en: transient, lo_en low to 20 ns, then high"
tran 2p 96.4n 0 5p

* gates and supply with lo_en low
meas tran i_off_a avg i(vsuplo) from=5n to=20n
meas tran rest_ip avg v(loip_g) from=10n to=20n
meas tran rest_qp avg v(loqp_g) from=10n to=20n
meas tran rest_in avg v(loin_g) from=10n to=20n
meas tran rest_qn avg v(loqn_g) from=10n to=20n
meas tran rest_vblo avg v(vblo) from=10n to=20n
let rests = vector(4)
let rests[0] = rest_ip - rest_vblo
let rests[1] = rest_qp - rest_vblo
let rests[2] = rest_in - rest_vblo
let rests[3] = rest_qn - rest_vblo
let rest_hi = vecmax(rests)
let rest_lo = vecmin(rests)
let gate_rest_mv = 1e3*rest_hi
if abs(rest_lo) gt abs(rest_hi)
  let gate_rest_mv = 1e3*rest_lo
end
let i_off_ua = -i_off_a*1e6

* reference current through the edge
* The step is read over the record, once the phases run; the worst excursion since the edge is
* printed beside it.
meas tran iref_before avg @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=10n to=20n
meas tran iref_after avg @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=80n to=96.4n
meas tran iref_high max @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=20n to=96.4n
meas tran iref_low min @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=20n to=96.4n
let iref_step_pct = 100*(iref_after/iref_before - 1)
let kick_high = 100*(iref_high/iref_before - 1)
let kick_low = 100*(iref_low/iref_before - 1)
let iref_kick_pct = kick_high
if abs(kick_low) gt abs(kick_high)
  let iref_kick_pct = kick_low
end
print gate_rest_mv i_off_ua iref_step_pct iref_kick_pct
linearize v(loip_g) v(loqp_g) v(loin_g) v(loqn_g) v(vss) v(xbias.vlx)
let record_time = time[40000,48200]
let gate_ip = v(loip_g)[40000,48200] - v(vss)[40000,48200]
let gate_qp = v(loqp_g)[40000,48200] - v(vss)[40000,48200]
let gate_in = v(loin_g)[40000,48200] - v(vss)[40000,48200]
let gate_qn = v(loqn_g)[40000,48200] - v(vss)[40000,48200]
let vlx = v(xbias.vlx)[40000,48200] - v(vss)[40000,48200]
setscale record_time
wrdata start.txt gate_ip gate_qp gate_in gate_qn vlx
echo "lo_en: done"
.endc

.end
