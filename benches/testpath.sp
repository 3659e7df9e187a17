JACL test path from the tank through the prescaler to the counter's serial frame
.include circuit/jacl_vco.spice
.include circuit/jacl_coil.spice
.include benches/fixture.spice
.include benches/kick.spice

* TEST MODE
* TEST rises once the tank has settled, and RST_N follows so that the prescaler is running
* before the counter is released.
Ven en_drive 0 {vdd}
Vtest test_drive 0 PWL(0 0 150n 0 150.1n {vdd})
Vb2 b2_drive 0 {vdd}
Vb1 b1_drive 0 0
Vb0 b0_drive 0 0
Vctrl vctrl_drive 0 0.9

* TESTER
* The reference runs at 1 GHz in place of 16 MHz, so that the 1024-cycle gate lasts 1.024 us.
* Both pins are driven through 50 ohm, against the fixture's 1 kohm to ground.
Vclk_ref clk_ref_drive 0 PULSE(0 {vdd} 0.5n 20p 20p 480p 1n)
Rclk_ref_source clk_ref_drive clk_ref 50
Vrst_n rst_n_drive 0 PWL(0 0 170n 0 170.1n {vdd})
Rrst_n_source rst_n_drive rst_n 50

.save v(lp) v(ln) v(clk_ref) v(sdo) v(done)
.tran 10p 1260n 0 10p

.control
run
let tank = v(lp) - v(ln)
let clock = v(clk_ref)
let serial = v(sdo)
let frame = v(done)
wrdata testpath.txt tank clock serial frame
.endc
.end
