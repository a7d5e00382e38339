Toubal balun ratio sweep, high gain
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
vgr gr 0 {vdd}
ven en 0 {vdd}
vbyp byp 0 0

* RF source
vrf rfs 0 dc 0 ac 1
rrf rfs rfin 50
cpad rfin vss_chip 150f

* LO held at rest, one 50 ohm source a phase
rloip loip 0 50
rloqp loqp 0 50
rloin loin 0 50
rloqn loqn 0 50

* second drive, across the secondary
* The four-phase core is symmetric between its csp and csn halves, so no LO drive reaches the
* primary. A current into the secondary, off in the RF run, drives the primary through the balun
* with little voltage on M1's gate.
isec xdut.s1 xdut.s2 dc 0 ac 0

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

.save v(rfin) v(vdd_chip) v(xdut.g) v(xdut.pri) v(xdut.s1) v(xdut.s2) v(xdut.vbmix)
.save l.xdut.xbal.lpri#branch l.xdut.xbal.lsa#branch l.xdut.xbal.lsb#branch
.save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @l.xdut.xls.lcoil[i]
.save @m.xmon1.msky130_fd_pr__nfet_01v8[gm]

* M1 monitor finger
* The LNA core may be its extraction, one device a finger under other names, so M1's gm is read
* from a 5 um finger of the bench's own whose terminals are buffered copies of M1's, times 80.
ecg1 mon_g1 0 xdut.g1 vss_chip 1
ecs mon_s 0 xdut.s vss_chip 1
ecd1 mon_d1 0 xdut.xlnacore.d1 vss_chip 1
xmon1 mon_d1 mon_g1 mon_s 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
* set the sweep
* n1/n2 runs from 0.30 to 1.20 in 14 geometric steps, wide enough to hold both the gain peak and
* the balun's least-loss ratio. The design point (cell defaults) is run first on its own.
let npts = 14
let ratio_start = 0.3
let ratio_stop = 1.2
let ntune = 5

* C2 width at the design point, the default of mixer_io's c2w
let c2w_0 = 16.6
let fcheck = 2.44e9
let w = 2*pi*fcheck

* make the vectors that outlast the analyses
* Vectors made before the first analysis live in the const plot, which every later plot can read.
* Measured values start at -1 or -1000, so a statement that fails leaves a value the checks reject.
let ratio_v = vector(npts)
let l2_v = vector(npts)
let c2w_v = vector(npts)
let c2_v = vector(npts)
let gain_v = vector(npts)*0 - 1000
let eff_v = vector(npts)*0 - 1
let fmode_v = vector(npts)*0 - 1
let ok_v = vector(npts)*0
let k = 0
let it = 0
let l2_now = 0
let c2w_now = 0
let c2tot = 0
let c2tot_last = 0
let fmode = -1
let fmode_last = -1
let ok_mode = 0
let ok_op = 0
let iref_tran = -1
let id_tran = -1
let iref_op = -1
let id_op = -1
let gm1 = -1
let ifc = 100
let l1 = -1
let rs1 = -1
let l2_0 = -1
let l2w = -1
let mss = -1
let rs2 = -1
let rd1 = -1
let c1 = -1
let c2_0 = -1
let cw_pri = -1
let vg_a = 0
let vp_a = 0
let vc_a = 0
let ip_a = 0
let vd_a = 0
let isec_a = 0
let gain0 = -1
let gain_gate0 = -1
let fmode0 = -1
let r1 = -1
let r2 = -1
let cpar2 = 0
let c2tot0 = -1
let ratio_formula = -1
let ratio_design = -1
let freq_ok = 0
let design_good = 0
let all_good = 0

* settle the bias by transient
echo "ratio: bias transient 3 us"
tran 5n 3u
linearize
let win = time ge 2e-6
let iref_tran = mean(@m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*win)/mean(win)
let id_tran = mean(@l.xdut.xls.lcoil[i]*win)/mean(win)
if (iref_tran gt 0) & (id_tran gt 0)
  let iref_ua = iref_tran*1e6
  let id_m1_ma = id_tran*1e3
  print iref_ua id_m1_ma
else
  echo "ratio: error, no bias currents from the transient"
end

* check the operating point against the transient
* Every AC run starts from its own operating point, so the op is checked here and at each sweep point.
echo "ratio: design point"
op
let iref_op = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let id_op = @l.xdut.xls.lcoil[i]
let gm1 = 80*@m.xmon1.msky130_fd_pr__nfet_01v8[gm]
echo "ratio: op iref and M1 current" $&iref_op $&id_op

