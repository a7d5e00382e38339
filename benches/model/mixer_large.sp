Toubal model bench, mixer large signal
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

* RF current into the balun primary, amplitude set per run
* It drives the primary tank against vdd_chip, so the secondary shows the mixer its real impedance.
iinj vdd_chip xdut.pri dc 0 ac 1 sin(0 1u 2.455g)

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
* The quad sits at rest here, so the aim is close but not exact. The records give the real swing.
echo "mixer_large: ac at 2.455 GHz"
ac lin 1 2.455g 2.455g
let sec_ohm = mag(v(xdut.s1) - v(xdut.s2))
let iref_ac = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
set acplot = $curplot

* run each secondary swing, peak volts
* The first is small signal. The others compress the conversion gain by 0.14 to 1 dB over the corners
* (this deck at each corner, schematic, mixer core extracted).
* A 100 ns record holds 245.5 periods of 2.455 GHz, so each record is 200 ns long.
set n = 1
set all_ok = 1
foreach aim 0.02 0.15 0.25
  let inj_a = $aim/{$acplot}.sec_ohm
  echo "mixer_large: transient aimed at" $aim "V on the secondary," $&inj_a "A injected"
  alter @iinj[sin] = [ 0 $&inj_a 2.455g ]
  tran 2p 250n 0 5p

  * check the bias
  * A failed measure keeps its old value, so both start at zero in every run.
  let iref_a = 0
  let id_m1_a = 0
  meas tran iref_a avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
  meas tran id_m1_a avg @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] from=50n to=250n
  let iref_ua = iref_a*1e6
  let id_m1_ma = id_m1_a*1e3
  let bias_ok = (iref_ua gt 12) and (iref_ua lt 30) and (id_m1_ma gt 2) and (id_m1_ma lt 8)
  let bias_ok = bias_ok and (abs({$acplot}.iref_ac - iref_ua) lt 0.5)
  echo "mixer_large: iref (uA)" $&iref_ua "M1 (mA)" $&id_m1_ma
  if $n = 1
    set iref_first = "$&iref_ua"
    set id_m1_first = "$&id_m1_ma"
  end

  * write the record on the 2 ps grid, 50 to 250 ns
  if bias_ok and $all_ok
    linearize v(xdut.s1) v(xdut.s2) v(ifp) v(ifn)
    let record_time = time[25000,125000]
    let sec_diff = v(xdut.s1)[25000,125000] - v(xdut.s2)[25000,125000]
    let if_diff = v(ifp)[25000,125000] - v(ifn)[25000,125000]
    setscale record_time
    wrdata mixer_{$n}.txt sec_diff if_diff
  else
    set all_ok = 0
    break
  end
  set aim_{$n} = $aim
  let next = $n + 1
  set n = "$&next"
end

* print figures
if $all_ok
  let mixer_records = $n - 1
  let iref_ua = $iref_first
  let id_m1_ma = $id_m1_first
  let sec_aim_1_v = $aim_1
  let sec_aim_2_v = $aim_2
  let sec_aim_3_v = $aim_3
  print mixer_records iref_ua id_m1_ma
  print sec_aim_1_v sec_aim_2_v sec_aim_3_v
else
  echo "mixer_large: error, bias state wrong, no figures printed"
end
echo "mixer_large: done"
.endc

.end
