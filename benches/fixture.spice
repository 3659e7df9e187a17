* SUPPLY AND TANK
Vdd vdd 0 {vdd}
XDUT vdd 0 en vctrl b2 b1 b0 test lp ln outp outn div clk_ref rst_n sdo done jacl_vco
XCOIL lp ln jacl_coil

* NEXT STAGES
* synthesizer divider inputs, the counter's first flop and the tester's inputs
Cop outp 0 50f
Con outn 0 50f
Cdiv div 0 5f
Csdo sdo 0 5f
Cdone done 0 5f

* PIN DRIVERS
Ren en_drive en 1k
Rtest test_drive test 1k
Rb2 b2_drive b2 1k
Rb1 b1_drive b1 1k
Rb0 b0_drive b0 1k
* CLK_REF and RST_N rest low unless a bench drives them, so the counter stays in reset.
Rclk_ref clk_ref 0 1k
Rrst_n rst_n 0 1k
* loop filter output: 1 kohm behind 2 pF of local decoupling
Rctrl vctrl_drive vctrl 1k
Cctrl vctrl 0 2p
