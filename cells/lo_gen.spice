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
* 200 uA tail; track, hold and clock pairs at 25 uA/um at balance, L 0.15 (gm/ID 10.2, fT 55 GHz)
xmmtp ib_cml qb_cml mtrack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmmtn i_cml q_cml mtrack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmmhp ib_cml i_cml mhold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmmhn i_cml ib_cml mhold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmmck mtrack ckp mtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmmckb mhold ckn mtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 200 uA, ten tail units
xmmt mtail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9
* 2.6 kohm loads give 0.52 V a side with a time constant near 40 ps, so the latch settles within a
* quarter of the 2 x LO period and free-runs above 2.44 GHz
xrmp vddlo i_cml vss sky130_fd_pr__res_high_po w=2 l=15.2
xrmn vddlo ib_cml vss sky130_fd_pr__res_high_po w=2 l=15.2

* slave latch, Q
xmstp qb_cml i_cml strack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmstn q_cml ib_cml strack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmshp qb_cml q_cml shold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmshn q_cml qb_cml shold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmsck strack ckn stail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmsckb shold ckp stail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmst stail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9
xrsp vddlo q_cml vss sky130_fd_pr__res_high_po w=2 l=15.2
xrsn vddlo qb_cml vss sky130_fd_pr__res_high_po w=2 l=15.2

* duty loop
* Five equal resistors average ci, cib, cq, cqb and vddlo, so vavg is 0.6 vddlo at 50 % duty and
* the OTA's NMOS pair keeps headroom at 1.62 V. The OTA drives vtrip, the gate of each converter's
* footer, until vavg equals vref. vref sits 0.8 % of vddlo below 0.6 vddlo, because the output
* edges are not linear ramps and 50 % at mid-swing needs a mean of about 49 % at tt.
* The averaging resistors are narrow, because the poly's own capacitance on ci..cqb slowed the
* outputs enough to stop the converters at ss and -20 C.
xrai ci vavg vss sky130_fd_pr__res_high_po w=0.35 l=100
xraib cib vavg vss sky130_fd_pr__res_high_po w=0.35 l=100
xraq cq vavg vss sky130_fd_pr__res_high_po w=0.35 l=100
xraqb cqb vavg vss sky130_fd_pr__res_high_po w=0.35 l=100
xralift vddlo vavg vss sky130_fd_pr__res_high_po w=0.35 l=100
xrrefh rhead vref vss sky130_fd_pr__res_high_po w=0.5 l=100
xrrefl vref vss vss sky130_fd_pr__res_high_po w=0.5 l=145
* The divider is switched at its top, so vref falls to zero when off and the OTA pair passes no
* current into the grounded vtrip.
xmrhead rhead en_lob vddlo vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* pair at 2.5 uA/um, L 0.5 (gm/ID 15.8, VGS 0.70 V), 20 uA tail; vtrip's 128 fF sets the dominant
* pole and lets the loop settle within 10 ns at ss and -20 C
xmop mirror vavg otail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmon vtrip vref otail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoml mirror mirror vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmomr vtrip mirror vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmot otail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* park the loop when off
xmtoff vtrip en_lob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmoff mirror en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xctrip vtrip vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* converters
* Each converter is an NMOS pair on the latch outputs with a mirror load, AC-coupled into a
* self-biased inverter, and two more inverters. The pair swings node a by about 1 V at a current
* that does not move with the corner, and the coupling centres the first inverter on a's mean.
* Every converter inverts from the pair's output side, so ci, cib, cq and cqb follow i_cml,
* ib_cml, q_cml and qb_cml. The first inverter's footer is the duty loop's handle.
* When off, a and b are pulled to vddlo and the footers are open, so ci..cqb rest high with no
* current.

