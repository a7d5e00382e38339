* Toubal mixer passives and bleed

.subckt mixer_io inp inn lop lon lop_g lon_g ifp ifn ifp_c ifn_c csp csn vblo vbp vdd vss params: c2w=16.6

* secondary tuning and damper
* C2 about 0.52 pF differential, tuned with C1 for one balun mode at 2.50 GHz
xc2 inp inn sky130_fd_pr__cap_mim_m3_1 w={c2w} l={c2w}
* Rd2 is 443 ohm and sets the loaded R2 near 330 ohm. It also gives real loss up to 10 GHz for mu.
xrd2 inp inn vss sky130_fd_pr__res_high_po w=8 l=4.5

* LO coupling
* 0.97 pF against about 60 fF of quad gate, so almost all of the LO reaches the gates
xclop lop lop_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xclon lon lon_g sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* quad gate bias
* about 10 kohm with the coupling MIM gives a 16 MHz high-pass corner
xrgp vblo lop_g vss sky130_fd_pr__res_high_po w=1 l=30
xrgn vblo lon_g vss sky130_fd_pr__res_high_po w=1 l=30

* IF loads
* RL 430 ohm drops 0.38 V at 0.88 mA, one 8 um wide unit each to keep head mismatch low
* At 600 ohm the ON quad device ran out of headroom at ss_hot, where RL and the current are both high.
xrlp vdd ifp_c vss sky130_fd_pr__res_high_po w=8 l=9.3
xrln vdd ifn_c vss sky130_fd_pr__res_high_po w=8 l=9.3
* CL 9 pF per side with RL and the baseband load puts the IF pole near 42 MHz
xclp1 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp2 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp3 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp4 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp5 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln1 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln2 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln3 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln4 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln5 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bleed into the quad sources
* 0.7 mA each at 10 uA/um, L 0.5 (gm/ID 4.8, VSG 1.36 V), so the quad and RL carry 0.8 mA of M5's 1.5 mA
xmbp csp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=148.1 ps=148.1
xmbn csn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=148.1 ps=148.1

* IF wires to the pads
rw_ifp ifp_c ifp 2
rw_ifn ifn_c ifn 2

* wires from the drawn core to these devices
* The core's own wiring is in its extraction. These loads stand for the routes outside it, to the
* IF loads, the LO coupling MIMs and the bleeds, which are not drawn yet.
cw_ifp_c ifp_c vss 20f
cw_ifn_c ifn_c vss 20f
cw_lop_g lop_g vss 10f
cw_lon_g lon_g vss 10f
cw_csp csp vss 10f
cw_csn csn vss 10f

.ends mixer_io
