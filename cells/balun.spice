* Toubal balun

.subckt balun p pc s1 s2 ct params: l1=2n l2=3n
* primary, Q 10 at 2.45 GHz
lpri p pm {l1}
rpri pm pc {2*3.14159265*2.45e9*l1/10}

* secondary halves, Q 15 at 2.45 GHz on the whole winding
* Each half is l2/4 because the halves are coupled at 0.99 and add in series.
lsa s1 sam {l2/4}
rsa sam ct {2*3.14159265*2.45e9*l2/30}
lsb ct sbm {l2/4}
rsb sbm s2 {2*3.14159265*2.45e9*l2/30}

* coupling
kps1 lpri lsa 0.8
kps2 lpri lsb 0.8
kss lsa lsb 0.99
.ends balun
