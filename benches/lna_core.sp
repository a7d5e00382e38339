Toubal LNA core transconductance, core alone, high gain
.include ../cells/lna_core.spice
.param vdd=1.8
.param lvss=0.2n rvss=0.05

* bias of the top level at tt, which each corner's params replace
.param vb=0.736 vb3=1.009 vbs=0.234

* supply on the die, ground return through its own bond
vsup vdd vss_chip {vdd}
lgnd vss_chip vgnd {lvss}
rgnd vgnd 0 {rvss}

* M1 gate at vb through 20 kohm, driven through a DC block
vvb vb vss_chip {vb}
rb vb g1 20k
vrf rf vss_chip dc 0 ac 1
crf rf g1 100p

* degeneration coil of the top level, 0.5 nH at a Q of 10 at 2.45 GHz
* The ammeter reads M1's current, since the extracted devices take other names.
vis s sc 0
lsd sc sr 0.5n
rsd sr vss_chip 0.77

* high gain: M2 on, the dump cascode, M4, its source switch and the bypass switches off
vipri vdd pri 0
rhgbf hgbf vss_chip 3.6k
rhgb4 hgb4 vss_chip 3.6k
rhgf hgf vdd 3.6k
rbp bp vss_chip 1k

* low-gain device at vb3, its source joined to the open switch through its degeneration
vvb3 vb3 vss_chip {vb3}
rb3 vb3 g3 20k
rdeg3 s3 s3x 44

* bypass switch channel at vbs, its gate and the shunt switch's drain held as in the top level
vvbs vbs vss_chip {vbs}
rbs1 vbs bs1 20k
rbs2 vbs bs2 20k
rbpg bpg vss_chip 20k
rbsh vb bsh 20k

xdut g1 s pri vdd g3 s3 s3x hgf hgbf hgb4 bsh bs1 bs2 bpg bp vdd vss_chip lna_core

.control
echo "lna_core: operating point"
op
let id_m1_ma = i(vis)*1e3
let id_m2_ma = i(vipri)*1e3

echo "lna_core: ac at 2.45 GHz"
ac lin 1 2.45g 2.45g
let gm_ms = 1e3*mag(i(vipri))/mag(v(g1) - v(vss_chip))

* print only from a sound bias state
* M1 must carry 2 to 8 mA around its 3.7 mA at tt, all of it through M2.
let id_m1 = op1.id_m1_ma
let id_m2 = op1.id_m2_ma
if (id_m1 > 2) & (id_m1 < 8) & (abs(id_m2 - id_m1) < 0.02*id_m1)
  print gm_ms id_m1 id_m2
else
  echo "lna_core: bias state wrong, M1 $&id_m1 mA, M2 $&id_m2 mA"
end
echo "lna_core: done"
.endc

.end
