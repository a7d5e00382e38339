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

.ends lo_gen
