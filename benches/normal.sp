JACL normal mode at band code 4 and 0.9 V control
.include circuit/jacl_vco.spice
.include circuit/jacl_coil.spice
.include benches/fixture.spice
.include benches/kick.spice

Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vb2 b2_drive 0 {vdd}
Vb1 b1_drive 0 0
Vb0 b0_drive 0 0
Vctrl vctrl_drive 0 0.9

.save v(lp) v(ln) v(outp) v(outn) i(vdd) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.tail)
+ v(xdut.xvar.gp1) v(xdut.xvar.gn1) v(xdut.xvar.gp2) v(xdut.xvar.gn2) v(xdut.xvar.gp3) v(xdut.xvar.gn3)
+ v(xdut.xbank.xu2a_gate) v(xdut.xbank.xu2a_sp) v(xdut.xbank.xu2a_sn)
+ v(xdut.xbank.xu0_gate) v(xdut.xbank.xu0_sp) v(xdut.xbank.xu0_sn)
+ v(xdut.gtail) v(xdut.itail) v(xdut.xlad.vl1) v(xdut.xlad.vm2) v(xdut.xlad.vl3)
.tran 5p 240n 0 5p

.control
run
let tank = v(lp) - v(ln)
let output = v(outp) - v(outn)
let supply = i(vdd)
let tail = v(xdut.xcore.tail)
wrdata normal.txt tank output supply tail

* SLOW FILTERS
* The tail gate and tap filters carry no DC, so a drop across them is what the start of the
* oscillation left behind, still decaying over microseconds in the window.
let gate_filter = v(xdut.gtail) - v(xdut.itail)
let tap1_filter = v(xdut.vb1) - v(xdut.xlad.vl1)
let tap2_filter = v(xdut.vb2) - v(xdut.xlad.vm2)
let tap3_filter = v(xdut.vb3) - v(xdut.xlad.vl3)
wrdata filters.txt gate_filter tap1_filter tap2_filter tap3_filter

* OXIDE STRESS
* varactor gate to its tap, bank switch gate to its nodes (on and off units), core gate to drain and source
let varactor = vecmax(abs(v(xdut.xvar.gp1) - v(xdut.vb1)))
let varactor = max(varactor, vecmax(abs(v(xdut.xvar.gn1) - v(xdut.vb1))))
let varactor = max(varactor, vecmax(abs(v(xdut.xvar.gp2) - v(xdut.vb2))))
let varactor = max(varactor, vecmax(abs(v(xdut.xvar.gn2) - v(xdut.vb2))))
let varactor = max(varactor, vecmax(abs(v(xdut.xvar.gp3) - v(xdut.vb3))))
let varactor = max(varactor, vecmax(abs(v(xdut.xvar.gn3) - v(xdut.vb3))))
let bank = vecmax(abs(v(xdut.xbank.xu2a_gate) - v(xdut.xbank.xu2a_sp)))
let bank = max(bank, vecmax(abs(v(xdut.xbank.xu2a_gate) - v(xdut.xbank.xu2a_sn))))
let bank = max(bank, vecmax(abs(v(xdut.xbank.xu0_gate) - v(xdut.xbank.xu0_sp))))
let bank = max(bank, vecmax(abs(v(xdut.xbank.xu0_gate) - v(xdut.xbank.xu0_sn))))
let core = vecmax(abs(tank))
let core = max(core, vecmax(abs(v(lp) - tail)))
let core = max(core, vecmax(abs(v(ln) - tail)))
echo "oxide $&varactor $&bank $&core" > oxide.txt
.endc
.end
