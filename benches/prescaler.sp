jacl_prescaler test-mode divider and squarer loop
.include circuit/jacl_prescaler.spice

.param fin=2.9g amp=0.1
.csparam fin={fin}
.csparam vsupply={vdd}

* SUPPLIES
Vsup vsup 0 {vdd}
Vmeas vsup vdd 0
Vbench vbench 0 {vdd}

* BIAS MIRROR FOR IPRE
Iref vbench nref 20u
XMR1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 ipre nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER OUTPUTS, 200 MVPP PER SIDE
Vinp sp 0 sin(0.75 {amp} {fin} 0 0 0)
Vinn sn 0 sin(0.75 {amp} {fin} 0 0 180)
Rinp sp inp 150
Rinn sn inn 150
Cinp inp 0 50f
Cinn inn 0 50f

* TEST MODE
Vtest tsrc 0 pwl(0 0 20n 0 20.1n {vdd})
Rtest tsrc test 1k

Xdut vdd 0 test ipre inp inn div jacl_prescaler
Cdiv div 0 5f

* LOOP-GAIN FIXTURE
* A second squarer with the same input network and TSPC load is opened by a
* 0 V series source between the inverter output and the feedback resistor, so
* its operating point is that of the closed loop. The resistor side is near
* 150 k against a few k at the inverter output, so the voltage return ratio
* is the loop gain to within a few percent.
Vfix vfix 0 {vdd}
XMR3 fipre nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vfsp fsp 0 0.75
Rfinp fsp finp 150
Rfinn fsp finn 150
Cfinp finp 0 50f
Cfinn finn 0 50f
Xfix vfix 0 finp finn fipre fout ffeed fclk jacl_prescaler_squarer
Vloop ffeed fout dc 0 ac 1
Xfixload vfix 0 fclk fq jacl_prescaler_tspc wn=1 wp=2

.control
save v(div) v(test) vmeas#branch v(fout) v(ffeed)

* SQUARER LOOP
ac dec 50 1e5 1e11
let gain = -v(fout)/v(ffeed)
let mag = db(gain)
let phase = 180*cph(gain)/pi
let top = length(mag) - 1
let low_end = mag[0]
let high_end = mag[$&top]
if low_end > 0 and high_end < 0
  let unity = -1
  meas ac unity when mag=0 fall=1 > /dev/null
  let phase_unity = 0
  meas ac phase_unity find phase at=$&unity > /dev/null
  let margin = 180 + phase_unity
  if unity > 0
    echo "phase_margin_deg = $&margin"
    let unity_mhz = unity/1e6
    echo "loop_unity_mhz = $&unity_mhz"
  end
end

* TEST-MODE TRANSIENT
tran 2p 560n 0 5p
let vth = vsupply/2
let t50 = -1
meas tran t50 when v(test)=$&vth rise=1 > /dev/null

let high = v(div) gt vth
let last = length(high) - 1
let prev = last - 1
let steps = high[1,$&last] - high[0,$&prev]
let rises = mean(steps gt 0.5)*length(steps)
let edges = vector(rises)
let k = 0
let misses = 0
while k < rises
  let count = k + 1
  let edge = -1
  meas tran edge when v(div)=$&vth rise=$&count > /dev/null
  if edge < 0
    let misses = misses + 1
  end
  let edges[k] = edge
  let k = k + 1
end

* first of four periods within half an input cycle of 16
* The ratio is taken over the second half of the run to keep the start-up
* phase drift out of it.
let first = -1
let k = 0
while k < rises - 4
  if edges[k] > t50
    let good = 0
    let j = 0
    while j < 4
      let period = edges[k+j+1] - edges[k+j]
      if abs(period*fin - 16) < 0.5
        let good = good + 1
      end
      let j = j + 1
    end
    if good = 4 and first < 0
      let first = k
    end
  end
  let k = k + 1
end

if first >= 0 and t50 > 0 and misses = 0
  let settle_ns = (edges[first] - t50)*1e9
  let start = first
  if rises/2 > first
    let start = floor(rises/2)
  end
  let periods = rises - 1 - start
  let ratio = fin*(edges[rises-1] - edges[start])/periods
  echo "settle_ns = $&settle_ns"
  echo "divide_ratio = $&ratio"
end

let div_low = 0
meas tran div_low avg v(div) from=2n to=19n > /dev/null
let off_div_mv = 1000*div_low
echo "off_div_mv = $&off_div_mv"

let supply_on = 0
let supply_off = 0
meas tran supply_on avg vmeas#branch from=100n to=550n > /dev/null
meas tran supply_off avg vmeas#branch from=10n to=19n > /dev/null
let power_mw = 1000*vsupply*supply_on
let off_power_uw = 1e6*vsupply*supply_off
echo "power_mw = $&power_mw"
echo "off_power_uw = $&off_power_uw"
.endc
.end
