* Toubal receiver IP, front-end with its LO generator

.include coil_gate.spice
.include coil_degen.spice
.include balun.spice
.include lna_core.spice
.include lna.spice
.include mixer_core.spice
.include mixer_io.spice
.include bias.spice
.include lo_gen.spice

.subckt toubal rfin lo2p lo2n ifip ifin ifqp ifqn gr byp en lo_en vdd vddlo vss

* front-end
* The same blocks as toubal_rx, with the four LO nets and the reference's ilo sink taken to lo_gen
.include toubal_rx_blocks.spice

* LO generator
xlo lo2p lo2n loip loqp loin loqn ilo lo_en vddlo vss lo_gen

* vddlo decoupling, 12 x 1.8 pF MIM, half of it damped
* As on vdd, the bare half holds the drivers' edges and the damped half takes the Q out of the
* 1 nH bond's resonance with it.
xcl1 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl3 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl4 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl5 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl6 vddlo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl7 vddlo dml7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl8 vddlo dml8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl9 vddlo dml9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl10 vddlo dml10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl11 vddlo dml11 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl12 vddlo dml12 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrdml7 dml7 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml8 dml8 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml9 dml9 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml10 dml10 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml11 dml11 vss vss sky130_fd_pr__res_high_po w=8 l=1
xrdml12 dml12 vss vss sky130_fd_pr__res_high_po w=8 l=1

* wire loads to lo_gen
cw_lo2p lo2p vss 20f
cw_lo2n lo2n vss 20f
cw_ilo ilo vss 30f
.ends toubal
