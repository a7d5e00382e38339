Toubal model bench, LNA large signal
.include setup.spice
.csparam gain_level={gain_range}

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* controls
vgr gr 0 {vdd*gain_range}
ven en 0 {vdd}

* RF tone at 2.455 GHz, amplitude set per run
vrf rfs 0 dc 0 sin(0 1m 2.455g)
rrf rfs rfin 50
cpad rfin 0 150f

* LO at rest
vlop los 0 dc 0
vlon lons 0 dc 0
rlop los lop 50
rlon lons lon 50

* baseband filter input
rbb ifp ifn 10k
cbbp ifp 0 0.5p
cbbn ifn 0 0.5p

xdut rfin lop lon ifp ifn gr en vdd_chip 0 toubal_rx

.save v(rfin) v(xdut.s1) v(xdut.s2)
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]

.control
set wr_vecnames

* pick source amplitudes, peak EMF in volts
* The first is small signal. The high range is close to cubic only up to about 45 mV at rfin, where
* its gain moves by under 0.03 dB at tt and by 0.05 to 0.45 dB at the other corners. The low range
* moves by 0.05 to 0.6 dB, mostly in compression. Figures are from this deck at each corner on the
* schematic, mixer core extracted.
if gain_level > 0.5
  set emfs = ( 0.002 0.08 0.10 0.12 )
else
  set emfs = ( 0.01 0.27 0.31 0.35 )
end

* run each amplitude
* The gain drifts after the tone starts with a time constant near 35 ns, so 50 ns of settling leaves
* at most about 0.01 dB (100 ns runs of this deck at tt, schematic). The record is 21 periods of f1,
* which is 4277 steps of 2 ps to within 0.03 ps.
set n = 1
set all_ok = 1
foreach emf $emfs
  echo "lna_large: transient at" $emf "V peak EMF"
  alter @vrf[sin] = [ 0 $emf 2.455g ]
  tran 2p 58.56n 0 5p

  * check the bias
  * Rectification raises M1's current with the input, so its upper bound holds on the first run only.
  * A failed measure keeps its old value, so both start at zero in every run.
  let iref_a = 0
  let id_m1_a = 0
  meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=58.554n
  meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=50n to=58.554n
  let iref_ua = iref_a*1e6
  let id_m1_ma = id_m1_a*1e3
  let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2)
  if $n = 1
    let bias_ok = bias_ok and (id_m1_ma lt 8)
    set iref_first = "$&iref_ua"
    set id_m1_first = "$&id_m1_ma"
  end
  echo "lna_large: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

  * write the record
  if bias_ok and $all_ok
    linearize v(rfin) v(xdut.s1) v(xdut.s2)
    let record_time = time[25000,29277]
    let rf_pin = v(rfin)[25000,29277]
    let sec_diff = v(xdut.s1)[25000,29277] - v(xdut.s2)[25000,29277]
    setscale record_time
    wrdata lna_{$n}.txt rf_pin sec_diff
  else
    set all_ok = 0
    break
  end
  let next = $n + 1
  set n = "$&next"
end

* print figures
if $all_ok
  let lna_records = $n - 1
  let iref_ua = $iref_first
  let id_m1_ma = $id_m1_first
  print lna_records iref_ua id_m1_ma
else
  echo "lna_large: error, bias state wrong, no figures printed"
end
echo "lna_large: done"
.endc

.end
