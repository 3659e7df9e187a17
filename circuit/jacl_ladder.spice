.subckt jacl_ladder VDD VSS EN VB1 VB2 VB3

* ENABLE INVERTER
XMinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CORE
* RA/Rp = 9.8 makes the branch current times a res_high_po flat from -40 to 125 C, so every
* offset below is as well. Each PG mirror drops 0.15 V on its source resistor, which sets the
* ratios by resistors and still leaves headroom at 1.62 V and -40 C.
XMA A PG SMA VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 11.7 uA unit, short L for a light PG
XRsA VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=38.30  $ 0.15 V drop
XMB B PG SMB VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRsB VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=38.30
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 3 x 3 array with Q1
XQ2b VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XRp B B2 VSS sky130_fd_pr__res_high_po w=1 l=33.71
XRA A VSS VSS sky130_fd_pr__res_high_po w=1 l=340.58
XRB B VSS VSS sky130_fd_pr__res_high_po w=1 l=340.58
XMci1 PGA A TC VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1 mV offset is 2 % of the PTAT part
XMci2 DC B TC VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcl2 DC DC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcl1 PGA DC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMct TC NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRgc PGA PG VSS sky130_fd_pr__res_high_po w=1 l=1  $ loop break, opened by the testbench

* BIAS
XMpb NB PG SMPB VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRspb VDD SMPB VSS sky130_fd_pr__res_high_po w=1 l=38.30
XMnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The kick holds PG on the diode Mkd at about twice the final current until A passes an lvt
* threshold. Releasing it earlier leaves the core OTA with its inputs off at ss and -40 C.
XMsup S VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, gate tied to avoid EN coupling into S
XMsdn S A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspre S EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsbp SB S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsbn SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMksw X SB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkd PG PG SMKD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32
XRskd X SMKD VSS sky130_fd_pr__res_high_po w=1 l=8.70
XRk PG K2 VSS sky130_fd_pr__res_high_po w=1 l=45.01  $ about 70 uA
XMkick K2 S K1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMken K1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ANCHOR
* Four units into four pnps keep the emitter density, so E is unchanged and its shot noise halves.
XME E PG SME VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32
XRsE VDD SME VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRsEb VDD SME VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRsEc VDD SME VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRsEd VDD SME VSS sky130_fd_pr__res_high_po w=1 l=38.30
XQE VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEb VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEc VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEd VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40

* VB1 LOOP
* The offset current is eight units and R1 four parallel copies, which halves the share of Mu1,
* Rsu1 and R1 in the tap noise. R1 is 0.2 % shorter than four copies of the old single resistor
* would be, which puts VB1 back on its old value.
XMu1 U1 PG SMU1 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64
XRsu1 VDD SMU1 VSS sky130_fd_pr__res_high_po w=1 l=18.57
XRsu1b VDD SMU1 VSS sky130_fd_pr__res_high_po w=1 l=18.57
XRsu1c VDD SMU1 VSS sky130_fd_pr__res_high_po w=1 l=18.57
XRsu1d VDD SMU1 VSS sky130_fd_pr__res_high_po w=1 l=18.57
XR1 U1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=69.00  $ E - VB1, about 94 mV per kohm
XR1b U1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=69.00
XR1c U1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=69.00
XR1d U1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=69.00
XM1i1 O1 E T1 VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=2 nf=16 ad=13.92 as=13.92 pd=100.64 ps=100.64  $ lvt for E near 0.59 V at 125 C
XM1i2 D1 G1 T1 VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=2 nf=16 ad=13.92 as=13.92 pd=100.64 ps=100.64  $ l=2 for an offset that holds over supply
XM1l2 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ long L, because D1 follows VDD and O1 does not
XM1l1 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRg1 U1 G1 VSS sky130_fd_pr__res_high_po w=1 l=1  $ loop break, opened by the testbench
XM1t T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
* M1 is wide because it sits in triode at 50 mV when hot. A narrow one has little gain there, and
* the slow VB1 loop then lets the core's current noise through to the mean of the taps.
XM1 VL1 O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=23.2 pd=169.28 ps=169.28  $ 91 uA when hot
XCc1 O1 Z1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRz1 Z1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=8  $ moves the zero of Cc1 into the left half plane
XCz1 VL1 U1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ cancels the pole of R1 on U1 and G1

