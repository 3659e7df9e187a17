JACL ladder: taps, loop stability, start-up, supply shift, noise and current
.include circuit/jacl_ladder.spice

* Each tap carries 2 pF, about the gate capacitance of the largest pair through its coupling
* caps, and 50 uA peak of common-mode current at twice the tank frequency. The 40 ns windows
* below hold exactly 196 periods of it.
.param frf=4.9g irf=50u cwell=2p

* LADDER
* One instance serves every analysis, so a mismatch sample keeps its draw from start to end.
* The pulse specs are rewritten with alter before each transient.
va vdd 0 dc {vdd} ac 0 pulse({vdd} {vdd} 0 1n 1n 1 2)
ven enx 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)
ren enx en 1k
xa vdd 0 en vctrl vci vb1 vb2 vb3 jacl_ladder
c1 vb1 0 {cwell}
c2 vb2 0 {cwell}
c3 vb3 0 {cwell}

* CONTROL AND ITS LOAD
* VCTRL sits at the top of its allowed range, and VCI carries the six gates behind Rb.
vctrl ctrlx 0 dc 1.45
rctrl ctrlx vctrl 1k
rci vci cil 830
cci cil 0 12.7p

* RF CURRENT
* It rises over 10 ns, because a sine switched on at full size leaves a charge of irf/(2 pi frf)
* on the pins.
vrf rfon 0 dc 0
b1 vb1 0 i=v(rfon)*{irf}*sin(2*pi*{frf}*time)*min(time/10n, 1)
b2 vb2 0 i=v(rfon)*{irf}*sin(2*pi*{frf}*time)*min(time/10n, 1)
b3 vb3 0 i=v(rfon)*{irf}*sin(2*pi*{frf}*time)*min(time/10n, 1)
emean vmean 0 vol='(v(vb1) + v(vb2) + v(vb3))/3'

* LOAD STEPS AT THE LOOP OUTPUTS
* The loops are stepped on their own outputs, and only in the step run, where vstep is 1.
vstep stepon 0 dc 0
bs3 xa.vl3 0 i=v(stepon)*5u*min(max((time - 200n)/0.2n, 0), 1)
bs1 0 xa.vl1 i=v(stepon)*5u*min(max((time - 1200n)/0.2n, 0), 1)

