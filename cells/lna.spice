* Toubal two-range LNA

.subckt lna rfin lga g s pri pc vb vb3 hg hgb vdd vss

* input DC block, 3.6 pF (18 ohm at 2.45 GHz, absorbed by Lg)
xcdc1 rfin lga sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc2 rfin lga sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* M1 gate bias, about 20 kohm so it adds under 0.1 dB of noise
xrb vb g vss sky130_fd_pr__res_high_po w=1 l=60

* input device
* 3.7 mA at tt, 9 uA/um, L 0.15 (gm/ID about 14), Cgg about 0.29 pF (replica bench)
xm1 d1 g1 s vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=116 as=116 pd=846.4 ps=846.4

* M1 gate poly
* The kit's card has no gate resistance. Each 5 um finger is 1.6 kohm of poly at 48 ohm/sq, and
* with the gate contacted at both ends it acts as a twelfth of that, so the 80 fingers give 1.7 ohm.
rpoly_m1 g g1 1.7

* high-gain cascode
* 4.0 mA at 20 uA/um, L 0.15 (gm/ID 11.6)
xm2 pri hgf d1 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2

* dump cascode, low gain
* Same size as M2, so d1 sits at the same voltage in both ranges.
xm2d dump hgbf d1 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2

* dump node feed and decoupling
* About 64 ohm drops 0.5 V at the 8 mA that M1 rectifies to with -10 dBm at the pin in low gain.
* The local 7.2 pF returns all but about 14 % of the dumped RF current to vss, not to pc.
xrdmp vdd dump vss sky130_fd_pr__res_high_po w=40 l=6.5
xcdmp1 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdmp2 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdmp3 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdmp4 dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode gate filters
* 3.6 kohm with 0.8 pF, so the gates are AC ground at RF and switch in about 3 ns
xrhg hg hgf vss sky130_fd_pr__res_high_po w=1 l=10
xchg hgf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrhgb hgb hgbf vss sky130_fd_pr__res_high_po w=1 l=10
xchgb hgbf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrhg4 hgb hgb4 vss sky130_fd_pr__res_high_po w=1 l=10
xchg4 hgb4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* low-gain coupling and bias
* 0.8 pF keeps M3 off g at DC. 20 kohm from vb3, which is at vss in high gain.
xcc3 g g3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrb3 vb3 g3 vss sky130_fd_pr__res_high_po w=1 l=60

* low-gain device
* 4.4 mA at 20 uA/um, L 0.15, 44 fingers of the vb3 replica
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=44 ad=63.8 as=63.8 pd=465.5 ps=465.5
* Rdeg 56 ohm, the replica's 2.46 kohm over 44, so gm3 Rdeg is about 2.3
* M3 runs at twice M1's density with this much degeneration so that it stays linear at -10 dBm.
* With the LNA at its 20 dB budget, 73 ohm put the step at 17.2 dB at ff_cold, so Rdeg was cut to
* centre the step over the corners (13.1 to 15.5 dB).
xrdega s3 vss vss sky130_fd_pr__res_high_po w=10 l=2.21
xrdegb s3 vss vss sky130_fd_pr__res_high_po w=10 l=2.21

* low-gain cascode
* 4.4 mA at 40 uA/um, L 0.15
xm4 pri hgb4 d3 vss sky130_fd_pr__nfet_01v8 w=110 l=0.15 nf=22 ad=31.9 as=31.9 pd=232.8 ps=232.8

* primary tuning and damper, across the winding
* C1 with C2 puts the gate-referred balun mode at 2.70 GHz, so that with the input match the LNA
* gain peaks at 2.45 GHz at tt (ratio and s11 benches, schematic)
xc1 pri pc sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35
* Rd1 (130 ohm) sets the loaded R1 at 87 ohm, a primary Q near 2.8 (ratio bench at tt)
xrd1 pri pc vss sky130_fd_pr__res_high_po w=10 l=2.7

* wire loads
cw_g g vss 10f
cw_g3 g3 vss 5f
cw_d1 d1 vss 5f
cw_d3 d3 vss 5f
cw_dump dump vss 10f
cw_hgf hgf vss 5f
cw_hgbf hgbf vss 5f
.ends lna
