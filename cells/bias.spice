* Toubal bias generator

.subckt bias en gr byp vb vb3 vbs vbmix vblo vbp ilo hg hgb bp vdd vss

* pin pull-downs
* Long nfets hold a floating gr, byp or en low (off, low gain, no bypass).
xmpden en vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdgr gr vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdbyp byp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable and gain logic
xmenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgrbp grb gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgrbn grb gr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* byp inverted, and the LNA enable
xmbybp bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbybn bypb byp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlnbpa lnab en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlnbpb lnab bypb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlnbna lnab en lnx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlnbnb lnx bypb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range decode
* bp's NAND takes hgn and hgbn, so entering bypass the cascode drives fall before bp rises. Leaving
* bypass, and between high and low gain, the drives are not interlocked and both paths can conduct
* briefly.

* hg = gr and en and not byp
xmhgnpa hgn gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhgnpb hgn en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhgnpc hgn bypb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhgnpd hgn bpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhgnna hgn gr hgx1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhgnnb hgx1 en hgx2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhgnnc hgx2 bypb hgx3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhgnnd hgx3 bpn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage drives a few pF of cascode-gate bypass, edges of a few ns are fine
xmhgp hg hgn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmhgn hg hgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hgb = (not gr) and en and not byp
xmhbnpa hgbn grb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbnpb hgbn en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbnpc hgbn bypb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbnpd hgbn bpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbnna hgbn grb hbx1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbnnb hbx1 en hbx2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbnnc hbx2 bypb hbx3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbnnd hbx3 bpn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhbp hgb hgbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmhbn hgb hgbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bp = byp and en and neither cascode drive
xmbpnpa bpn byp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpnpb bpn en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpnpc bpn hgn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpnpd bpn hgbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpnna bpn byp bpx1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpnnb bpx1 en bpx2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpnnc bpx2 hgn bpx3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbpnnd bpx3 hgbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the two shunt switches' gates directly and the series switch's through 20 kohm
xmbpp bp bpn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmbpn bp bpn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, K = 4
* iref 20 uA at tt. Every device here and every mirror of pg and nref is L 2 at twice the width it
* had at L 1. The fourfold area took the reference's sigma over mismatch from 5 % to about 2.5 %,
* most of it from the PMOS pair.
xmp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmp2 nref pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmk1 pg nref nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmk2 pg nref nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmk3 pg nref nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmk4 pg nref nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* degeneration resistor sets iref
xrref nr vss vss sky130_fd_pr__res_high_po w=1 l=11.86
xcpg vdd pg sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reference enable
xmoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* st is high only while nref is near zero; xmst then pulls pg down and the mirror charges nref.
xmsp st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn st nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmst pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vb replica, M1 density, 100 uA
* One 10 um finger like M1's, under a cascode with its gate at vdd like M2's, so its drain sits at d1.
* The diode connection goes through a follower from the cascode's drain, because d1 is above vb.
xmfb yb plo vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xmcb yb vdd xb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrb xb vb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfvb vdd yb vb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmsfb vb nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmoffb vb lnab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffyb yb lnab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* yb is the loop's dominant pole
xcyb yb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vb3 replica, M3 density on 18 times Rdeg, 200 uA
* One 10 um finger like M3's 20 um ones, in the same model bin. The resistor is 18 times M3's
* 48 ohm of poly and 8 ohm of source switch, as M3 is 18 times the finger. vb3 stays on in every
* range, so a range change never steps M3's gate.
xmfb3 fvb3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=23.2 pd=164.6 ps=164.6
xmsb3 vb3 enb fvb3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmrb3 vb3 vb3 sb3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrb3 sb3 vss vss sky130_fd_pr__res_high_po w=2 l=4.9
xmoffb3 vb3 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvb3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bypass switch channel bias, 10 uA into 25 kohm
xmfbs vbs pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbs vbs vss vss sky130_fd_pr__res_high_po w=1 l=70.6
xcvbs vbs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vbmix replica, M5 density, 250 uA
* One 5 um finger like M5's, under a cascode of three 5 um fingers with its gate at the phase crossing
* (vlx), so its drain sits at csp
* 195 um against 12.5 times the diode's 16, because at L 2 the mirror sits 2.6 % nearer its width
* ratio than at L 1, where M5's current was centred against the switch replicas
xmfmx vbmix pg vdd vdd sky130_fd_pr__pfet_01v8 w=195 l=2 nf=20 ad=28.3 as=28.3 pd=200.8 ps=200.8
xmcmx vbmix vlx xmx vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmrmx xmx vbmix vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmoffmx vbmix enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbmix is the balun centre tap, so it is bypassed hard to keep RF off the M5, M6 gates
xcmx1 vbmix vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmx2 vbmix vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vblo mirror, 120 uA
* A wide, low-density PMOS pair fed from nref keeps the mirror saturated at fast, hot and 1.62 V,
* where a copy of the reference PMOS had under 1 mV of VSD over VDSAT.
xmsklo plo nref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
xmdlo plo plo vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=40 ad=29 as=29 pd=211.6 ps=211.6
xmflo vlx plo vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=48 ad=34.8 as=34.8 pd=253.9 ps=253.9
xmoffplo plo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase-crossing replica, switch at 20 uA/um on a VDSAT plus 0.1 V source node
* One 5 um finger like the switches', carrying 100 uA of the mirror's 120 uA
xmrlo vlx vlx slo vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrlo slo vss vss sky130_fd_pr__res_high_po w=2 l=25
xmofflo vlx enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vblo, a quarter of the LO swing below the crossing
* A 25 % pulse of 0.8 V sits 0.2 V above its mean where two phases cross, and the gates rest at the
* mean. The coupling MIMs pass about 92 % of it past the switch gates and wires, which asks for a
* 0.184 V drop below the crossing replica. The drop is iref times poly, so it shrinks with high
* passives and cold, where the gates crossed 38 mV above vlx (fast, 1.98 V, -20 C, high RC) and
* the switch replica rows read up to 11.4 %. 20 uA through about 9.9 kohm drops 0.196 V instead,
* which puts the gates 12 mV under vlx at tt and 29 mV over it at that crossing.
xrshlo vlx vblo vss sky130_fd_pr__res_high_po w=1 l=28.7
xmshlo vblo nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcvlo vblo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vbp replica, bleed density, 50 uA
* One 5 um finger like the bleed's
xmsinkp vbp nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmrp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmoffp2 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* LO generator bias, 20 uA sunk from ilo
* A copy of xmshlo, so the LO drivers' swing and vblo's shift come from one current. With no LO
* generator on ilo the drain rests at vss and carries nothing.
xmsklg ilo nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias
