Toubal model bench, mixer small signal
.include setup.spice

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF source quiet
rrf rfin 0 50
cpad rfin 0 150f

* LO at rest
vlop los 0 dc 0
vlon lons 0 dc 0
rlop los lop 50
rlon lons lon 50

* IF test currents, no baseband load
* Both sides are driven in phase, so each quad pair only cascodes M5 or M6 and each side shows its own
* load, as it does behind the ON device while the LO switches. Driven in antiphase with the LO at
* rest, both devices of a pair conduct between the sides and the figure falls from 425 to 362 ohm at
* tt (this deck, schematic, mixer core extracted).
iifp 0 ifp dc 0 ac 1
iifn 0 ifn dc 0 ac 1

xdut rfin lop lon ifp ifn gr en vdd_chip 0 toubal_rx

* quad monitor fingers
* The mixer core is its extraction, whose devices are one per finger under other names, so gm/ID is
* read from 5 um fingers of the deck's own. Every terminal is a buffered copy of the core's node, so
* each sits at exactly a quad finger's bias and loads nothing.
ecsp mon_csp 0 xdut.csp 0 1
ecsn mon_csn 0 xdut.csn 0 1
eclop mon_lop 0 xdut.lop_g 0 1
eclon mon_lon 0 xdut.lon_g 0 1
ecifp mon_ifp 0 xdut.ifp_c 0 1
ecifn mon_ifn 0 xdut.ifn_c 0 1
xmon7 mon_ifp mon_lop mon_csp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon8 mon_ifn mon_lon mon_csp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon9 mon_ifp mon_lon mon_csn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmon10 mon_ifn mon_lop mon_csn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.control
* check bias
echo "mixer_small: operating point"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
let if_dc_v = v(ifp)
echo "mixer_small: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* take the switch voltage at the LO crossing
* vsw is 2/(gm/ID), averaged over the four monitor fingers, which all sit at the crossing.
let gm_id = @m.xmon7.msky130_fd_pr__nfet_01v8[gm]/@m.xmon7.msky130_fd_pr__nfet_01v8[id]
let gm_id = gm_id + @m.xmon8.msky130_fd_pr__nfet_01v8[gm]/@m.xmon8.msky130_fd_pr__nfet_01v8[id]
let gm_id = gm_id + @m.xmon9.msky130_fd_pr__nfet_01v8[gm]/@m.xmon9.msky130_fd_pr__nfet_01v8[id]
let gm_id = gm_id + @m.xmon10.msky130_fd_pr__nfet_01v8[gm]/@m.xmon10.msky130_fd_pr__nfet_01v8[id]
let vsw_v = 8/gm_id
let quad_ua = @m.xmon7.msky130_fd_pr__nfet_01v8[id]*1e6
set opplot = $curplot

* run the IF output admittance at 10 MHz
echo "mixer_small: ac at 10 MHz"
ac lin 1 10meg 10meg
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let y_out = 1/v(ifp)
let rl_ohm = 1/real(y_out)
let cl_pf = imag(y_out)/(2*3.14159265358979*10e6)*1e12
let side_err = abs(v(ifn)/v(ifp) - 1)
set acplot = $curplot

* check bias
* The ac run redoes its own operating point, so its reference current must agree with the checked one.
setplot new
let iref_ua = {$opplot}.iref_ua
let id_m1_ma = {$opplot}.id_m1_ma
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2) and (id_m1_ma lt 8)
let bias_ok = bias_ok and (abs({$acplot}.iref_ac - iref_ua) lt 0.2)
let bias_ok = bias_ok and ({$opplot}.quad_ua gt 20) and ({$acplot}.side_err lt 0.01)
let rl_ohm = {$acplot}.rl_ohm
let cl_pf = {$acplot}.cl_pf
let vsw_v = {$opplot}.vsw_v
let if_dc_v = {$opplot}.if_dc_v

* print figures
if bias_ok
  print rl_ohm cl_pf vsw_v if_dc_v iref_ua id_m1_ma
else
  echo "mixer_small: error, bias state wrong, quad off or IF sides unequal, no figures printed"
end
echo "mixer_small: done"
.endc

.end
