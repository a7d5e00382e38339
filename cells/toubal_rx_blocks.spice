* Toubal front-end blocks, decoupling and wire loads
* Included inside the subcircuits toubal_rx and toubal, which share every name below.

* blocks
xlna rfin lga g g1 pri vdd dump g3 s3 s3x hgf hgbf hgb4 bsh bs1 bs2 bpg vb vb3 vbs hg hgb bp vdd vss lna
xlnacore g1 s pri dump g3 s3 s3x hgf hgbf hgb4 bsh bs1 bs2 bpg bp vdd vss lna_core
xlg lga g coil_gate
xls s vss coil_degen
xbal pri vdd s1 s2 vbmix balun
xcore s1 s2 loip_g loqp_g loin_g loqn_g ifip_c ifin_c ifqp_c ifqn_c csp csn vss mixer_core
xio s1 s2 loip loqp loin loqn loip_g loqp_g loin_g loqn_g ifip ifin ifqp ifqn
+ ifip_c ifin_c ifqp_c ifqn_c csp csn vblo vbp vdd vss mixer_io
xbias en gr byp vb vb3 vbs vbmix vblo vbp ilo hg hgb bp vdd vss bias

* supply decoupling, 12 x 1.8 pF MIM (30 x 30 um at 2 fF/um2)
xcd1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* damped half of the decoupling
* The bond wire and the bare MIMs ring near 1.1 GHz with a 3.7 ns time constant. Each of these units
* has its own 90 ohm poly resistor, 15 ohm for the six, about twice the tank's 6.8 ohm impedance.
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

* wire loads between blocks, 0.1 fF/um
cw_pri pri vss 20f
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
cw_vb vb vss 30f
cw_vb3 vb3 vss 30f
cw_vblo vblo vss 30f
cw_vbp vbp vss 30f
cw_hg hg vss 20f
cw_hgb hgb vss 20f
cw_bp bp vss 20f
cw_vbs vbs vss 30f
