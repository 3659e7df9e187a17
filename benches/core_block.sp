JACL core block bench: small-signal negative conductance on a fixed tank
.include circuit/jacl_core.spice

* TANK
* 1.97 nH with Q = 8 at 2.442 GHz as series loss, and a fixed capacitance for the varactors and bank
.param ctank=2.6p
L1 tp cp 0.985n
R1 cp mid 1.89
R2 mid cn 1.89
L2 cn tn 0.985n
CTP tp 0 {ctank}
CTN tn 0 {ctank}

* SUPPLY AND FEED
* ITAIL is fed from a 1:1 NMOS mirror on its own supply, so the supply current is the core's own.
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref nref 100u
XMR nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMF itail nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

XDUT vdd 0 itail gtail tp tn jacl_core
* 1 kohm from the diode to the tail gate, as the core had before its gate filter moved out
XRF itail gtail 0 sky130_fd_pr__res_high_po w=1.41 l=3.55

* TANK ALONE
* The same coil and capacitance without the core give the tank conductance at the core's resonance.
L3 rp rcp 0.985n
R3 rcp rmid 1.89
R4 rmid rcn 1.89
L4 rcn rn 0.985n
C3 rp 0 {ctank}
C4 rn 0 {ctank}
RDC rmid 0 1meg

* DIFFERENTIAL TEST CURRENTS
Itest tp tn DC 0 AC 1
Itank rp rn DC 0 AC 1

.control
save v(vdd) v(tp) v(tn) v(rp) v(rn) i(vdd) v(xdut.tail)
op
let tail_ma = -i(vdd) * 1000
let tail_vds_mv = (v(vdd) - v(xdut.tail)) * 1000

ac lin 1401 1.6g 3.0g
* Each test current draws from its first node into its second, so the admittance is -I/V.
let admittance = -1 / (v(tp) - v(tn))
let conductance = real(admittance)
let susceptance = imag(admittance)
let tank_g = real(-1 / (v(rp) - v(rn)))
let f0 = -1
meas ac f0 when susceptance=0 rise=1 > /dev/null
let total = 0
let tank = 0
meas ac total find conductance at=$&f0 > /dev/null
meas ac tank find tank_g at=$&f0 > /dev/null
if f0 > 0 and tank > 0
  let core_g_ms = (tank - total) * 1000
  let loop_gain = (tank - total) / tank
  let tank_rp_ohm = 1 / tank
  let f0_ghz = f0 / 1e9
  let tail = op1.tail_ma
  let vds = op1.tail_vds_mv
  echo "core_g_ms = $&core_g_ms"
  echo "loop_gain = $&loop_gain"
  echo "tank_rp_ohm = $&tank_rp_ohm"
  echo "f0_ghz = $&f0_ghz"
  echo "tail_ma = $&tail"
  echo "tail_vds_mv = $&vds"
end
.endc
.end
