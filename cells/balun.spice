* Toubal balun

.subckt balun p pc s1 s2 ct params: l1=2n l2=4.4n
* primary, Q 10 at 2.45 GHz
* Loaded R1 is 87 ohm at 2.44 GHz, Rd1 (130 ohm), the coil (308 ohm) and the M2 and M4 drains
* (2.1 kohm) in parallel.
lpri p pm {l1}
rpri pm pc {2*3.14159265*2.45e9*l1/10}

* secondary halves, Q 15 at 2.45 GHz on the whole winding
* Each half is l2/4 because the halves are coupled at 0.99 and add in series.
* Loaded R2 is 190 ohm at 2.44 GHz, the coil (1.00 kohm) and the load across s1 and s2 (235 ohm,
* mostly Rd2) in parallel.
lsa s1 sam {l2/4}
rsa sam ct {2*3.14159265*2.45e9*l2/30}
lsb ct sbm {l2/4}
rsb sbm s2 {2*3.14159265*2.45e9*l2/30}

* coupling
* The ratio is set for the largest voltage gain, after "Design and optimization of a 2.4 GHz RF
* front-end with an on-chip balun", section 2.2. n1/n2 = sqrt(l1/l2) = 0.674, at the simulated gain
* peak (0.682) with the dampers fixed. The formula's ratio sqrt(R1/R2) is 0.679, and its gain
* 0.5 gm sqrt(R1 R2) is 3.5 (10.8 dB) with M1's gm of 54 mS. The coupled pair gives 10.2 dB from M1's
* gate and 20.2 dB from rfin to the secondary at 2.44 GHz. The dampers hold the LNA near 21 dB so
* that the mixer sets the IIP3. Figures are from
* signoff sim signoff/toubal.toml ratio --corner tt, on the schematic with the mixer core extracted.
kps1 lpri lsa 0.8
kps2 lpri lsb 0.8
kss lsa lsb 0.99
.ends balun
