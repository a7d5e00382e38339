Toubal input match, all three ranges
.include ../cells/toubal_rx.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd_chip 0.2

* ground return through its own bond
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* controls
.param byp_level=0
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 {vdd*byp_level}

* RF port, 1 V AC behind 50 ohm
vrf rfs 0 dc 0 ac 1
rrf rfs rfin 50
cpad rfin vss_chip 150f

* LO held at rest, one 50 ohm source a phase
rloip loip 0 50
rloqp loqp 0 50
rloin loin 0 50
rloqn loqn 0 50

* baseband filter inputs, on the die
rbbi ifip ifin 10k
cbbip ifip vss_chip 0.5p
cbbin ifin vss_chip 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss_chip 0.5p
cbbqn ifqn vss_chip 0.5p

xdut rfin loip loqp loin loqn ifip ifin ifqp ifqn gr byp en vdd_chip vss_chip toubal_rx

* working state of the reference loop
.nodeset v(xdut.xbias.nref)=0.75 v(xdut.xbias.pg)={vdd-1.0}

.control
* check high-gain bias
echo "s11: high gain operating point"
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
let idd_ma = -i(vsup)*1e3
set hgop = $curplot
echo "s11: high gain iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* sweep high gain
* The 5 MHz grid holds 2.40 and 2.48 GHz, and the wide span finds the match minimum off band.
echo "s11: high gain ac"
ac lin 281 1.8g 3.2g
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let s11_db = db(2*v(rfin)/v(rfs) - 1)
set hgac = $curplot

* sweep the LNA gain, high gain
* The gain is from the source's EMF to the secondary. A balun that split into two modes would show two
* peaks from 1 to 4 GHz. Only local maxima above 1.5 GHz and within 12 dB of the highest count, because
* the supply's bond wire with the decoupling leaves a ripple near 1.05 GHz, which came within 12 dB at
* ff_cold before half of the decoupling was damped.
echo "s11: high gain LNA response, 1 to 4 GHz"
ac lin 301 1g 4g
let lna_gain = mag(v(xdut.s1) - v(xdut.s2))/mag(v(rfs))
let fghz = real(frequency)/1e9
let lna_peak_ghz = vecmax(fghz*(lna_gain eq vecmax(lna_gain)))
let lna_floor = vecmax(lna_gain)/4
let lna_peaks = 0
let k = 1
while k < length(lna_gain) - 1
  if fghz[k] > 1.5 and lna_gain[k] > lna_floor and lna_gain[k] > lna_gain[k-1] and lna_gain[k] > lna_gain[k+1]
    let lna_peaks = lna_peaks + 1
  end
  let k = k + 1
end

* take the in-band droop
* The 10 MHz grid holds 2.40 and 2.48 GHz, each as exactly one point.
let at240 = abs(fghz - 2.40) lt 1e-3
let at248 = abs(fghz - 2.48) lt 1e-3
let lna_band = (fghz gt 2.3999) and (fghz lt 2.4801)
let band_points_ok = (mean(at240)*length(at240) eq 1) and (mean(at248)*length(at248) eq 1) and (mean(lna_band)*length(lna_band) eq 9)
let lna_band_peak_db = db(vecmax(lna_gain*lna_band))
let lna_2g40_db = db(vecmax(lna_gain*at240))
let lna_2g48_db = db(vecmax(lna_gain*at248))
let lna_droop_db = lna_band_peak_db - lna_2g40_db
if lna_band_peak_db - lna_2g48_db > lna_droop_db
  let lna_droop_db = lna_band_peak_db - lna_2g48_db
end
set lnaac = $curplot

* check low-gain bias
echo "s11: low gain operating point"
alter vgr dc=0
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
let idd_ma = -i(vsup)*1e3
set lgop = $curplot
echo "s11: low gain iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* sweep low gain
echo "s11: low gain ac"
ac lin 281 1.8g 3.2g
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let s11_db = db(2*v(rfin)/v(rfs) - 1)
set lgac = $curplot

* check bypass bias
* The circuit is reloaded with byp high, so gr is back at its high level and must make no difference.
echo "s11: bypass operating point"
alterparam byp_level=1
reset
op
let iref_ua = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let id_m1_ma = @l.xdut.xls.lcoil[i]*1e3
let idd_ma = -i(vsup)*1e3
set bypop = $curplot
echo "s11: bypass iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma

