* Toubal mixer passives and bleed

.subckt mixer_io inp inn loip loqp loin loqn loip_g loqp_g loin_g loqn_g ifip ifin ifqp ifqn
+ ifip_c ifin_c ifqp_c ifqn_c csp csn vblo vbp vdd vss params: c2w=16.6

* secondary tuning and damper
* C2 about 0.52 pF differential. With C1 it puts the balun mode at 2.70 GHz referred to M1's gate,
* so that with the input match the LNA gain peaks at 2.45 GHz at tt (ratio and s11 benches).
xc2 inp inn sky130_fd_pr__cap_mim_m3_1 w={c2w} l={c2w}
* Rd2 is 231 ohm at tt. With the core's input it loads the secondary with about 235 ohm, and with
* the coil's 1.00 kohm it sets the loaded R2 near 190 ohm. It also gives real loss up to 10 GHz for mu.
xrd2 inp inn vss sky130_fd_pr__res_high_po w=8 l=4.5

* LO coupling, one a phase
* 0.97 pF against about 60 fF of switch gate, so almost all of the LO reaches the gates
xcloip loip loip_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcloqp loqp loqp_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcloin loin loin_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcloqn loqn loqn_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* switch gate bias
* about 10 kohm with the coupling MIM gives a 16 MHz high-pass corner
xrgip vblo loip_g vss sky130_fd_pr__res_high_po w=1 l=30
xrgqp vblo loqp_g vss sky130_fd_pr__res_high_po w=1 l=30
xrgin vblo loin_g vss sky130_fd_pr__res_high_po w=1 l=30
xrgqn vblo loqn_g vss sky130_fd_pr__res_high_po w=1 l=30

* IF loads
* Each output carries half the current of a two-phase output, so RL doubles to about 860 ohm for
* the same 0.38 V drop at 0.44 mA. One 8 um wide unit each keeps head mismatch low.
xrlip vdd ifip_c vss sky130_fd_pr__res_high_po w=8 l=20.4
xrlin vdd ifin_c vss sky130_fd_pr__res_high_po w=8 l=20.4
xrlqp vdd ifqp_c vss sky130_fd_pr__res_high_po w=8 l=20.4
xrlqn vdd ifqn_c vss sky130_fd_pr__res_high_po w=8 l=20.4
* CL 4.5 pF per output, three 1.5 pF units, with RL and the baseband load puts the IF pole near 43 MHz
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

* bleed into the switch sources
* 0.7 mA each at 10 uA/um, L 0.5 (gm/ID 4.8, VSG 1.36 V), so the switches and RL carry 0.8 mA of M5's 1.5 mA
xmbp csp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=148.1 ps=148.1
xmbn csn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=148.1 ps=148.1

* IF wires to the pads
rw_ifip ifip_c ifip 2
rw_ifin ifin_c ifin 2
rw_ifqp ifqp_c ifqp 2
rw_ifqn ifqn_c ifqn 2

* wires from the drawn core to these devices
* The core's own wiring is in its extraction. These loads stand for the routes outside it, to the
* IF loads, the LO coupling MIMs and the bleeds, which are not drawn yet.
cw_ifip_c ifip_c vss 20f
cw_ifin_c ifin_c vss 20f
cw_ifqp_c ifqp_c vss 20f
cw_ifqn_c ifqn_c vss 20f
cw_loip_g loip_g vss 10f
cw_loqp_g loqp_g vss 10f
cw_loin_g loin_g vss 10f
cw_loqn_g loqn_g vss 10f
cw_csp csp vss 10f
cw_csn csn vss 10f

.ends mixer_io
