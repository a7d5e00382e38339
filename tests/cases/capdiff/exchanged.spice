* mixer_core test case, known.spice with each pair exchanged
.subckt mixer_core inp inn loip_g loqp_g loin_g loqn_g ifip_c ifin_c ifqp_c ifqn_c csp csn vss
X0 ifip_c loip_g csp vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X1 ifin_c loip_g csn vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
C0 csn vss 10f
C1 csp vss 7e-15
C2 csp csn 2fF
C3 inn vss 1.5e-15
C4 inp vss 1.2e-15
C5 loin_g vss 4f
C6 loip_g vss 4.5f
C7 loqn_g loin_g 1f
C8 loqn_g vss 3f
C9 loqp_g vss 3f
C10 ifin_c vss 20f
C11 ifip_c
+ vss 19f
C12 ifqp_c vss 24f
C13 ifqn_c vss 20f
.ends mixer_core
