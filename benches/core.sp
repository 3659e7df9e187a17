JACL core operating point and small-signal loop gain
.include circuit/jacl_vco.spice
.include circuit/jacl_coil.spice
.include benches/fixture.spice

Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vb2 b2_drive 0 {vdd}
Vb1 b1_drive 0 0
Vb0 b0_drive 0 0
Vctrl vctrl_drive 0 0.9

* differential test current across the tank
Itest lp ln DC 0 AC 1

* The counter's co-simulation starts once a process, so the deck runs one analysis and reads the
* operating point that the .ac run keeps.
.options keepopinfo

.control
ac lin 401 1.8g 3.2g
setplot op1
let gmn = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let idn = @m.xdut.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let core_gm = (gmn + gmp) / 2
let tail_vds = v(vdd) - v(xdut.xcore.tail)
let tail_ma = 2 * idn * 1000

setplot ac1
* Itest draws from lp into ln, so the admittance seen by the tank is -I/V
let admittance = -1 / (v(lp) - v(ln))
let conductance = real(admittance)
let susceptance = imag(admittance)
let f0 = -1
meas ac f0 when susceptance=0 rise=1 > /dev/null
let net = 0
meas ac net find conductance at=$&f0 > /dev/null
let tank_g = op1.core_gm + net
if f0 > 0 and tank_g > 0
  let loop_gain = op1.core_gm / tank_g
  let rp = 1 / tank_g
  let f0_ghz = f0 / 1e9
  let gm_ms = op1.core_gm * 1000
  let tail_vds_mv = op1.tail_vds * 1000
  let tail_ma = op1.tail_ma
  echo "loop_gain = $&loop_gain"
  echo "tank_rp_ohm = $&rp"
  echo "small_signal_f0_ghz = $&f0_ghz"
  echo "core_gm_ms = $&gm_ms"
  echo "tail_vds_mv = $&tail_vds_mv"
  echo "tail_ma = $&tail_ma"
end
.endc
.end
