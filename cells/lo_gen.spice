* Toubal LO generator

.subckt lo_gen lo2p lo2n loip loqp loin loqn ibias lo_en vddlo vss

* enable
* The long nfet holds a floating lo_en low (off), as the bias cell does for en.
xmpden lo_en vddlo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmenbp en_lob lo_en vddlo vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmenbn en_lob lo_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenp en_lo en_lob vddlo vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmenn en_lo en_lob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias input
* 20 uA at 2.5 uA/um, L 1 (gm/ID 7.2, VSG 1.26 V); every w=8 l=1 nf=2 copy on pbias carries 20 uA
xmpbias pbias pbias vddlo vddlo sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* The switch opens the diode from the pin when off, and the pull-up parks every pbias copy.
xmbsw pbias en_lo ibias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmpboff pbias en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpb vddlo pbias sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail reference
xmpn nbias pbias vddlo vddlo sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 20 uA at 5 uA/um, L 1 (gm/ID 9.6, VGS 0.78 V); each w=4 l=1 unit of a tail carries 20 uA
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnoff nbias en_lob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input common mode
* A diode at the buffer pair's density on 15 kohm puts the gates about 0.3 V above a VGS, which keeps
* the buffer tail out of triode at ss and 1.62 V.
xmpcm vcmin pbias vddlo vddlo sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmncm vcmin vcmin scm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xrcm scm vss vss sky130_fd_pr__res_high_po w=1 l=45
xccm vcmin vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* input coupling and termination
* 2 pF against 50 ohm a side puts the high-pass corner near 1.6 GHz
xcinp lo2p inp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcinn lo2n inn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrtp inp vcmin vss sky130_fd_pr__res_high_po w=16 l=1.16
xrtn inn vcmin vss sky130_fd_pr__res_high_po w=16 l=1.16

* clock buffer
* 60 uA a side at 10 uA/um, L 0.15 (gm/ID 14.2, fT 31 GHz); 2.5 kohm loads give 0.3 V a side, and
* the shared 2.5 kohm drops the common mode by 0.3 V more so the latches' clock pairs keep headroom.
xmbp ckn inp buft vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmbn ckp inn buft vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 120 uA, six tail units
xmbt buft nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=26.3 ps=26.3
xrbp bufc ckp vss sky130_fd_pr__res_high_po w=2 l=14.2
xrbn bufc ckn vss sky130_fd_pr__res_high_po w=2 l=14.2
xrbc vddlo bufc vss sky130_fd_pr__res_high_po w=2 l=14.2

* master latch, I
* 120 uA tail; pairs at 20 uA/um at balance, L 0.15 (gm/ID 11.1, fT 49 GHz). The 5 kohm loads are
* bandwidth limited at 2.44 GHz, so the outputs swing about 0.3 V peak to peak, near sine.
xmmtp ib_cml qb_cml mtrack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmtn i_cml q_cml mtrack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmhp ib_cml i_cml mhold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmhn i_cml ib_cml mhold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmmck mtrack ckp mtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmmckb mhold ckn mtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmmt mtail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=26.3 ps=26.3
xrmp vddlo i_cml vss sky130_fd_pr__res_high_po w=1 l=14.2
xrmn vddlo ib_cml vss sky130_fd_pr__res_high_po w=1 l=14.2

* slave latch, Q
xmstp qb_cml i_cml strack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmstn q_cml ib_cml strack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmshp qb_cml q_cml shold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmshn q_cml qb_cml shold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsck strack ckn stail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmsckb shold ckp stail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmst stail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=26.3 ps=26.3
xrsp vddlo q_cml vss sky130_fd_pr__res_high_po w=1 l=14.2
xrsn vddlo qb_cml vss sky130_fd_pr__res_high_po w=1 l=14.2

* duty loop
* Five equal resistors average ci, cib, cq, cqb and vddlo, so vavg is 0.6 vddlo at 50 % duty and
* the OTA's NMOS pair keeps headroom at 1.62 V. The OTA moves vtrip, the converters' input bias,
* until vavg equals vref. vref sits 0.8 % of vddlo below 0.6 vddlo, because the output edges are not
* linear ramps and 50 % at mid-swing needs a mean of about 49 % at tt.
xrai ci vavg vss sky130_fd_pr__res_high_po w=0.5 l=150
xraib cib vavg vss sky130_fd_pr__res_high_po w=0.5 l=150
xraq cq vavg vss sky130_fd_pr__res_high_po w=0.5 l=150
xraqb cqb vavg vss sky130_fd_pr__res_high_po w=0.5 l=150
xralift vddlo vavg vss sky130_fd_pr__res_high_po w=0.5 l=150
xrrefh vddlo vref vss sky130_fd_pr__res_high_po w=0.5 l=100
xrrefl vref rfoot vss sky130_fd_pr__res_high_po w=0.5 l=145
xmrfoot rfoot en_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* pair at 2.5 uA/um, L 0.5 (gm/ID 15.8, VGS 0.70 V), 20 uA tail; vtrip's MIM sets the dominant pole
xmop mirror vavg otail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmon vtrip vref otail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoml mirror mirror vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmomr vtrip mirror vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmot otail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtoff vtrip en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctrip vtrip vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* converters
* Each input is AC-coupled from the latch output of opposite sign, since three inverters follow.
* The first inverter is self-biased through Rf and pulled by vtrip through an equal resistor, so
* its DC gain from vtrip is -1 and its output stays centred on the next stage. Its footer is off
* when lo_en is low, and then vtrip, the gates and the first outputs all rest at vddlo with no
* current, leaving ci, cib, cq and cqb high.
* n:p 1:2 throughout; the first inverter is four times the second for gain at 2.44 GHz, and the
* last one (n 1 um) drives the 15 fF load

* converter, ci
xcgi ib_cml gi sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrgi vtrip gi vss sky130_fd_pr__res_high_po w=1 l=152.6
xmaip ai gi vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain ai gi fi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaif fi en_lo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrfi ai gi vss sky130_fd_pr__res_high_po w=1 l=152.6
xmbip bi ai vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbin bi ai vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcip ci bi vddlo vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcin ci bi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* converter, cib
xcgib i_cml gib sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrgib vtrip gib vss sky130_fd_pr__res_high_po w=1 l=152.6
xmaibp aib gib vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaibn aib gib fib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaibf fib en_lo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrfib aib gib vss sky130_fd_pr__res_high_po w=1 l=152.6
xmbibp bib aib vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbibn bib aib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcibp cib bib vddlo vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcibn cib bib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* converter, cq
xcgq qb_cml gq sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrgq vtrip gq vss sky130_fd_pr__res_high_po w=1 l=152.6
xmaqp aq gq vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaqn aq gq fq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaqf fq en_lo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrfq aq gq vss sky130_fd_pr__res_high_po w=1 l=152.6
xmbqp bq aq vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbqn bq aq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcqp cq bq vddlo vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcqn cq bq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* converter, cqb
xcgqb q_cml gqb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrgqb vtrip gqb vss sky130_fd_pr__res_high_po w=1 l=152.6
xmaqbp aqb gqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaqbn aqb gqb fqb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaqbf fqb en_lo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrfqb aqb gqb vss sky130_fd_pr__res_high_po w=1 l=152.6
xmbqbp bqb aqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbqbn bqb aqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcqbp cqb bqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcqbn cqb bqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lo_gen
