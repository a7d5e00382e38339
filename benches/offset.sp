Toubal IF offset and I/Q imbalance, mixer alone
.include ../cells/balun.spice
.include ../cells/mixer_core.spice
.include ../cells/mixer_io.spice
.include ../cells/bias.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05
.param tlo={1/2.44g}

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

* secondary source, off until the offset is read
* The LNA adds no DC at the IF through the balun, so the mixer runs alone, driven from the LNA's
* side so that it sees the loaded secondary's own impedance at the RF and at every LO harmonic. The
* primary carries C1, Rd1 and its wire as in the LNA, and M2's drain stands as 2.1 kohm. The LO that
* leaks onto the secondary then self-mixes as in the whole front-end. At 60 ns a 2.46 GHz current of
* 0.1 mA peak starts in M2's place, about 30 mV across the secondary.
xbal pri vdd s1 s2 vbmix balun
xc1 pri vdd sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35
xrd1 pri vdd vss sky130_fd_pr__res_high_po w=10 l=2.7
cw_pri pri vss 20f
rdrain pri vdd 2.1k
irf pri vss dc 0 sin(0 0.1m 2.46g 60n)

* four-phase LO at 2.44 GHz, one 50 ohm source a phase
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

.save v(s1) v(s2) v(ifip) v(ifin) v(ifqp) v(ifqn) v(csp) v(csn) v(vsrc) i(vsup)
.save @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]

.control
set wr_vecnames

echo "offset: transient, LO only to 60 ns, then the RF tone and a 50 ns record from 90 ns"
tran 2p 140n 0 5p

* average the offset over the last 73 LO periods before the RF starts
* The window starts near 30 ns, about seven IF time constants and three LO coupling time constants in.
let window_start = 60e-9 - 73/2.44e9
let vif_i = v(ifip) - v(ifin)
let vif_q = v(ifqp) - v(ifqn)
meas tran vos_i_v avg vif_i from=$&window_start to=60n
meas tran vos_q_v avg vif_q from=$&window_start to=60n
meas tran iref_a avg @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=$&window_start to=60n
meas tran csp_v avg v(csp) from=$&window_start to=60n
meas tran csn_v avg v(csn) from=$&window_start to=60n
meas tran isup_a avg i(vsup) from=$&window_start to=60n

* take the worse channel, keeping its sign
let vos_i_mv = vos_i_v*1e3
let vos_q_mv = vos_q_v*1e3
let vos_mv = vos_i_mv
if abs(vos_q_mv) > abs(vos_i_mv)
  let vos_mv = vos_q_mv
end
let iref_ua = iref_a*1e6
let i_mixer_ma = -isup_a*1e3
let cs_mv = 500*(csp_v + csn_v)
print iref_ua i_mixer_ma cs_mv

* print the offset and write the I/Q record only from a working bias
* linearize starts at zero, so point 45000 is exactly 90 ns, 30 ns after the RF starts. The RF sits
* 20 MHz above the LO, so the 50 ns record holds whole periods of the RF (123), the LO (122) and the
* IF (1). A sample in a wrong bias state writes no record, so its measurement fails.
if (iref_ua gt 12) and (iref_ua lt 30) and (cs_mv gt 300) and (cs_mv lt 1000)
  print vos_mv vos_i_mv vos_q_mv
  linearize v(s1) v(s2) v(ifip) v(ifin) v(ifqp) v(ifqn)
  let record_time = time[45000,70000]
  let rf_sec = v(s1)[45000,70000] - v(s2)[45000,70000]
  let if_i = v(ifip)[45000,70000] - v(ifin)[45000,70000]
  let if_q = v(ifqp)[45000,70000] - v(ifqn)[45000,70000]
  setscale record_time
  wrdata iq.txt rf_sec if_i if_q
else
  echo "offset: error, bias state wrong, no offset printed and no record written"
end
echo "offset: done"
.endc

.end
