Toubal mixer core conversion gain, core alone, I and Q
.include ../cells/mixer_core.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05

* bias of the top level at tt, which each corner's params replace
.param vbmix=0.938 vblo=1.088 ibleed=0.682m
.param tlo={1/2.44g} fif=10meg
.param frf={1/tlo + fif}

* supply on the die, ground return through its own bond
vsup vdd vss_chip {vdd}
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* RF from the balun secondary, 190 ohm differential, 10 mV peak each side
* The tuned secondary drives the core from its loaded R2, the coil's loss in parallel with Rd2,
* which the balun cell gives as 190 ohm at 2.44 GHz.
vcm cm vss_chip {vbmix}
vrfp rfp cm sin(0 10m {frf})
vrfn rfn cm sin(0 -10m {frf})
rsp rfp inp 95
rsn rfn inn 95

* four-phase LO at 2.44 GHz, one 50 ohm source a phase, as at the top level's pins
* The width excludes the edges, so each phase is exactly a quarter period at its 50 % level.
vloip lis 0 pulse(0 0.8 0 60p 60p {tlo/4-60p} {tlo})
vloqp lqs 0 pulse(0 0.8 {tlo/4} 60p 60p {tlo/4-60p} {tlo})
vloin lins 0 pulse(0 0.8 {tlo/2} 60p 60p {tlo/4-60p} {tlo})
vloqn lqns 0 pulse(0 0.8 {3*tlo/4} 60p 60p {tlo/4-60p} {tlo})
rloip lis loip 50
rloqp lqs loqp 50
rloin lins loin 50
rloqn lqns loqn 50

* LO coupling and gate bias as in mixer_io
vvblo vblo vss_chip {vblo}
xcloip loip loip_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcloqp loqp loqp_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcloin loin loin_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcloqn loqn loqn_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrgip vblo loip_g vss_chip sky130_fd_pr__res_high_po w=1 l=30
xrgqp vblo loqp_g vss_chip sky130_fd_pr__res_high_po w=1 l=30
xrgin vblo loin_g vss_chip sky130_fd_pr__res_high_po w=1 l=30
xrgqn vblo loqn_g vss_chip sky130_fd_pr__res_high_po w=1 l=30

* start every gate at its settled mean
* Each coupling MIM holds vblo less the phase's 0.2 V mean once settled, so the gates start
* 0.2 V below vblo while every phase is low, and the 10 ns coupling constant needs no settling.
.ic v(loip_g)={vblo-0.2} v(loqp_g)={vblo-0.2} v(loin_g)={vblo-0.2} v(loqn_g)={vblo-0.2}

* PMOS bleed of the top level
ibp vdd csp {ibleed}
ibn vdd csn {ibleed}

* RL and CL as in mixer_io
xrlip vdd ifip_c vss_chip sky130_fd_pr__res_high_po w=8 l=20.4
xrlin vdd ifin_c vss_chip sky130_fd_pr__res_high_po w=8 l=20.4
xrlqp vdd ifqp_c vss_chip sky130_fd_pr__res_high_po w=8 l=20.4
xrlqn vdd ifqn_c vss_chip sky130_fd_pr__res_high_po w=8 l=20.4
xclip1 vdd ifip_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclip2 vdd ifip_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclip3 vdd ifip_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclin1 vdd ifin_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclin2 vdd ifin_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclin3 vdd ifin_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclqp1 vdd ifqp_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclqp2 vdd ifqp_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclqp3 vdd ifqp_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclqn1 vdd ifqn_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclqn2 vdd ifqn_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xclqn3 vdd ifqn_c sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* baseband filter inputs
rbbi ifip_c ifin_c 10k
cbbip ifip_c vss_chip 0.5p
cbbin ifin_c vss_chip 0.5p
rbbq ifqp_c ifqn_c 10k
cbbqp ifqp_c vss_chip 0.5p
cbbqn ifqn_c vss_chip 0.5p

xdut inp inn loip_g loqp_g loin_g loqn_g ifip_c ifin_c ifqp_c ifqn_c csp csn vss_chip mixer_core

.save v(vdd) v(vss_chip) v(ifip_c) v(ifin_c) v(ifqp_c) v(ifqn_c) v(csp) v(csn)

.control
echo "mixer_core: transient, 130 ns"
tran 2p 130n 0 5p

* put the record on the 2 ps grid
* linearize starts at zero, so point 15000 is exactly 30 ns.
linearize

* bias state over the record
let v_ifip = v(ifip_c) - v(vss_chip)
let v_ifin = v(ifin_c) - v(vss_chip)
let v_ifqp = v(ifqp_c) - v(vss_chip)
let v_ifqn = v(ifqn_c) - v(vss_chip)
let v_cs = (v(csp) + v(csn))/2 - v(vss_chip)
let v_supply = v(vdd) - v(vss_chip)
meas tran vsupply avg v_supply from=30n to=130n
meas tran vifip avg v_ifip from=30n to=130n
meas tran vifin avg v_ifin from=30n to=130n
meas tran vifqp avg v_ifqp from=30n to=130n
meas tran vifqn avg v_ifqn from=30n to=130n
meas tran cs_v avg v_cs from=30n to=130n
let rl = 860
let i_load_ma = 1e3*(4*vsupply - vifip - vifin - vifqp - vifqn)/(4*rl)

* correlate each IF pair with 10 MHz over one whole period, 30 to 130 ns
let t = time[15000,64999]
let wif = 2*pi*10e6
let vif_i = v(ifip_c)[15000,64999] - v(ifin_c)[15000,64999]
let vif_q = v(ifqp_c)[15000,64999] - v(ifqn_c)[15000,64999]
let i_cos = mean(vif_i*cos(wif*t))
let i_sin = mean(vif_i*sin(wif*t))
let q_cos = mean(vif_q*cos(wif*t))
let q_sin = mean(vif_q*sin(wif*t))
let gain_i_db = 20*log10(2*sqrt(i_cos^2 + i_sin^2)/20e-3)
let gain_q_db = 20*log10(2*sqrt(q_cos^2 + q_sin^2)/20e-3)

* signed phase of Q against I, wrapped to (-180, 180]
* The sine term of a correlation carries minus the phase, so these angles are lags.
let lag_q_rad = atan(q_sin/q_cos) + pi*(q_cos lt 0)*(1 - 2*(q_sin lt 0))
let lag_i_rad = atan(i_sin/i_cos) + pi*(i_cos lt 0)*(1 - 2*(i_sin lt 0))
let q_against_i_deg = (lag_i_rad - lag_q_rad)*180/pi
let q_against_i_deg = q_against_i_deg - 360*(q_against_i_deg gt 180) + 360*(q_against_i_deg le -180)
let gain_db = gain_i_db
if gain_q_db lt gain_i_db
  let gain_db = gain_q_db
end

* print only from a sound bias state
* The load current a side, taken through the nominal 860 ohm, must lie within 0.2 to 0.8 mA around
* the 0.44 mA of the top level at tt, and csp and csn must stay above 0.3 V so that M5 and M6 are
* saturated.
if (i_load_ma > 0.2) & (i_load_ma < 0.8) & (cs_v > 0.3)
  print gain_db gain_i_db gain_q_db q_against_i_deg i_load_ma cs_v
else
  echo "mixer_core: bias state wrong, load current $&i_load_ma mA, csp and csn $&cs_v V"
end
echo "mixer_core: done"
.endc

.end
