* Toubal four-phase mixer core

.subckt mixer_core inp inn loip_g loqp_g loin_g loqn_g ifip_c ifin_c ifqp_c ifqn_c csp csn vss

* transconductors, ABBA
* M5 and M6 at 50 uA/um, L 0.15 (gm/ID 7, VGS 0.93 V, fT 71 GHz), 1.5 mA each in two 0.75 mA units
xm5a csp inp vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm6a csn inn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm6b csn inn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm5b csp inp vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74

* switches on csp, one a phase
* each switch 20 um at L 0.15 in two units, 20 uA/um (0.4 mA) at a phase crossing (gm/ID 11, VGS 0.83 V)
xm7a ifip_c loip_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm7b ifip_c loip_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm8a ifqp_c loqp_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm8b ifqp_c loqp_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm9a ifin_c loin_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm9b ifin_c loin_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm10a ifqn_c loqn_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm10b ifqn_c loqn_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* switches on csn, outputs crossed
xm11a ifin_c loip_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm11b ifin_c loip_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm12a ifqn_c loqp_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm12b ifqn_c loqp_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm13a ifip_c loin_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm13b ifip_c loin_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm14a ifqp_c loqn_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm14b ifqp_c loqn_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

.ends mixer_core
