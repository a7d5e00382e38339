Toubal LO generator, input and divider
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lo_gen.spice
.param vdd=1.8
.temp 27
.options reltol=1e-4 klu

* supply, enable and the front-end's bias sink
* The sink is 20 uA that falls to zero below 0.1 V, as the front-end's mirror does.
vsup vddlo 0 {vdd}
ven lo_en 0 {vdd}
biib ibias 0 i=20u*min(1, max(0, v(ibias)/0.1))

* 2 x LO from 50 ohm a side, antiphase
* The source gives 0.3 V peak a side at a matched pin, and the control block resets it for each case.
vlo2p srcp 0 sin(0 0.6 4.88g)
vlo2n srcn 0 sin(0 -0.6 4.88g)
rlo2p srcp lo2p 50
rlo2n srcn lo2n 50

* LO generator, converter outputs loaded by two gate inputs and wire
xlo lo2p lo2n loip loqp loin loqn ibias lo_en vddlo 0 lo_gen
cci xlo.ci 0 15f
ccib xlo.cib 0 15f
ccq xlo.cq 0 15f
ccqb xlo.cqb 0 15f

* start-up kick
* The divider is symmetric, so the operating point sits on its metastable balance. A 50 ps pulse
* into the master's I side picks the start state.
ikick 0 xlo.i_cml pulse(0 50u 10p 10p 10p 50p 1)

.save v(xlo.ci) v(xlo.cib) v(xlo.cq) v(xlo.cqb) v(vddlo) i(vsup)

.control
set failures = 0

