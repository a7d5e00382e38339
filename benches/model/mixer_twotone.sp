Toubal model bench, mixer two tones
.include setup.spice

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF input terminated, no tone
rrf rfin 0 50
cpad rfin 0 150f

* RF currents into the balun primary, 2.455 and 2.4575 GHz
* They drive the primary tank against vdd_chip, so the secondary shows the mixer its real impedance.
iinj1 vdd_chip xdut.pri dc 0 ac 1 sin(0 1u 2.455g)
iinj2 vdd_chip xdut.pri dc 0 sin(0 1u 2.4575g)

* LO at exactly 2.445 GHz
vlop los 0 pulse(-0.4 0.4 0 60p 60p 144.4989775p 408.997955p)
vlon lons 0 pulse(0.4 -0.4 0 60p 60p 144.4989775p 408.997955p)
rlop los lop 50
rlon lons lon 50

* baseband filter input
rbb ifp ifn 10k
cbbp ifp 0 0.5p
cbbn ifn 0 0.5p

xdut rfin lop lon ifp ifn gr en vdd_chip 0 toubal_rx

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.save v(xdut.s1) v(xdut.s2) v(ifp) v(ifn)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]

.control
set wr_vecnames

* find the secondary's response to the injected current
* The quad sits at rest here, so the aim is close but not exact. The record gives the real swing.
echo "mixer_twotone: ac at 2.455 GHz"
ac lin 1 2.455g 2.455g
let sec_ohm = mag(v(xdut.s1) - v(xdut.s2))
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set acplot = $curplot

* aim each tone at 40 mV peak on the secondary
* That is about twice the secondary's tones at -40 dBm in high gain, so IM3 stands about 55 dB
* under the tones, far above the transient's floor and still rising 3 dB/dB.
let sec_aim_v = 0.04
let inj_a = sec_aim_v/sec_ohm
alter @iinj1[sin] = [ 0 $&inj_a 2.455g ]
alter @iinj2[sin] = [ 0 $&inj_a 2.4575g ]
echo "mixer_twotone: transient," $&inj_a "A a tone, 50 ns settling and a 400 ns record"
tran 2p 450n 0 5p

* check the bias
let iref_a = 0
let id_m1_a = 0
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=450n
meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=50n to=450n
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2) and (id_m1_ma lt 8)
let bias_ok = bias_ok and (abs({$acplot}.iref_ac - iref_ua) lt 0.5)
echo "mixer_twotone: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* write the record on the 2 ps grid, 50 to 450 ns
if bias_ok
  let sec_aim_v = {$acplot}.sec_aim_v
  print iref_ua id_m1_ma sec_aim_v
  linearize v(xdut.s1) v(xdut.s2) v(ifp) v(ifn)
  let record_time = time[25000,225000]
  let sec_diff = v(xdut.s1)[25000,225000] - v(xdut.s2)[25000,225000]
  let if_diff = v(ifp)[25000,225000] - v(ifn)[25000,225000]
  setscale record_time
  wrdata mixer_twotone.txt sec_diff if_diff
else
  echo "mixer_twotone: error, bias state wrong, no record written"
end
echo "mixer_twotone: done"
.endc

.end
