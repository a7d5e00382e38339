* mixer_core test case with a capacitor value that is not a number
.subckt mixer_core inp inn loip_g loqp_g loin_g loqn_g ifip_c ifin_c ifqp_c ifqn_c csp csn vss
X0 ifip_c loip_g csp vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X1 ifin_c loip_g csn vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
C0 csp vss 10f
C1 csn vss 7e-15
C2 csp csn 2fF
C3 inp vss 1.5e-15
C4 inn vss 1.2e-15
C5 loip_g vss 4f
C6 loin_g vss 4.5f
C7 loqp_g loip_g 1f
C8 loqp_g vss 3x
C9 loqn_g vss 3f
C10 ifip_c vss 20f
C11 ifin_c
+ vss 19f
C12 ifqp_c vss 20f
C13 ifqn_c vss 24f
.ends mixer_core