* cases: 0.3 V at 4.88 GHz, then 0.15 V at 4.80 and 4.96 GHz
foreach casenum 0 1 2
  let vpk = 0.3
  let fin = 4.88g
  if $casenum = 1
    let vpk = 0.15
    let fin = 4.80g
  end
  if $casenum = 2
    let vpk = 0.15
    let fin = 4.96g
  end
  let vsrc = 2*vpk
  let vsrcn = -vsrc
  alter @vlo2p[sin] = [ 0 $&vsrc $&fin ]
  alter @vlo2n[sin] = [ 0 $&vsrcn $&fin ]
  let pin_mv = vpk*1e3
  let fin_ghz = fin/1e9
  echo "lo_div: case $casenum, $&pin_mv mV peak a side at $&fin_ghz GHz, transient 20 ns"
  tran 1p 20n 0 3p
  if $casenum = 0
    rusage time
  end
  let vmid = v(vddlo)[0]/2

  * settle 10 ns, then judge 20 LO periods
  let tstart = 10n
  meas tran isup avg i(vsup) from=10n to=18.5n
  let power_mw = -isup*v(vddlo)[0]*1e3
  print power_mw

  * first ci edge after the settling time, then the period from 20 edges
  * Every time is preset to -1 so that a crossing that is not found fails the run.
  let tref = -1
  let tlast = -1
  meas tran tref when v(xlo.ci)=$&vmid rise=1 td=$&tstart
  meas tran tlast when v(xlo.ci)=$&vmid rise=21 td=$&tstart
  if (tref lt 0) or (tlast lt 0)
    echo "lo_div: error, ci has fewer than 21 rising edges after 10 ns, no figures printed"
    quit 1
  end
  let period = (tlast - tref)/20
  let period_ps = period*1e12
  print period_ps

  * rise order and duty, period by period
  let k = 0
  let misorder = 0
  let duty_ci = 0
  let duty_cib = 0
  let duty_cq = 0
  let duty_cqb = 0
  let spacing_min = 1
  let spacing_max = 0
  let t0 = tref
  while k < 20
    let rq = -1
    let rib = -1
    let rqb = -1
    let rnext = -1
    let fi = -1
    let fq = -1
    let fib = -1
    let fqb = -1
    meas tran rq when v(xlo.cq)=$&vmid rise=1 td=$&t0
    meas tran rib when v(xlo.cib)=$&vmid rise=1 td=$&t0
    meas tran rqb when v(xlo.cqb)=$&vmid rise=1 td=$&t0
    meas tran rnext when v(xlo.ci)=$&vmid rise=1 td=$&rqb
    meas tran fi when v(xlo.ci)=$&vmid fall=1 td=$&t0
    meas tran fq when v(xlo.cq)=$&vmid fall=1 td=$&rq
    meas tran fib when v(xlo.cib)=$&vmid fall=1 td=$&rib
    meas tran fqb when v(xlo.cqb)=$&vmid fall=1 td=$&rqb
    if (rq le t0) or (rib le rq) or (rqb le rib) or (rnext le rqb) or (abs(rnext - t0 - period) gt 0.05*period)
      let misorder = misorder + 1
    end
    if (fi le t0) or (fq le rq) or (fib le rib) or (fqb le rqb)
      let misorder = misorder + 1
    end
    let duty_ci = duty_ci + (fi - t0)/period/20
    let duty_cq = duty_cq + (fq - rq)/period/20
    let duty_cib = duty_cib + (fib - rib)/period/20
    let duty_cqb = duty_cqb + (fqb - rqb)/period/20
    let spacing = rq - t0
    if spacing lt spacing_min
      let spacing_min = spacing
    end
    if spacing gt spacing_max
      let spacing_max = spacing
    end
    let t0 = rnext
    let k = k + 1
  end

  * print the case
  let duty_ci_pct = duty_ci*100
  let duty_cq_pct = duty_cq*100
  let duty_cib_pct = duty_cib*100
  let duty_cqb_pct = duty_cqb*100
  let quarter_ps = period_ps/4
  let spacing_min_ps = spacing_min*1e12
  let spacing_max_ps = spacing_max*1e12
  let spacing_error_ps = max(abs(spacing_min_ps - quarter_ps), abs(spacing_max_ps - quarter_ps))
  print misorder
  print duty_ci_pct duty_cq_pct duty_cib_pct duty_cqb_pct
  print quarter_ps spacing_min_ps spacing_max_ps spacing_error_ps
  if misorder = 0
    echo "lo_div: case $casenum divides, rises in order ci, cq, cib, cqb in every judged period"
  else
    echo "lo_div: case $casenum error, rise order broken in some judged periods"
    let count = $failures + 1
    set failures = "$&count"
  end

  * duty and spacing are judged at 0.3 V and 4.88 GHz only
  if $casenum = 0
    let duty_worst = max(max(abs(duty_ci_pct - 50), abs(duty_cq_pct - 50)), max(abs(duty_cib_pct - 50), abs(duty_cqb_pct - 50)))
    print duty_worst
    if (duty_worst gt 1.5) or (spacing_error_ps gt 2)
      echo "lo_div: case 0 error, duty beyond 50 +- 1.5 % or ci to cq spacing beyond T/4 +- 2 ps"
      let count = $failures + 1
      set failures = "$&count"
    end
  end
end

* disabled, 2 ns from the operating point with the LO still applied
echo "lo_div: lo_en low"
alter ven dc=0
tran 1p 2n
meas tran ioff avg i(vsup) from=1n to=2n
let ioff_ua = -ioff*1e6
meas tran ci_off avg v(xlo.ci) from=1n to=2n
meas tran cib_off avg v(xlo.cib) from=1n to=2n
meas tran cq_off avg v(xlo.cq) from=1n to=2n
meas tran cqb_off avg v(xlo.cqb) from=1n to=2n
print ioff_ua ci_off cib_off cq_off cqb_off
if ioff_ua gt 10
  echo "lo_div: error, disabled supply current above 10 uA"
  let count = $failures + 1
  set failures = "$&count"
end

echo "lo_div: $failures failed checks"
if $failures = 0
  echo "lo_div: pass"
else
  echo "lo_div: fail"
  quit 1
end
echo "lo_div: done"
.endc

.end