* sweep bypass
echo "s11: bypass ac"
ac lin 281 1.8g 3.2g
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
let s11_db = db(2*v(rfin)/v(rfs) - 1)
set bypac = $curplot

* collect results
* Each ac reruns its own operating point, so its reference current must agree with the checked one.
setplot new
let freq = real({$hgac}.frequency)
let hg = {$hgac}.s11_db
let lg = {$lgac}.s11_db
let byp = {$bypac}.s11_db
let bias_ok = ({$hgop}.iref_ua gt 10) and ({$hgop}.iref_ua lt 40) and ({$hgop}.id_m1_ma gt 2) and ({$hgop}.id_m1_ma lt 10)
let bias_ok = bias_ok and ({$lgop}.iref_ua gt 10) and ({$lgop}.iref_ua lt 40) and ({$lgop}.id_m1_ma gt 2) and ({$lgop}.id_m1_ma lt 10)
let bias_ok = bias_ok and (abs({$hgac}.iref_ac - {$hgop}.iref_ua) lt 0.2) and (abs({$lgac}.iref_ac - {$lgop}.iref_ua) lt 0.2)
* M1 must be off in bypass
let bias_ok = bias_ok and ({$bypop}.iref_ua gt 10) and ({$bypop}.iref_ua lt 40) and ({$bypop}.id_m1_ma lt 0.01)
let bias_ok = bias_ok and (abs({$bypac}.iref_ac - {$bypop}.iref_ua) lt 0.2)
let iref_ua = {$hgop}.iref_ua
let id_m1_ma = {$hgop}.id_m1_ma

* find band maximum and best frequency
* Points outside 2.40 to 2.48 GHz are pushed to -1000 dB, so only band points can be the maximum.
let inband = (freq gt 2.3999e9) and (freq lt 2.4801e9)
let hg_max_db = vecmax(hg*inband - 1000*(1 - inband))
let lg_max_db = vecmax(lg*inband - 1000*(1 - inband))
let byp_max_db = vecmax(byp*inband - 1000*(1 - inband))
let hg_best_ghz = vecmax((hg eq vecmin(hg))*freq)/1e9
let lg_best_ghz = vecmax((lg eq vecmin(lg))*freq)/1e9
let hg_min_db = vecmin(hg)
let lna_peak_ghz = {$lnaac}.lna_peak_ghz
let lna_peaks = {$lnaac}.lna_peaks
let lna_band_peak_db = {$lnaac}.lna_band_peak_db
let lna_2g40_db = {$lnaac}.lna_2g40_db
let lna_2g48_db = {$lnaac}.lna_2g48_db
let lna_droop_db = {$lnaac}.lna_droop_db
let bias_ok = bias_ok and {$lnaac}.band_points_ok
let lg_min_db = vecmin(lg)
let byp_best_ghz = vecmax((byp eq vecmin(byp))*freq)/1e9
let byp_min_db = vecmin(byp)
let byp_id_m1_ma = {$bypop}.id_m1_ma
let hg_idd_ma = {$hgop}.idd_ma
let lg_idd_ma = {$lgop}.idd_ma
let byp_idd_ma = {$bypop}.idd_ma
wrdata s11.txt hg lg byp

* print figures
* A wrong bias state prints no figure, so the rows fail.
if bias_ok
  print hg_max_db lg_max_db hg_best_ghz lg_best_ghz hg_min_db lg_min_db iref_ua id_m1_ma
  print lna_peak_ghz lna_peaks
  print lna_band_peak_db lna_2g40_db lna_2g48_db lna_droop_db
  print byp_max_db byp_best_ghz byp_min_db byp_id_m1_ma
  print hg_idd_ma lg_idd_ma byp_idd_ma
  if (hg_best_ghz lt 1.81) or (hg_best_ghz gt 3.19) or (lg_best_ghz lt 1.81) or (lg_best_ghz gt 3.19)
    echo "s11: match minimum at the sweep edge, so the best frequency is only a bound"
  end
  if (byp_best_ghz lt 1.81) or (byp_best_ghz gt 3.19)
    echo "s11: bypass match minimum at the sweep edge, so its best frequency is only a bound"
  end
else
  echo "s11: FAILED, bias state wrong, ac operating point differs or band points missing, no figures printed"
end
echo "s11: done"
.endc

.end
