JACL test mode from TEST rising
.include circuit/jacl_vco.spice
.include circuit/jacl_coil.spice
.include benches/fixture.spice
.include benches/kick.spice

* TEST MODE
* TEST rises once the tank and its varactor gates have settled
Ven en_drive 0 {vdd}
Vtest test_drive 0 PWL(0 0 150n 0 150.1n {vdd})
Vb2 b2_drive 0 {vdd}
Vb1 b1_drive 0 0
Vb0 b0_drive 0 0
Vctrl vctrl_drive 0 0.9

.save v(lp) v(ln) v(div) v(test)
.tran 10p 700n 0 10p

.control
run
let tank = v(lp) - v(ln)
let divided = v(div)
let mode = v(test)
wrdata testmode.txt tank divided mode
.endc
.end