* converter, ci
* pair at 15 uA/um at balance, L 0.15 (gm/ID 12.6, fT 40 GHz)
xmpid di ib_cml ti vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpio ai i_cml ti vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 uA, three tail units
xmti ti nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
* mirror at 10 uA/um (gm/ID 7.7), which keeps the diode above the pair's source at ss and 1.62 V
xmlid di di vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmlio ai di vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmki ai en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 32 fF against about 5 fF of inverter input, with Rf near 46 kohm
xcgi ai gi sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrfi bi gi vss sky130_fd_pr__res_high_po w=0.35 l=50
* footer on vtrip, wide enough that at vddlo it barely limits the 0.5 um pull-down
xmhi hi vtrip vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* n:p 1:3 in every stage for equal edges at ss and -20 C
xmbip bi gi vddlo vddlo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbin bi gi hi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmzi bi en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmeip ei bi vddlo vddlo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmein ei bi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* last stage drives about 15 fF of gate and wire
xmcip ci ei vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcin ci ei vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* converter, cib
* pair at 15 uA/um at balance, L 0.15 (gm/ID 12.6, fT 40 GHz)
xmpibd dib i_cml tib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpibo aib ib_cml tib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 uA, three tail units
xmtib tib nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
* mirror at 10 uA/um (gm/ID 7.7), which keeps the diode above the pair's source at ss and 1.62 V
xmlibd dib dib vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmlibo aib dib vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmkib aib en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 32 fF against about 5 fF of inverter input, with Rf near 46 kohm
xcgib aib gib sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrfib bib gib vss sky130_fd_pr__res_high_po w=0.35 l=50
* footer on vtrip, wide enough that at vddlo it barely limits the 0.5 um pull-down
xmhib hib vtrip vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* n:p 1:3 in every stage for equal edges at ss and -20 C
xmbibp bib gib vddlo vddlo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbibn bib gib hib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmzib bib en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmeibp eib bib vddlo vddlo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmeibn eib bib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* last stage drives about 15 fF of gate and wire
xmcibp cib eib vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcibn cib eib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* converter, cq
* pair at 15 uA/um at balance, L 0.15 (gm/ID 12.6, fT 40 GHz)
xmpqd dq qb_cml tq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpqo aq q_cml tq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 uA, three tail units
xmtq tq nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
* mirror at 10 uA/um (gm/ID 7.7), which keeps the diode above the pair's source at ss and 1.62 V
xmlqd dq dq vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmlqo aq dq vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmkq aq en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 32 fF against about 5 fF of inverter input, with Rf near 46 kohm
xcgq aq gq sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrfq bq gq vss sky130_fd_pr__res_high_po w=0.35 l=50
* footer on vtrip, wide enough that at vddlo it barely limits the 0.5 um pull-down
xmhq hq vtrip vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* n:p 1:3 in every stage for equal edges at ss and -20 C
xmbqp bq gq vddlo vddlo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbqn bq gq hq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmzq bq en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmeqp eq bq vddlo vddlo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmeqn eq bq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* last stage drives about 15 fF of gate and wire
xmcqp cq eq vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcqn cq eq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* converter, cqb
* pair at 15 uA/um at balance, L 0.15 (gm/ID 12.6, fT 40 GHz)
xmpqbd dqb q_cml tqb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpqbo aqb qb_cml tqb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 uA, three tail units
xmtqb tqb nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.2 ps=17.2
* mirror at 10 uA/um (gm/ID 7.7), which keeps the diode above the pair's source at ss and 1.62 V
xmlqbd dqb dqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmlqbo aqb dqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmkqb aqb en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 32 fF against about 5 fF of inverter input, with Rf near 46 kohm
xcgqb aqb gqb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrfqb bqb gqb vss sky130_fd_pr__res_high_po w=0.35 l=50
* footer on vtrip, wide enough that at vddlo it barely limits the 0.5 um pull-down
xmhqb hqb vtrip vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* n:p 1:3 in every stage for equal edges at ss and -20 C
xmbqbp bqb gqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbqbn bqb gqb hqb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmzqb bqb en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmeqbp eqb bqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmeqbn eqb bqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* last stage drives about 15 fF of gate and wire
xmcqbp cqb eqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcqbn cqb eqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* phases, drivers and duty loop
* reference mirror, 20 uA
* A copy of the divider half's diode at pbias; the series switch opens it with the enable.
xdmpm d_nbs pbias vddlo vddlo sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xdmpsw d_nb en_lob d_nbs vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 uA/um at L 1 (gm/ID 9, VGS 0.78 V), like the bias cell's xmref
xdmnd d_nb d_nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmnoff d_nb en_lob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* swing reference
* Four units like vblo's shift resistor and one of l 8.94, about 4.3 times it, so the swing tracks
* vblo's shift at every corner. 20 uA puts vref about 0.8 V below vddlo at tt.
xdrs1 vddlo d_rsm1 vss sky130_fd_pr__res_high_po w=1 l=28.2
xdrs2 d_rsm1 d_rsm2 vss sky130_fd_pr__res_high_po w=1 l=28.2
xdrs3 d_rsm2 d_rsm3 vss sky130_fd_pr__res_high_po w=1 l=28.2
xdrs4 d_rsm3 d_rsm4 vss sky130_fd_pr__res_high_po w=1 l=28.2
xdrs5 d_rsm4 d_vref vss sky130_fd_pr__res_high_po w=1 l=8.94
* replica of the follower, 10 um fingers like its own at 1 uA/um (weak inversion, VSG about 0.5 V)
xdmrep d_vgf d_vgf d_vref d_vref sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xdmsink d_vgf d_nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Hold vgf to vss. Through the follower's gate-to-body capacitance the rail otherwise lifted the gate
* with it, and the rail rose to 1.3 V within 10 ns.
xdcgf1 d_vgf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcgf2 d_vgf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmgfoff d_vgf en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower rail follower
* 1000 um at about 1.2 mA, the same density as the replica. The body is tied to the source in its own
* n-well, which keeps vgf above the sink's VDSAT at 1.62 V.
xdmfol vss d_vgf d_vlr d_vlr sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 nf=100 ad=290 as=290 pd=2058 ps=2058
* rail bypass, 9 pF to vddlo, so each edge's charge stays local
xdcrail1 d_vlr vddlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcrail2 d_vlr vddlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcrail3 d_vlr vddlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcrail4 d_vlr vddlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcrail5 d_vlr vddlo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdmrloff d_vlr en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase loip, starting on ci and ending on cqb
* The start signal is on the top of the stack and the end signal below it in every phase, so each
* input drives one pin of each kind.
* gate, 1 um PMOS and 2 um NMOS at 420 uA/um (VGS 1.8 V, L 0.15) into about 5 fF
xdmgsp_ip d_nx_ip ci vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmgep_ip d_nx_ip cqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmgsn_ip d_nx_ip ci d_na_ip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgen_ip d_na_ip cqb d_nt_ip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Trim the start edge with the footer. The fixed 0.5 um finger keeps the gate switching when vtrim
* is low, because a starved gate swallowed the 100 ps phase whole.
xdmgtn_ip d_nt_ip d_vtrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgfn_ip d_nt_ip vddlo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* enable gate, en_lo low holds px high and parks the output at vddlo
xdmep_ip d_px_ip d_nx_ip vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmeep_ip d_px_ip en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmen_ip d_px_ip d_nx_ip d_ne_ip vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmeen_ip d_ne_ip en_lo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* predrivers, fanout about 3
xdmi1p_ip d_pxb_ip d_px_ip vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmi1n_ip d_pxb_ip d_px_ip vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmi2p_ip d_py_ip d_pxb_ip vddlo vddlo sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdmi2n_ip d_py_ip d_pxb_ip vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-up drive, a strong PMOS so the pull-up turns off fast at the end of the phase
xdmppp_ip d_gp_ip d_py_ip vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmppn_ip d_gp_ip d_py_ip vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* rail-side drive, between vddlo and the rail
xdmpnp_ip d_gn_ip d_py_ip vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmpnn_ip d_gn_ip d_py_ip d_vlr d_vlr sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* last stage, 16 um PMOS at 124 uA/um (VSG 1.8 V, L 0.15), about 2 mA into 100 fF
xdmop_ip loip d_gp_ip vddlo vddlo sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* PMOS pull-down with its gate at vss, 48 uA/um at VSG 1.4 V in mid-edge. An NMOS to the rail has
* only Vs of gate drive (15 uA/um, 38 uA/um as lvt with its body tied), too weak for the load.
xdmod_ip loip d_py_ip d_vlr vddlo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* lvt NMOS onto the rail, in an isolated p-well with its body at vlr. It shares the fall and finishes
* the tail that the PMOS leaves as its VSG falls to the rail's level.
xdmon_ip loip d_gn_ip d_vlr d_vlr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* phase loqp, starting on cq and ending on ci
xdmgsp_qp d_nx_qp cq vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmgep_qp d_nx_qp ci vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmgsn_qp d_nx_qp cq d_na_qp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgen_qp d_na_qp ci d_nt_qp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgtn_qp d_nt_qp d_vtrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgfn_qp d_nt_qp vddlo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmep_qp d_px_qp d_nx_qp vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmeep_qp d_px_qp en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmen_qp d_px_qp d_nx_qp d_ne_qp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmeen_qp d_ne_qp en_lo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmi1p_qp d_pxb_qp d_px_qp vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmi1n_qp d_pxb_qp d_px_qp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmi2p_qp d_py_qp d_pxb_qp vddlo vddlo sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdmi2n_qp d_py_qp d_pxb_qp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdmppp_qp d_gp_qp d_py_qp vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmppn_qp d_gp_qp d_py_qp vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdmpnp_qp d_gn_qp d_py_qp vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmpnn_qp d_gn_qp d_py_qp d_vlr d_vlr sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmop_qp loqp d_gp_qp vddlo vddlo sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdmod_qp loqp d_py_qp d_vlr vddlo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xdmon_qp loqp d_gn_qp d_vlr d_vlr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* phase loin, starting on cib and ending on cq
xdmgsp_in d_nx_in cib vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmgep_in d_nx_in cq vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmgsn_in d_nx_in cib d_na_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgen_in d_na_in cq d_nt_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgtn_in d_nt_in d_vtrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgfn_in d_nt_in vddlo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmep_in d_px_in d_nx_in vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmeep_in d_px_in en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmen_in d_px_in d_nx_in d_ne_in vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmeen_in d_ne_in en_lo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmi1p_in d_pxb_in d_px_in vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmi1n_in d_pxb_in d_px_in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmi2p_in d_py_in d_pxb_in vddlo vddlo sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdmi2n_in d_py_in d_pxb_in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdmppp_in d_gp_in d_py_in vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmppn_in d_gp_in d_py_in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdmpnp_in d_gn_in d_py_in vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmpnn_in d_gn_in d_py_in d_vlr d_vlr sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmop_in loin d_gp_in vddlo vddlo sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdmod_in loin d_py_in d_vlr vddlo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xdmon_in loin d_gn_in d_vlr d_vlr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* phase loqn, starting on cqb and ending on cib
xdmgsp_qn d_nx_qn cqb vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmgep_qn d_nx_qn cib vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmgsn_qn d_nx_qn cqb d_na_qn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgen_qn d_na_qn cib d_nt_qn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgtn_qn d_nt_qn d_vtrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmgfn_qn d_nt_qn vddlo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmep_qn d_px_qn d_nx_qn vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmeep_qn d_px_qn en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmen_qn d_px_qn d_nx_qn d_ne_qn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmeen_qn d_ne_qn en_lo vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmi1p_qn d_pxb_qn d_px_qn vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmi1n_qn d_pxb_qn d_px_qn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmi2p_qn d_py_qn d_pxb_qn vddlo vddlo sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdmi2n_qn d_py_qn d_pxb_qn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdmppp_qn d_gp_qn d_py_qn vddlo vddlo sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmppn_qn d_gp_qn d_py_qn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdmpnp_qn d_gn_qn d_py_qn vddlo vddlo sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdmpnn_qn d_gn_qn d_py_qn d_vlr d_vlr sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmop_qn loqn d_gp_qn vddlo vddlo sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xdmod_qn loqn d_py_qn d_vlr vddlo sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xdmon_qn loqn d_gn_qn d_vlr d_vlr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* duty sense
* The mean of the four outputs sits a quarter of the swing above the rail at 25 % duty, so it is
* compared with a quarter tap across the actual rails. Units of about 67 kohm load the drivers little.
xdravg_ip loip d_vavg vss sky130_fd_pr__res_high_po w=1 l=200
xdravg_qp loqp d_vavg vss sky130_fd_pr__res_high_po w=1 l=200
xdravg_in loin d_vavg vss sky130_fd_pr__res_high_po w=1 l=200
xdravg_qn loqn d_vavg vss sky130_fd_pr__res_high_po w=1 l=200
xdrtap1 vddlo d_rtm1 vss sky130_fd_pr__res_high_po w=1 l=200
xdrtap2 d_rtm1 d_rtm2 vss sky130_fd_pr__res_high_po w=1 l=200
xdrtap3 d_rtm2 d_vtap vss sky130_fd_pr__res_high_po w=1 l=200
xdrtap4 d_vtap d_vlr vss sky130_fd_pr__res_high_po w=1 l=200
xdcavg d_vavg d_vlr sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdctap d_vtap d_vlr sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* duty integrator
* pair at 2.5 uA each, L 0.5 for matching (gm/ID about 20)
xdmta d_dl d_vtap d_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmtb d_vtrim d_vavg d_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt load, so vtrim balances near 1.3 V where the footer conducts. A standard PMOS at L 1 put it at
* 0.67 V and the phases never started.
xdmla d_dl d_dl vddlo vddlo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmlb d_vtrim d_dl vddlo vddlo sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA, half of xmnd
xdmtail d_tail d_nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcint d_vtrim vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xdmtoff d_vtrim en_lo vddlo vddlo sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vddlo decoupling
xdcd1 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcd2 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcd3 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdcd4 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* damped half
xdcd5 vddlo d_dmp5 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrdmp5 d_dmp5 vss vss sky130_fd_pr__res_high_po w=8 l=1
xdcd6 vddlo d_dmp6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrdmp6 d_dmp6 vss vss sky130_fd_pr__res_high_po w=8 l=1
xdcd7 vddlo d_dmp7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrdmp7 d_dmp7 vss vss sky130_fd_pr__res_high_po w=8 l=1
xdcd8 vddlo d_dmp8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdrdmp8 d_dmp8 vss vss sky130_fd_pr__res_high_po w=8 l=1

.ends lo_gen
