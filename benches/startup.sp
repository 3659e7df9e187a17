JACL start-up from enable
.include circuit/jacl_vco.spice
.include circuit/jacl_coil.spice
.include benches/fixture.spice

* ENABLE
* EN is held low through the operating point, so the bias, tail and ladder start from zero current
Ven en_drive 0 PWL(0 0 1n 0 1.1n {vdd})
Vtest test_drive 0 0
Vb2 b2_drive 0 {vdd}
Vb1 b1_drive 0 0
Vb0 b0_drive 0 0
Vctrl vctrl_drive 0 0.9

* TANK NOISE
* Seeded white current noise across the tank at 4kT/Rp for Rp = 270 ohm, in 20 ps steps
* (sigma = sqrt(4kT/Rp / (2 x 20 ps)) = 1.2 uA), because trnoise can't be seeded.
Inoise lp ln TRRANDOM(1 20p 0 1.2u 0)

.save v(lp) v(ln) v(en)
.tran 5p 150n

.control
run
let tank = v(lp) - v(ln)
let enable = v(en)
wrdata startup.txt tank enable
.endc
.end