* read element values at the design point
* ngspice reports a coupling element's mutual inductance, not k, once the circuit is set up.
let l1 = @l.xdut.xbal.lpri[inductance]
let rs1 = @r.xdut.xbal.rpri[resistance]
let l2_0 = 4*@l.xdut.xbal.lsa[inductance]
let mss = @k.xdut.xbal.kss[coefficient]
let l2w = @l.xdut.xbal.lsa[inductance] + @l.xdut.xbal.lsb[inductance] + 2*mss
let rs2 = @r.xdut.xbal.rsa[resistance] + @r.xdut.xbal.rsb[resistance]
let rd1 = @r.xdut.xlna.xrd1.rhead[resistance] + @r.xdut.xlna.xrd1.rbody[resistance]
let c1 = @c.xdut.xlna.xc1.c1[capacitance]
let c2_0 = @c.xdut.xio.xc2.c1[capacitance]
let cw_pri = @c.xdut.cw_pri[capacitance]
let ratio_design = sqrt(l1/l2_0)

* run the design point with RF drive
ac lin 201 1.44g 3.44g
let freq_ok = abs(real(frequency[ifc])/fcheck - 1) lt 1e-6
let vg_a = v(xdut.g)[ifc]
let vp_a = v(xdut.pri)[ifc]
let vc_a = v(vdd_chip)[ifc]
let ip_a = l.xdut.xbal.lpri#branch[ifc]
let vd_a = v(xdut.s1)[ifc] - v(xdut.s2)[ifc]
let isec_a = (-l.xdut.xbal.lsa#branch[ifc] - l.xdut.xbal.lsb#branch[ifc])/2
let gain0 = abs(vd_a/v(rfin)[ifc])
let gain_gate0 = abs(vd_a/vg_a)

* find the mode on the gate-referred response
* The peak is refined by a parabola through the three highest points in dB.
let ggate = db((v(xdut.s1) - v(xdut.s2))/v(xdut.g))
let atpk = ggate ge vecmax(ggate)
let ipk = mean(vector(length(ggate))*atpk)/mean(atpk)
if (ipk gt 0) & (ipk lt length(ggate) - 1)
  let ga = ggate[ipk - 1]
  let gb = ggate[ipk]
  let gc = ggate[ipk + 1]
  let fmode0 = real(frequency[ipk]) + 0.5*(ga - gc)/(ga - 2*gb + gc)*real(frequency[1] - frequency[0])
end

* run the design point with the secondary drive
* The two runs together separate the cascode's output admittance from its transconductance.
alter vrf acmag=0
alter isec acmag=1e-3
ac lin 201 1.44g 3.44g
let vg_b = v(xdut.g)[ifc]
let vp_b = v(xdut.pri)[ifc]
let vc_b = v(vdd_chip)[ifc]
let ip_b = l.xdut.xbal.lpri#branch[ifc]
alter vrf acmag=1
alter isec acmag=0

* find the loaded R1 and R2
* R1 is Rd1, the primary coil's parallel loss and the real part of the cascode output admittance
* y22, solved from i_dev = -(y21 v(g) + y22 v(pri)) in the two runs. i_dev, the current from M2 and
* M4 into pri, follows by KCL from the coil current and Rd1, C1 and cw_pri. The kit's MIM is lossless.
* R2 is the secondary coil's parallel loss with the real part of the whole load across s1 and s2
* (C2, Rd2, mixer gates, wires), taken from the coil currents and v(s1) - v(s2) in the RF run.
let idev_a = ip_a + (vp_a - vc_a)*(1/rd1 + j(w*c1)) + j(w*cw_pri)*vp_a
let idev_b = ip_b + (vp_b - vc_b)*(1/rd1 + j(w*c1)) + j(w*cw_pri)*vp_b
let y22 = (vg_b*idev_a - vg_a*idev_b)/(vg_a*vp_b - vg_b*vp_a)
let rp1 = (rs1^2 + (w*l1)^2)/rs1
let r1 = 1/(1/rd1 + 1/rp1 + real(y22))
let yload2 = isec_a/vd_a
let rp2 = (rs2^2 + (w*l2w)^2)/rs2
let r2 = 1/(1/rp2 + real(yload2))
let cpar2 = imag(yload2)/w - c2_0
let c2tot0 = c2_0 + cpar2
let ratio_formula = sqrt(r1/r2)

* check the design point
* The cascode's output conductance may be slightly negative: at ss_hot, with the LNA core extracted,
* real(y22) is -57 uS, a -17.5 kohm shunt on a 100 ohm R1 (cause not traced further). It is
* taken as it is into R1, and the point fails only if it cancels more than a tenth of R1's conductance.
let op_good = (abs(iref_op/iref_tran - 1) lt 0.02) & (abs(id_op/id_tran - 1) lt 0.02) & (iref_tran gt 0)
let design_good = op_good & freq_ok & (fmode0 gt 0) & (mss gt 0) & (mss lt 1.0001*l2_0/4) & (real(y22)*r1 gt -0.1) & (real(yload2) gt 0) & (r1 gt 0) & (r2 gt 0) & (c2tot0 gt 0) & (gain0 gt 0)

* print the design point
if design_good
  let rd1_ohm = rd1
  let rp1_ohm = rp1
  let rout2_ohm = 1/real(y22)
  let r1_ohm = r1
  let rp2_ohm = rp2
  let rload2_ohm = 1/real(yload2)
  let r2_ohm = r2
  let cpar2_ff = cpar2*1e15
  let gm1_ms = gm1*1e3
  let zt_ohm = abs(vd_a/idev_a)
  let zt_formula_ohm = 0.5*sqrt(r1*r2)
  let gain_db = 20*log10(gain0)
  let gain_gate_db = 20*log10(gain_gate0)
  let gain_formula_db = 20*log10(0.5*gm1*sqrt(r1*r2))
  let fmode_design_ghz = fmode0/1e9
  print ratio_design rd1_ohm rp1_ohm rout2_ohm r1_ohm rp2_ohm rload2_ohm r2_ohm cpar2_ff
  print gm1_ms zt_ohm zt_formula_ohm gain_db gain_gate_db gain_formula_db fmode_design_ghz
else
  echo "ratio: error, the design point failed its checks (operating point, element values or 2.44 GHz point)"
end

* sweep L2 with C2 retuned
* At each ratio the secondary's whole capacitance (C2 plus cpar2) starts at its 1/L2 scaling and is
* then trimmed by secant steps on ln f against ln C until the gate-referred peak sits at 2.44 GHz.
* C1, Rd1 and Rd2 stay as drawn. The MIM side is sized with the kit's 0.15 um edge bias.
let k = 0
while k < npts
  let ratio_v[k] = ratio_start*(ratio_stop/ratio_start)^(k/(npts - 1))
  let l2_now = l1/ratio_v[k]^2
  let c2tot = c2tot0*l2_0/l2_now
  let fmode = -1
  let fmode_last = -1
  let ok_mode = 0
  let ok_op = 0
  let it = 0
  while it < ntune
    let c2w_now = (c2w_0 + 0.15)*sqrt((c2tot - cpar2)/c2_0) - 0.15
    alterparam balun l2 = $&l2_now
    alterparam mixer_io c2w = $&c2w_now
    reset
    op
    * A failed op must leave ok_op at 0, not at the last point's value.
    let ok_op = 0
    let ok_op = (abs(@m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]/iref_tran - 1) lt 0.02) & (abs(@l.xdut.xls.lcoil[i]/id_tran - 1) lt 0.02)
    let c2_v[k] = @c.xdut.xio.xc2.c1[capacitance]
    ac lin 201 1.44g 3.44g
    let ggate = db((v(xdut.s1) - v(xdut.s2))/v(xdut.g))
    let atpk = ggate ge vecmax(ggate)
    let ipk = mean(vector(length(ggate))*atpk)/mean(atpk)
    let ok_mode = (ipk gt 0) & (ipk lt length(ggate) - 1)
    if ok_mode
      let ga = ggate[ipk - 1]
      let gb = ggate[ipk]
      let gc = ggate[ipk + 1]
      let fmode = real(frequency[ipk]) + 0.5*(ga - gc)/(ga - 2*gb + gc)*real(frequency[1] - frequency[0])
    else
      let fmode = real(frequency[ipk])
    end
    let slope = -0.5
    if it gt 0
      let slope = ln(fmode/fmode_last)/ln(c2tot/c2tot_last)
    end
    if slope gt -0.05
      let slope = -0.5
    end
    let c2tot_last = c2tot
    let fmode_last = fmode
    if it lt ntune - 1
      let c2tot = c2tot*exp(ln(fcheck/fmode)/slope)
    end
    let it = it + 1
  end
  let fmode_v[k] = fmode

  * take gain and balun efficiency at 2.44 GHz
  * Efficiency is the power out of all three secondary terminals over the power into the primary
  * winding, so it counts the coil losses only.
  let gain_v[k] = db((v(xdut.s1)[ifc] - v(xdut.s2)[ifc])/v(rfin)[ifc])
  let vpri = v(xdut.pri)[ifc] - v(vdd_chip)[ifc]
  let ipri = l.xdut.xbal.lpri#branch[ifc]
  let isa = l.xdut.xbal.lsa#branch[ifc]
  let isb = l.xdut.xbal.lsb#branch[ifc]
  let vs1 = v(xdut.s1)[ifc]
  let vs2 = v(xdut.s2)[ifc]
  let vct = v(xdut.vbmix)[ifc]
  let pin = real(vpri)*real(ipri) + imag(vpri)*imag(ipri)
  let pout = -(real(vs1)*real(isa) + imag(vs1)*imag(isa)) + real(vs2)*real(isb) + imag(vs2)*imag(isb) + real(vct)*real(isa - isb) + imag(vct)*imag(isa - isb)
  let eff_v[k] = pout/pin
  let ok_v[k] = ok_op & ok_mode & (abs(fmode/fcheck - 1) lt 0.002) & (c2w_now gt 1) & (pin gt 0) & (eff_v[k] gt 0) & (eff_v[k] lt 1) & (gain_v[k] gt -100)
  let c2w_v[k] = c2w_now
  let l2_v[k] = l2_now
  let gain_k = gain_v[k]
  let eff_k = eff_v[k]
  let ok_k = ok_v[k]
  let ratio_k = ratio_v[k]
  echo "ratio: point" $&k "n1/n2" $&ratio_k "L2" $&l2_now "c2w" $&c2w_now "mode Hz" $&fmode "gain dB" $&gain_k "efficiency" $&eff_k "ok" $&ok_k
  let k = k + 1
