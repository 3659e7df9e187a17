JACL oxide from enable with VCTRL at the top of its allowed range
.include circuit/jacl_vco.spice
.include circuit/jacl_coil.spice
.include benches/fixture.spice

* ENABLE
* The tail starts the tank within about 50 ns of EN, long before the taps are up, so VCTRL
* sits at the top of its allowed range while the ladder holds VCI. The run ends well after
* VCI is released at every corner (about 350 ns at ss_hot). Code 0 has the largest Rp.
Ven en_drive 0 PWL(0 0 1n 0 1.1n {vdd})
Vtest test_drive 0 0
Vb2 b2_drive 0 0
Vb1 b1_drive 0 0
Vb0 b0_drive 0 0
Vctrl vctrl_drive 0 1.45

Inoise lp ln TRRANDOM(1 20p 0 1.2u 0)

.save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3)
+ v(xdut.xvar.gp1) v(xdut.xvar.gn1) v(xdut.xvar.gp2) v(xdut.xvar.gn2) v(xdut.xvar.gp3) v(xdut.xvar.gn3)
.tran 10p 550n 0 10p

.control
run
let enable_oxide_v = vecmax(abs(v(xdut.xvar.gp1) - v(xdut.vb1)))
let enable_oxide_v = max(enable_oxide_v, vecmax(abs(v(xdut.xvar.gn1) - v(xdut.vb1))))
let enable_oxide_v = max(enable_oxide_v, vecmax(abs(v(xdut.xvar.gp2) - v(xdut.vb2))))
let enable_oxide_v = max(enable_oxide_v, vecmax(abs(v(xdut.xvar.gn2) - v(xdut.vb2))))
let enable_oxide_v = max(enable_oxide_v, vecmax(abs(v(xdut.xvar.gp3) - v(xdut.vb3))))
let enable_oxide_v = max(enable_oxide_v, vecmax(abs(v(xdut.xvar.gn3) - v(xdut.vb3))))
let final_vb3_mv = v(xdut.vb3)[length(v(xdut.vb3)) - 1] * 1000
print enable_oxide_v final_vb3_mv
.endc
.end
