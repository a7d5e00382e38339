Toubal model bench, whole front-end single tone
.include setup.spice

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls, high gain
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF tone at 2.455 GHz, -40 dBm available from 50 ohm
vrf rfs 0 dc 0 sin(0 {sqrt(400*pwr(10, -7))} 2.455g)
rrf rfs rfin 50
cpad rfin 0 150f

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

.save v(rfin) v(ifp) v(ifn)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]

.control
set wr_vecnames

* run the transient
echo "chain_tone: transient, 50 ns settling and a 200 ns record"
tran 2p 250n 0 5p

* check the bias
* A failed measure leaves its vector at zero, so the bias check fails.
let iref_a = 0
let id_m1_a = 0
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
let iref_ua = iref_a*1e6
let id_m1_ma = id_m1_a*1e3
let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2) and (id_m1_ma lt 8)

* write the record on the 2 ps grid, 50 to 250 ns
* A 100 ns record holds 245.5 periods of 2.455 GHz, so the record is 200 ns long.
if bias_ok
  print iref_ua id_m1_ma
  linearize v(rfin) v(ifp) v(ifn)
  let record_time = time[25000,125000]
  let rf_pin = v(rfin)[25000,125000]
  let if_diff = v(ifp)[25000,125000] - v(ifn)[25000,125000]
  setscale record_time
  wrdata chain.txt rf_pin if_diff
else
  echo "chain_tone: error, bias state wrong, no record written"
  echo "chain_tone: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma
end
echo "chain_tone: done"
.endc

.end