end

* check every point
let all_good = design_good
let k = 0
while k < npts
  let all_good = all_good & ok_v[k]
  let k = k + 1
end

* find the gain peak and the least-loss ratio
* Both are refined by a parabola in ln(n1/n2), on which the points are evenly spaced.
if all_good
  let hstep = ln(ratio_stop/ratio_start)/(npts - 1)
  let kv = vector(npts)
  let atg = gain_v ge vecmax(gain_v)
  let kg = mean(kv*atg)/mean(atg)
  let peak_inside = (kg gt 0) & (kg lt npts - 1)
  if peak_inside
    let ga = gain_v[kg - 1]
    let gb = gain_v[kg]
    let gc = gain_v[kg + 1]
    let xoff = 0.5*(ga - gc)/(ga - 2*gb + gc)
    let ratio_peak = ratio_v[kg]*exp(xoff*hstep)
    let gain_peak_db = gb - 0.25*(ga - gc)*xoff
    let ratio_error_pct = 100*abs(ratio_peak/ratio_formula - 1)
    print ratio_peak ratio_formula ratio_error_pct gain_peak_db peak_inside
  else
    echo "ratio: error, the gain peak is at an end of the sweep, so there is no ratio_peak"
    print ratio_formula peak_inside
  end
  let ate = eff_v ge vecmax(eff_v)
  let ke = mean(kv*ate)/mean(ate)
  let min_loss_inside = (ke gt 0) & (ke lt npts - 1)
  if min_loss_inside & peak_inside
    let ea = eff_v[ke - 1]
    let eb = eff_v[ke]
    let ec = eff_v[ke + 1]
    let xoffe = 0.5*(ea - ec)/(ea - 2*eb + ec)
    let ratio_min_loss = ratio_v[ke]*exp(xoffe*hstep)
    let eff_max = eb - 0.25*(ea - ec)*xoffe
    let gain_min_loss_db = gain_v[ke] + 0.5*xoffe*(gain_v[ke + 1] - gain_v[ke - 1])
    let loss_at_min_loss_db = gain_peak_db - gain_min_loss_db
    print ratio_min_loss eff_max loss_at_min_loss_db min_loss_inside
  else
    echo "ratio: error, the least-loss ratio is at an end of the sweep or there is no gain peak, so there is no loss_at_min_loss_db"
    print min_loss_inside
  end
else
  echo "ratio: error, a design or sweep point failed its checks, so there are no sweep figures"
end

* list the sweep
print ratio_v l2_v c2w_v c2_v fmode_v gain_v eff_v ok_v

* write the sweep record
* ratio_v and gain_v live in the const plot, whose scale is not the sweep, so they are copied into a
* plot of their own with the ratio as its scale.
if all_good
  setplot new
  let sweep_ratio = ratio_v
  let sweep_gain_db = gain_v
  setscale sweep_ratio
  set wr_vecnames
  wrdata ratio.txt sweep_gain_db
end
echo "ratio: done"
.endc

.end
