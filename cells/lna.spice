* Toubal three-range LNA

.subckt lna rfin lga g g1 pri pc dump g3 s3 s3x hgf hgbf hgb4 bsh bs1 bs2 bpg vb vb3 vbs hg hgb bp vdd vss

* input DC block, 3.6 pF (18 ohm at 2.45 GHz, absorbed by Lg)
xcdc1 rfin lga sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc2 rfin lga sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* M1 gate bias, about 20 kohm so it adds under 0.1 dB of noise
xrb vb g vss sky130_fd_pr__res_high_po w=1 l=60

* M1 gate poly
* The kit's card has no gate resistance. Each 10 um finger is 3.2 kohm of poly at 48 ohm/sq, and
* with the gate contacted at both ends it acts as a twelfth of that, so the 40 fingers give 6.7 ohm.
rpoly_m1 g g1 6.7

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
* 0.8 pF keeps M3 off g at DC. vb3 holds its value in every range, so g never sees it step.
xcc3 g g3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrb3 vb3 g3 vss sky130_fd_pr__res_high_po w=1 l=60

* low-gain degeneration
* About 44 ohm of poly and the source switch's 8 ohm, so gm3 Rdeg is about 1.9
xrdega s3 s3x vss sky130_fd_pr__res_high_po w=10 l=1.66
xrdegb s3 s3x vss sky130_fd_pr__res_high_po w=10 l=1.66

* primary tuning and damper, across the winding
* C1 with C2 puts the gate-referred balun mode at 2.70 GHz, so that with the input match the LNA
* gain peaks at 2.45 GHz at tt (ratio and s11 benches, schematic)
xc1 pri pc sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35
* Rd1 (130 ohm) sets the loaded R1 at 87 ohm, a primary Q near 2.8 (ratio bench at tt)
xrd1 pri pc vss sky130_fd_pr__res_high_po w=10 l=2.7

* bypass attenuator
* The series arm and the switched shunt come ahead of the switch, so the switch channel sees about
* a quarter of the pin voltage. The path taps rfin through its own DC block rather than lga, since
* lga follows g's bias and a range change would then recharge 5 pF through M1's 20 kohm: M1 came
* back 23 % low 1 us after leaving bypass. In the other ranges the shunt switch is open and the pin
* carries only the series arm into a few hundred fF.
xcb1 rfin bs0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrser bs0 bs1 vss sky130_fd_pr__res_high_po w=20 l=1.45
xrsh bs1 bsx vss sky130_fd_pr__res_high_po w=60 l=1.46
xcsh bsx bsh sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* pri-side DC block, 5 pF
xcb2 bs2 pri sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* switch channel and gate bias, 20 kohm each
xrbs1 vbs bs1 vss sky130_fd_pr__res_high_po w=1 l=57
xrbs2 vbs bs2 vss sky130_fd_pr__res_high_po w=1 l=57
xrbpg bp bpg vss sky130_fd_pr__res_high_po w=1 l=57

* wire loads of routes outside the drawn core
cw_g g vss 10f
cw_g3 g3 vss 5f
cw_dump dump vss 10f
cw_hgf hgf vss 5f
cw_hgbf hgbf vss 5f
cw_bs0 bs0 vss 10f
.ends lna
