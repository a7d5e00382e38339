Toubal mixer core conversion gain, core alone
.include ../cells/mixer_core.spice
.param vdd=1.8

* bias of the top level at tt, which each corner's params replace
.param vbmix=0.948 vblo=1.272 ibleed=0.62m
.param tlo=408.997955p fif=10meg
.param frf={1/tlo + fif}

vsup vdd 0 {vdd}

* RF from the balun secondary, 330 ohm differential, 10 mV peak each side
vcm cm 0 {vbmix}
vrfp rfp cm sin(0 10m {frf})
vrfn rfn cm sin(0 -10m {frf})
rsp rfp inp 165
rsn rfn inn 165

* LO at the quad gates, 0.39 V peak each side from 50 ohm
vlop los 0 pulse({vblo-0.39} {vblo+0.39} 0 60p 60p {(tlo-120p)/2} {tlo})
vlon lons 0 pulse({vblo+0.39} {vblo-0.39} 0 60p 60p {(tlo-120p)/2} {tlo})
rlop los lop_g 50
rlon lons lon_g 50

* PMOS bleed of the top level
ibp vdd csp {ibleed}
ibn vdd csn {ibleed}

* RL and CL as in mixer_io, and the baseband filter input
xrlp vdd ifp_c 0 sky130_fd_pr__res_high_po w=8 l=9.3
xrln vdd ifn_c 0 sky130_fd_pr__res_high_po w=8 l=9.3
xclp1 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp2 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp3 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp4 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp5 vdd ifp_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln1 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln2 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln3 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln4 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln5 vdd ifn_c sky130_fd_pr__cap_mim_m3_1 w=30 l=30
rbb ifp_c ifn_c 10k
cbbp ifp_c 0 0.5p
cbbn ifn_c 0 0.5p

xdut inp inn lop_g lon_g ifp_c ifn_c csp csn 0 mixer_core

.save v(vdd) v(ifp_c) v(ifn_c) v(csp) v(csn)

.control
echo "mixer_core: transient"
tran 2p 130n 0 5p

* put the record on the 2 ps grid
* linearize starts at zero, so point 15000 is exactly 30 ns.
linearize

* bias state over the record
meas tran vsupply avg v(vdd) from=30n to=130n
meas tran vifp avg v(ifp_c) from=30n to=130n
meas tran vifn avg v(ifn_c) from=30n to=130n
meas tran vcsp avg v(csp) from=30n to=130n
meas tran vcsn avg v(csn) from=30n to=130n
let rl = 430
let i_load_ma = 1e3*(2*vsupply - vifp - vifn)/(2*rl)
let cs_v = (vcsp + vcsn)/2

* correlate the IF with 10 MHz over one whole period, 30 to 130 ns
let t = time[15000,64999]
let vif = v(ifp_c)[15000,64999] - v(ifn_c)[15000,64999]
let wif = 2*pi*10e6
let in_phase = mean(vif*cos(wif*t))
let quadrature = mean(vif*sin(wif*t))
let if_amplitude = 2*sqrt(in_phase^2 + quadrature^2)
let gain_db = 20*log10(if_amplitude/20e-3)

* print only from a sound bias state
* The load current, taken through the nominal 430 ohm, must lie within 0.5 to 2 mA a side around
* the 1.07 mA of the top level at tt, and
* csp and csn must stay above 0.3 V so that M5 and M6 are saturated.
if (i_load_ma > 0.5) & (i_load_ma < 2) & (cs_v > 0.3)
  print gain_db i_load_ma cs_v
else
  echo "mixer_core: bias state wrong, load current $&i_load_ma mA, csp and csn $&cs_v V"
end
echo "mixer_core: done"
.endc

.end