* LOOP BREAKS
* Each Rg in the block is opened with alter for the loop runs and bridged by a series source
* and a shunt current source (Tian's method). Otherwise the bridge stays open at 1e12 ohm.
vtc xa.pg tc1 dc 0 ac 0
rtc tc1 xa.pga 1e12 noisy=0
itc 0 xa.pg dc 0 ac 0
vt1 xa.g1 t11 dc 0 ac 0
rt1 t11 xa.u1 1e12 noisy=0
it1 0 xa.g1 dc 0 ac 0
vt3 xa.g3 t31 dc 0 ac 0
rt3 t31 xa.u3 1e12 noisy=0
it3 0 xa.g3 dc 0 ac 0
* The bypass timer is held at VSS for the loop runs with the filters bypassed.
rbyp xa.tf 0 1e12 noisy=0

* LONE RESISTORS FOR THE NOISE CHECKS
* 100 kohm for the 4kTR check, and one varactor gate resistor Rb
ir 0 rnode dc 1u ac 1
xrn rnode 0 0 sky130_fd_pr__res_high_po w=1 l=306.7
irb 0 rbnode dc 0 ac 1
xrb rbnode 0 0 sky130_fd_pr__res_high_po w=0.35 l=3.32
btemp tnode 0 v=temper
rtemp tnode 0 1meg

.control
set failed = 0
save v(vdd) v(en) v(vb1) v(vb2) v(vb3) v(xa.vl1) v(xa.vl3) v(vci) v(xa.filter) i(va)

* OPERATING POINT WITH EN HIGH
op
let fin = v(vb1)*(vector(3) eq 0) + v(vb2)*(vector(3) eq 1) + v(vb3)*(vector(3) eq 2)
set vddv = "$&v(vdd)"
set p_fin = $curplot

* START-UP FROM EN, THEN EN LOW AGAIN
alter vrf dc=0
alter @ven[pulse] = [ 0 $vddv 20n 0.1n 0.1n 30u 60u ]
tran 10n 30.08u 0 20n
set p_en = $curplot

* START-UP FROM A SUPPLY RAMP, EN TIED HIGH
alter @va[pulse] = [ 0 $vddv 20n 100n 1n 1 2 ]
alter @ven[pulse] = [ 0 $vddv 20n 100n 1n 1 2 ]
tran 10n 30u 0 20n
set p_ramp = $curplot

* HOLD FROM THE OPERATING POINT WITH THE RF CURRENT
alter @va[pulse] = [ $vddv $vddv 0 1n 1n 1 2 ]
alter @ven[pulse] = [ $vddv $vddv 0 1n 1n 1 2 ]
alter vrf dc=1
let tstep = 1/(4.9e9*8)
set tstep = "$&tstep"
tran $tstep 500n 0 $tstep
linearize v(vb1) v(vb2) v(vb3) i(va)
set p_hold = $curplot

* LOOP STEPS
alter vrf dc=0
alter vstep dc=1
tran 1n 2.2u 0 1n
linearize v(xa.vl1) v(xa.vl3)
set p_step = $curplot
alter vstep dc=0

* OPERATING POINT
* .noise refuses to run while only some vectors are saved.
save all
op
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let vb3_v = v(vb3)
set f_vb1 = "$&vb1_v"
set f_vb2 = "$&vb2_v"
set f_vb3 = "$&vb3_v"
let spacing_v = vb3_v - vb1_v
set f_spacing = "$&spacing_v"
let drop = abs(v(xa.vl1) - v(vb1))
if abs(v(xa.vm2) - v(vb2)) gt drop
  let drop = abs(v(xa.vm2) - v(vb2))
end
if abs(v(xa.vl3) - v(vb3)) gt drop
  let drop = abs(v(xa.vl3) - v(vb3))
end
let feed_drop_mv = 1000*drop
set f_fdrop = "$&feed_drop_mv"
let kt4r = 4*1.380649e-23*(273.15 + v(tnode))*v(rnode)/1e-6
set f_kt4r = "$&kt4r"
set p_op = $curplot

* START-UP TIME AND THE STATE IT REACHES
* The operating point must be the state that EN and the supply ramp lead to.
setplot $p_en
let npts = length(time)
let idx = vector(npts)
let i_en = vecmax((v(en) lt $vddv/2)*(time lt 1u)*idx)
let t_en = time[i_en + 1]
let i_end = vecmax((time lt 29.9u)*idx)
let settle = 0
let op_err = 0
let fin = {$p_fin}.fin
let j = 0
foreach tap vb1 vb2 vb3
  let x = v($tap)
  let xf = fin[j]
  let j = j + 1
  let bad = (abs(x - xf) gt 0.01*abs(xf))*(time lt 29.9u)
  let ilast = vecmax(bad*idx)
  let ts = time[ilast + 1] - t_en
  if ts gt settle
    let settle = ts
  end
  if abs(x[i_end] - xf) gt op_err
    let op_err = abs(x[i_end] - xf)
  end
end
let settle_ns = settle*1e9
set f_operr = "$&op_err"
set f_settle = "$&settle_ns"
let i_bypass = vecmax((v(xa.filter) lt $vddv/2)*(time lt 10u)*idx)
let bypass_ns = (time[i_bypass + 1] - t_en)*1e9
set f_bypass = "$&bypass_ns"
let i_hold = vecmax((v(vci) lt 0.5*1.45)*(time lt 10u)*idx)
let hold_release_ns = (time[i_hold + 1] - t_en)*1e9
set f_release = "$&hold_release_ns"
let vci_end = v(vci)[i_end]
if abs(vci_end - 1.45) gt 0.01
  set failed = 1
  echo VCI does not follow VCTRL after start-up
end
let off_ua = -1e6*i(va)[vecmax((time lt 19n)*idx)]
set f_off = "$&off_ua"
let i_off = vecmax((time lt 30.06u)*idx)
let off_tap = abs(v(vb1)[i_off])
if abs(v(vb2)[i_off]) gt off_tap
  let off_tap = abs(v(vb2)[i_off])
end
if abs(v(vb3)[i_off]) gt off_tap
  let off_tap = abs(v(vb3)[i_off])
end
let off_tap_mv = 1000*off_tap
set f_offtap = "$&off_tap_mv"

setplot $p_ramp
let npts = length(time)
let idx = vector(npts)
let i_r = vecmax((v(vdd) lt 0.9*$vddv)*(time lt 1u)*idx)
let t_r = time[i_r + 1]
let i_end = npts - 1
let rsettle = 0
let op_err = $f_operr
let fin = {$p_fin}.fin
let j = 0
foreach tap vb1 vb2 vb3
  let x = v($tap)
  let xf = fin[j]
  let j = j + 1
  let bad = abs(x - xf) gt 0.01*abs(xf)
  let ilast = vecmax(bad*idx)
  let ts = time[ilast + 1] - t_r
  if ts gt rsettle
    let rsettle = ts
  end
  if abs(x[i_end] - xf) gt op_err
    let op_err = abs(x[i_end] - xf)
  end
end
let ramp_settle_ns = rsettle*1e9
set f_rsettle = "$&ramp_settle_ns"
let op_err_mv = 1000*op_err
set f_operr = "$&op_err_mv"
if op_err_mv gt 1
  set failed = 1
  echo the operating point is $f_operr mV from the state reached by start-up
end

* HOLD, PERIOD AVERAGES
* The step is an eighth of an RF period, so eight neighbouring samples average out the ripple.
setplot $p_hold
let npts = length(time)
let dt = time[1] - time[0]
let m = npts - 8
let hold = 0
let fin = {$p_fin}.fin
let j = 0
foreach tap vb1 vb2 vb3
  let x = v($tap)
  let xf = fin[j]
  let j = j + 1
  let xa = (x[0,m-1] + x[1,m] + x[2,m+1] + x[3,m+2] + x[4,m+3] + x[5,m+4] + x[6,m+5] + x[7,m+6])/8
  let dev = vecmax(abs(xa - xf))
  if dev gt hold
    let hold = dev
  end
end
let hold_mv = 1000*hold
set f_hold = "$&hold_mv"
if hold_mv gt 1
  set failed = 1
  echo the taps drift $f_hold mV in 500 ns from the operating point
end
let current_ua = -1e6*mean(i(va)[floor(460e-9/dt),floor(500e-9/dt) - 1])
set f_cur = "$&current_ua"

* LOOP STEPS
setplot $p_step
let dt = time[1] - time[0]
let x = v(xa.vl3)
let x0 = mean(x[floor(100e-9/dt),floor(200e-9/dt) - 1])
let x1 = mean(x[floor(1000e-9/dt),floor(1200e-9/dt) - 1])
let seg = x[floor(200e-9/dt),floor(1000e-9/dt)] - x1
let dev3 = vecmin(seg)
let over3 = vecmax(seg)
let x = v(xa.vl1)
let y0 = mean(x[floor(1100e-9/dt),floor(1200e-9/dt) - 1])
let y1 = mean(x[floor(2000e-9/dt),floor(2200e-9/dt) - 1])
let seg = x[floor(1200e-9/dt),floor(2000e-9/dt)] - y1
let dev1 = vecmax(seg)
let over1 = -vecmin(seg)
let step_vb3_mv = -1000*dev3
let step_vb1_mv = 1000*dev1
let ring_vb3_pct = 100*over3/abs(dev3)
let ring_vb1_pct = 100*over1/abs(dev1)
set f_step1 = "$&step_vb1_mv"
set f_step3 = "$&step_vb3_mv"
set f_ring1 = "$&ring_vb1_pct"
set f_ring3 = "$&ring_vb3_pct"
setplot $p_op

* NOISE AT 1 MHZ
* The mean of the taps is the noise that moves all three pairs together.
noise v(vmean) va dec 10 100k 10meg
setplot previous
let tap_noise_nv = onoise_spectrum[10]*1e9
set f_noise = "$&tap_noise_nv"
let fcheck = frequency[10]
if abs(fcheck - 1e6) gt 1
  set failed = 1
end
setplot previous
foreach tap vb1 vb2 vb3
  noise v($tap) va dec 10 100k 10meg
  setplot previous
  let nv = onoise_spectrum[10]*1e9
  set f_n$tap = "$&nv"
  setplot previous
end
noise v(rnode) ir dec 10 100k 10meg
setplot previous
let res_noise_ratio = onoise_spectrum[10]/sqrt($f_kt4r)
set f_rnoise = "$&res_noise_ratio"
setplot previous
noise v(rbnode) irb dec 10 100k 10meg
setplot previous
let rb_noise_nv = onoise_spectrum[10]*1e9
set f_rbnoise = "$&rb_noise_nv"
setplot previous

* Common tap noise that alone gives -112 dBc/Hz at 1 MHz through |Kvco| = 200 MHz/V
let budget = 1e9*1e6*sqrt(2*10^(-11.2))/2e8
set f_budget = "$&budget"

* SUPPLY SHIFT
alter va dc=1.62
alter ven dc=1.62
op
set lo1 = "$&v(vb1)"
set lo2 = "$&v(vb2)"
set lo3 = "$&v(vb3)"
alter va dc=1.98
alter ven dc=1.98
op
let vb1_supply_mv = 1000*(v(vb1) - $lo1)
let vb2_supply_mv = 1000*(v(vb2) - $lo2)
let vb3_supply_mv = 1000*(v(vb3) - $lo3)
set f_sup1 = "$&vb1_supply_mv"
set f_sup2 = "$&vb2_supply_mv"
set f_sup3 = "$&vb3_supply_mv"
alter va dc=$vddv
alter ven dc=$vddv

* LOOP GAIN
* Tian's method: T = (Tv Ti - 1)/(Tv + Ti + 2) from a series voltage run and a shunt current
* run at the same break, which counts the loading on both sides.
alter r.xa.xrgc.rbody resistance=1e12
alter r.xa.xrg1.rbody resistance=1e12
alter r.xa.xrg3.rbody resistance=1e12
alter rtc = 1e-3
alter rt1 = 1e-3
alter rt3 = 1e-3
* state 0 runs with the filters in, state 1 with them bypassed
foreach state 0 1
  if $state eq 1
    alter rbyp = 1e-3
  end
  foreach loop c 1 3
    alter vt$loop acmag=1
    ac dec 20 1k 10g
    if $loop eq c
      let tvx = -v(xa.pga)/v(xa.pg)
    else
      let tvx = -v(xa.u$loop)/v(xa.g$loop)
    end
    set p_tv = $curplot
    alter vt$loop acmag=0
    alter it$loop acmag=1
    ac dec 20 1k 10g
    alter it$loop acmag=0
    let iv = i(vt$loop)
    let ti = iv/(1 - iv)
    let tv = {$p_tv}.tvx
    let t = (tv*ti - 1)/(tv + ti + 2)
    let mag = db(t)
    let ph = 180/pi*cph(t)
    let n = length(mag)
    let kc = 0
    let k = 1
    while k lt n
      if mag[k] lt 0
        let kc = k
        break
      end
      let k = k + 1
    end
    if kc eq 0
      set failed = 1
      echo loop $loop in state $state has no unity-gain crossing
      let pm = 0
    else
      let w = mag[kc - 1]/(mag[kc - 1] - mag[kc])
      let pm = 180 + ph[kc - 1] + w*(ph[kc] - ph[kc - 1])
    end
    if mag[0] lt 10
      set failed = 1
      echo loop $loop in state $state has too little gain at 1 kHz
    end
    if abs(ph[0]) gt 30
      set failed = 1
      echo loop $loop in state $state is not negative feedback at 1 kHz
    end
    set f_pms$state$loop = "$&pm"
  end
end
alter rbyp = 1e12

* WORST OF BOTH STATES
let pm_c = min($f_pms0c, $f_pms1c)
let pm_1 = min($f_pms01, $f_pms11)
let pm_3 = min($f_pms03, $f_pms13)
set f_pmc = "$&pm_c"
set f_pm1 = "$&pm_1"
set f_pm3 = "$&pm_3"

if $failed gt 0
  echo ladder bench failed a check, figures withheld
else
  echo vb1_v = $f_vb1
  echo vb2_v = $f_vb2
  echo vb3_v = $f_vb3
  echo spacing_v = $f_spacing
  echo settle_ns = $f_settle
  echo ramp_settle_ns = $f_rsettle
  echo op_err_mv = $f_operr
  echo hold_mv = $f_hold
  echo feed_drop_mv = $f_fdrop
  echo vb1_supply_mv = $f_sup1
  echo vb2_supply_mv = $f_sup2
  echo vb3_supply_mv = $f_sup3
  echo tap_noise_nv = $f_noise
  echo tap_noise_budget_nv = $f_budget
  echo vb1_noise_nv = $f_nvb1
  echo vb2_noise_nv = $f_nvb2
  echo vb3_noise_nv = $f_nvb3
  echo rb_noise_nv = $f_rbnoise
  echo res_noise_ratio = $f_rnoise
  echo current_ua = $f_cur
  echo off_ua = $f_off
  echo off_tap_mv = $f_offtap
  echo step_vb1_mv = $f_step1
  echo step_vb3_mv = $f_step3
  echo ring_vb1_pct = $f_ring1
  echo ring_vb3_pct = $f_ring3
  echo bypass_ns = $f_bypass
  echo hold_release_ns = $f_release
  echo core_loop_filter_pm_deg = $f_pms0c
  echo core_loop_bypass_pm_deg = $f_pms1c
  echo vb1_loop_filter_pm_deg = $f_pms01
  echo vb1_loop_bypass_pm_deg = $f_pms11
  echo vb3_loop_filter_pm_deg = $f_pms03
  echo vb3_loop_bypass_pm_deg = $f_pms13
  echo core_loop_pm_deg = $f_pmc
  echo vb1_loop_pm_deg = $f_pm1
  echo vb3_loop_pm_deg = $f_pm3
end
.endc
.end
