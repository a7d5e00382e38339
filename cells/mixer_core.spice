* Toubal mixer core

.subckt mixer_core inp inn lop_g lon_g ifp_c ifn_c csp csn vss

* transconductors, ABBA
* M5 and M6 at 50 uA/um, L 0.15 (gm/ID 7, VGS 0.93 V, fT 71 GHz), 1.5 mA each in two 0.75 mA units
xm5a csp inp vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm6a csn inn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm6b csn inn vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xm5b csp inp vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74

* switching quad, cross-coupled common centroid
* each device 20 um at L 0.15 in two units, 20 uA/um (0.4 mA) at the LO crossing (gm/ID 11, VGS 0.83 V)
xm7a ifp_c lop_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm7b ifp_c lop_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm8a ifn_c lon_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm8b ifn_c lon_g csp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm9a ifp_c lon_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm9b ifp_c lon_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm10a ifn_c lop_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm10b ifn_c lop_g csn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

.ends mixer_core
