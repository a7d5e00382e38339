v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {toubal_rx.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -80 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} -140 -60 0 0 {name=l2 lab=loip}
C {lab_pin.sym} -140 -40 0 0 {name=l3 lab=loqp}
C {lab_pin.sym} -140 -20 0 0 {name=l4 lab=loin}
C {lab_pin.sym} -140 0 0 0 {name=l5 lab=loqn}
C {lab_pin.sym} 140 -40 0 1 {name=l6 lab=ifip}
C {lab_pin.sym} 140 -20 0 1 {name=l7 lab=ifin}
C {lab_pin.sym} 140 0 0 1 {name=l8 lab=ifqp}
C {lab_pin.sym} 140 20 0 1 {name=l9 lab=ifqn}
C {lab_pin.sym} -140 20 0 0 {name=l10 lab=gr}
C {lab_pin.sym} -140 40 0 0 {name=l11 lab=byp}
C {lab_pin.sym} -140 60 0 0 {name=l12 lab=en}
C {lab_pin.sym} 0 -120 0 0 {name=l13 lab=vdd_pin}
C {lab_pin.sym} 0 100 0 0 {name=l14 lab=vss}
C {code_shown.sym} -160 160 0 0 {name=stimulus only_toplevel=false value="* testbench stimulus
.include tb_kit.spice
.include ../../cells/toubal_rx.spice
.param vdd=1.8
.param tlo=\{1/2.44g\}
vsup vsrc 0 1.8
lbond vsrc vdd 1n
rbond_w vdd_pin vdd 0.2
lgnd vss vgnd 0.2n
rgnd vgnd 0 0.05
vgr gr 0 1.8
vbyp byp 0 0
ven en 0 1.8
vrf rfs 0 dc 0 sin(0 6.325m 2.46g)
rrf rfs rfin 50
cpad rfin vss 150f
vloip lis lism pulse(0 0.8 0 60p 60p \{tlo/4-60p\} \{tlo\})
vmeanip lism 0 pwl(0 0.2 1p 0)
vloqp lqs lqsm pulse(0 0.8 \{tlo/4\} 60p 60p \{tlo/4-60p\} \{tlo\})
vmeanqp lqsm 0 pwl(0 0.2 1p 0)
vloin lins linsm pulse(0 0.8 \{tlo/2\} 60p 60p \{tlo/4-60p\} \{tlo\})
vmeanin linsm 0 pwl(0 0.2 1p 0)
vloqn lqns lqnsm pulse(0 0.8 \{3*tlo/4\} 60p 60p \{tlo/4-60p\} \{tlo\})
vmeanqn lqnsm 0 pwl(0 0.2 1p 0)
rloip lis loip 50
rloqp lqs loqp 50
rloin lins loin 50
rloqn lqns loqn 50
rbbi ifip ifin 10k
cbbip ifip vss 0.5p
cbbin ifin vss 0.5p
rbbq ifqp ifqn 10k
cbbqp ifqp vss 0.5p
cbbqn ifqn vss 0.5p
.save v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vsup)
.control
set num_threads=1
set ngbehavior=hsa
set wr_vecnames
op
let isup_hg_ma = -i(vsup)*1e3
echo tb: isup_hg_ma = $&isup_hg_ma
alter vgr dc=0
op
let isup_lg_ma = -i(vsup)*1e3
echo tb: isup_lg_ma = $&isup_lg_ma
alter vbyp dc=1.8
op
let isup_byp_ma = -i(vsup)*1e3
echo tb: isup_byp_ma = $&isup_byp_ma
alter ven dc=0
op
let isup_off_ma = -i(vsup)*1e3
echo tb: isup_off_ma = $&isup_off_ma
reset
tran 2p 80n 0 5p
linearize v(rfin) v(ifip) v(ifin) v(ifqp) v(ifqn)
let record_time = time[15000,40000]
let rf_pin = v(rfin)[15000,40000]
let if_i = v(ifip)[15000,40000] - v(ifin)[15000,40000]
let if_q = v(ifqp)[15000,40000] - v(ifqn)[15000,40000]
setscale record_time
wrdata tb.txt rf_pin if_i if_q
echo tb: done
.endc"}
