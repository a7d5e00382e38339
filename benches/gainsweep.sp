Toubal conversion gain at one RF frequency, both ranges
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param rf_hz=2.45e9

* LO 5 MHz below the tone
* The period comes from rf_hz at full precision, so the IF lands on exactly 5 MHz and the
* 200 ns record holds whole periods of every tone when rf_hz is a multiple of 5 MHz.
.param lo_period={1/(rf_hz - 5e6)}
.param lo_width={lo_period/2 - 60e-12}

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls
vgr gr 0 {vdd}
ven en 0 {vdd}

* RF tone, -40 dBm available from 50 ohm
vrf rfs 0 dc 0 sin(0 6.325m {rf_hz})
rrf rfs rfin 50
cpad rfin 0 150f

* LO trapezoid, 0.4 V peak each side
vlop los 0 pulse(-0.4 0.4 0 60p 60p {lo_width} {lo_period})
vlon lons 0 pulse(0.4 -0.4 0 60p 60p {lo_width} {lo_period})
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

* run high gain
echo "gainsweep: high gain transient"
tran 2p 250n 0 5p
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
let hg_iref_ua = iref_a*1e6
let hg_id_m1_ma = id_m1_a*1e3
let hg_bias_ok = (hg_iref_ua gt 12) and (hg_iref_ua lt 30) and (hg_id_m1_ma gt 2) and (hg_id_m1_ma lt 8)

* write the high-gain record, 50 to 250 ns
* linearize starts at zero, so point 25000 is exactly 50 ns.
if hg_bias_ok
  print hg_iref_ua hg_id_m1_ma
  linearize v(rfin) v(ifp) v(ifn)
  let record_time = time[25000,125000]
  let rf_pin = v(rfin)[25000,125000]
  let if_diff = v(ifp)[25000,125000] - v(ifn)[25000,125000]
  setscale record_time
  wrdata hg.txt rf_pin if_diff
else
  echo "gainsweep: error, high-gain bias state wrong, no record written"
  echo "gainsweep: iref (uA)" $&hg_iref_ua "M1 (mA)" $&hg_id_m1_ma
end

* run low gain
* The measures are cleared first, because a failed measure keeps its old value.
echo "gainsweep: low gain transient"
alter vgr dc=0
tran 2p 250n 0 5p
let iref_a = 0
let id_m1_a = 0
meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
let lg_iref_ua = iref_a*1e6
let lg_id_m1_ma = id_m1_a*1e3
let lg_bias_ok = (lg_iref_ua gt 12) and (lg_iref_ua lt 30) and (lg_id_m1_ma gt 2) and (lg_id_m1_ma lt 8)

* write the low-gain record
if lg_bias_ok
  print lg_iref_ua lg_id_m1_ma
  linearize v(rfin) v(ifp) v(ifn)
  let record_time = time[25000,125000]
  let rf_pin = v(rfin)[25000,125000]
  let if_diff = v(ifp)[25000,125000] - v(ifn)[25000,125000]
  setscale record_time
  wrdata lg.txt rf_pin if_diff
else
  echo "gainsweep: error, low-gain bias state wrong, no record written"
  echo "gainsweep: iref (uA)" $&lg_iref_ua "M1 (mA)" $&lg_id_m1_ma
end
echo "gainsweep: done"
.endc

.end
