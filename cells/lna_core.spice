* Toubal LNA core

.subckt lna_core g1 s pri dump g3 s3 s3x hgf hgbf hgb4 bsh bs1 bs2 bpg bp vdd vss

* input device
* 3.7 mA at tt, 9 uA/um, L 0.15 (gm/ID about 14), Cgg about 0.29 pF (replica bench)
* 10 um fingers like the vb replica's, since 5 um and 7 um and up fall in different model bins.
* Half as many fingers as at 5 um, each one more device in every whole-chain run of the extraction.
xm1 d1 g1 s vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* high-gain cascode
* 4.0 mA at 20 uA/um, L 0.15 (gm/ID 11.6); 20 um fingers, since every finger is one more
* device in each whole-chain run and the gate is bypassed outside the core
xm2 pri hgf d1 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8

* dump cascode, low gain
* Same as M2, so d1 sits at the same voltage in both ranges
xm2d dump hgbf d1 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8

* low-gain device
* 3.6 mA at 20 uA/um, L 0.15, 18 times the 10 um vb3 replica finger
xm3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=9 ad=52.2 as=52.2 pd=365.2 ps=365.2

* low-gain source switch
* It opens M3's source in high gain and bypass, so M3's gate bias never steps and never kicks g
* through Cc3. About 8 ohm on, counted in the degeneration.
xmsw3 s3x hgb4 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=5 ad=29 as=29 pd=203 ps=203

* low-gain cascode
* 3.6 mA at 30 uA/um, L 0.15
xm4 pri hgb4 d3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=6 ad=34.8 as=34.8 pd=243.5 ps=243.5

* bypass series switch
* Channel held near 0.25 V through large resistors on both sides; gate from bp through a large
* resistor so the gate follows the channel
xmbyp bs1 bpg bs2 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=5 ad=29 as=29 pd=203 ps=203

* bypass match shunt switch, at the shunt resistor's ground end
xmshb bsh bp vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=5 ad=29 as=29 pd=203 ps=203

* M1 gate hold in bypass
* One finger, so that its drain adds little to g in high gain
xmshg g1 bp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M3 drain lift in high gain
* It lifts d3 so that M3 has no channel loading g through Cc3 while its source switch is open.
xmpu3 vdd hgf d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna_core
