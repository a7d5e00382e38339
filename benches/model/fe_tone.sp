Toubal front-end model, single tone
.include setup.spice
.include model_card.spice

* supply through the bond wire
vsup vsrc 0 {vdd}
lbond vsrc vbond 1n
rbond vbond vdd 0.2

* gain range
vgr gr 0 {vdd*gain_range}

* RF tone at 2.455 GHz, -40 dBm available from 50 ohm
vrf rfs 0 dc 0 sin(0 6.325m 2.455g)
rrf rfs rfin 50
cpad rfin 0 150f

* LO at exactly 2.445 GHz, 0.4 V peak each side
* The period is given to the attosecond, so every IF tone falls on its bin.
vlop los 0 pulse(-0.4 0.4 0 60p 60p 144.4989775p 408.997955p)
vlon lons 0 pulse(0.4 -0.4 0 60p 60p 144.4989775p 408.997955p)
rlop los lop 50
rlon lons lon 50

* baseband filter input
rbb ifp ifn 10k
cbbp ifp 0 0.5p
cbbn ifn 0 0.5p

nfe rfin lop lon gr ifp ifn vdd 0 toubal_fe_fit

.control
set wr_vecnames

* run the transient
* Steps are held to 2 ps. At 5 ps the IF tone came out 0.02 dB low, because the
* mixer's product of RF and LO edges is sampled too coarsely.
echo "fe_tone: transient, 50 ns settling and a 200 ns record"
tran 2p 250n 0 2p

* write the record on the 2 ps grid, 50 to 250 ns
* linearize starts at zero, so point 25000 is exactly 50 ns. The record is 200 ns long,
* because 100 ns holds 245.5 periods of 2.455 GHz.
linearize v(rfin) v(ifp) v(ifn)
let record_time = time[25000,125000]
let rf_pin = v(rfin)[25000,125000]
let if_diff = v(ifp)[25000,125000] - v(ifn)[25000,125000]
setscale record_time
wrdata fe_tone.txt rf_pin if_diff
echo "fe_tone: done"
.endc

.end