* VB3 LOOP
* Eight units flow in every branch of the sink, and the mirror Mns, Mu3 is 1:1 with equal
* resistor copies, so its ratio is exact. The 0.3 V drop on Rns and Ru3 and L = 2 cut the share of
* the sink in the tap noise. R3 is 0.8 % longer than four copies of the old single resistor would
* be, which puts VB3 back on its old value.
XR3 VL3 U3 VSS sky130_fd_pr__res_high_po w=1 l=53.92  $ VB3 - E, about 94 mV per kohm
XR3b VL3 U3 VSS sky130_fd_pr__res_high_po w=1 l=53.92
XR3c VL3 U3 VSS sky130_fd_pr__res_high_po w=1 l=53.92
XR3d VL3 U3 VSS sky130_fd_pr__res_high_po w=1 l=53.92
XMps NS PG SMPS VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64
XRsps VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRspsb VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRspsc VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRspsd VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRspse VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRspsf VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRspsg VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=38.30
XRspsh VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=38.30
XMns NS NS ZS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRns ZS VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19  $ 0.3 V drop
XRnsb ZS VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRnsc ZS VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRnsd ZS VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRnse ZS VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRnsf ZS VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRnsg ZS VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRnsh ZS VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XMu3 U3 NS ZU VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRu3 ZU VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRu3b ZU VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRu3c ZU VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRu3d ZU VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRu3e ZU VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRu3f ZU VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRu3g ZU VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XRu3h ZU VSS VSS sky130_fd_pr__res_high_po w=1 l=77.19
XM3i1 O3 E T3 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
XM3i2 D3 G3 T3 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=6.96 pd=50.32 ps=50.32
XM3l2 D3 D3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ low Vdsat, O3 sits 0.38 V below VDD at ff and 125 C
XM3l1 O3 D3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
XRg3 U3 G3 VSS sky130_fd_pr__res_high_po w=1 l=1  $ loop break, opened by the testbench
XM3t T3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XM3 VL3 O3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32  $ 0.37 V across it at 1.62 V and -40 C
XCc3 O3 Z3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRz3 Z3 VL3 VSS sky130_fd_pr__res_high_po w=1 l=3  $ moves the zero of Cc3 into the left half plane
XCz3 VL3 U3 sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ cancels the pole of R3 on U3 and G3
XMb3 O3 E U3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pulls O3 down while VB3 is far below, standard Vt to stay off when hot

* DIVIDER
XRdh VL3 VM2 VSS sky130_fd_pr__res_high_po w=1 l=44.24  $ VB2 by Rdl/(Rdh + Rdl), sum near 50 kohm
XRdl VM2 VL1 VSS sky130_fd_pr__res_high_po w=1 l=107.13

* PIN FEED
* The pins must settle within tens of ns: each well sits on 1 to 2.5 pF of gate capacitance
* and follows every VCTRL step by about half until the feed recharges it. With 0.8 Mohm here
* Kvco halved in the trim sweep (ratio 2.38 at tt). About 5 kohm keeps that under 25 ns and
* still steers the 4.9 GHz current into the pin MIM rather than into the loop outputs.
XRf1 VL1 VB1 VSS sky130_fd_pr__res_high_po w=0.35 l=5
XRf2 VM2 VB2 VSS sky130_fd_pr__res_high_po w=0.35 l=5
XRf3 VL3 VB3 VSS sky130_fd_pr__res_high_po w=0.35 l=5
XCb1a VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb1b VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb2a VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb2b VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb3a VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb3b VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* DISABLE
XMofp PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMofn NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMof3 O3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMof1 O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd1 VB1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd2 VB2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd3 VB3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VL3 holds about 5 pF in Cz3 and Cc3, which would otherwise take about 100 ns to drain through Rf3.
XMpl3 VL3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends jacl_ladder
