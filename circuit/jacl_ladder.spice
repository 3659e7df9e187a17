.subckt jacl_ladder VDD VSS EN VCTRL VCI VB1 VB2 VB3

* ENABLE INVERTER
XMinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CORE
* RA/Rp = 4.1 makes the branch current times a res_high_po flat from -40 to 125 C, so every
* offset below is as well. Each PG mirror drops about 0.26 V on its source resistor, which sets the
* ratios by resistors and still leaves headroom at 1.62 V and -40 C.
* Each tap moves with this current through R1 or R3, so the core sets most of a tap's own noise
* at 1 MHz. It runs 14 units a branch, a 64:1 emitter ratio and a wide OTA for that reason.
XMA A PG SMA VDD sky130_fd_pr__pfet_01v8_lvt w=224 l=1 nf=28 ad=32.48 as=32.48 pd=232.12 ps=232.12  $ 14 units of 10.4 uA, short L for a light PG
XRsA VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6  $ about 0.26 V drop
XRsAb VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAc VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAd VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAe VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAf VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAg VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAh VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAi VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAj VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAk VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAl VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAm VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsAn VDD SMA VSS sky130_fd_pr__res_high_po w=1 l=76.6
XMB B PG SMB VDD sky130_fd_pr__pfet_01v8_lvt w=224 l=1 nf=28 ad=32.48 as=32.48 pd=232.12 ps=232.12
XRsB VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBb VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBc VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBd VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBe VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBf VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBg VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBh VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBi VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBj VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBk VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBl VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBm VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsBn VDD SMB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 64 units against Q1
XQ2_2 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_25 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_26 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_27 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_28 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_29 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_30 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_31 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_32 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_33 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_34 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_35 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_36 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_37 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_38 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_39 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_40 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_41 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_42 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_43 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_44 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_45 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_46 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_47 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_48 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_49 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_50 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_51 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_52 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_53 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_54 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_55 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_56 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_57 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_58 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_59 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_60 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_61 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_62 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_63 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_64 VSS VSS B2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XRp B B2 VSS sky130_fd_pr__res_high_po w=1 l=24.78
XRpb B B2 VSS sky130_fd_pr__res_high_po w=1 l=24.78
XRpc B B2 VSS sky130_fd_pr__res_high_po w=1 l=24.78
XRpd B B2 VSS sky130_fd_pr__res_high_po w=1 l=24.78
XRA A VSS VSS sky130_fd_pr__res_high_po w=1 l=101.16
XRAb A VSS VSS sky130_fd_pr__res_high_po w=1 l=101.16
XRAc A VSS VSS sky130_fd_pr__res_high_po w=1 l=101.16
XRAd A VSS VSS sky130_fd_pr__res_high_po w=1 l=101.16
XRB B VSS VSS sky130_fd_pr__res_high_po w=1 l=101.16
XRBb B VSS VSS sky130_fd_pr__res_high_po w=1 l=101.16
XRBc B VSS VSS sky130_fd_pr__res_high_po w=1 l=101.16
XRBd B VSS VSS sky130_fd_pr__res_high_po w=1 l=101.16
XMci1 PGA A TC VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=80 ad=58 as=58 pd=423.2 ps=423.2  $ 1 mV offset is 1 % of the PTAT part
XMci2 DC B TC VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=80 ad=58 as=58 pd=423.2 ps=423.2
XMcl2 DC DC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=20 ad=11.6 as=11.6 pd=85.8 ps=85.8
XMcl1 PGA DC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=20 ad=11.6 as=11.6 pd=85.8 ps=85.8
XMct TC NB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=11.6 pd=85.8 ps=85.8
XRgc PGA PG VSS sky130_fd_pr__res_high_po w=1 l=1  $ loop break, opened by the testbench
XCpg PG ZPG sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ sets the crossover of the wide OTA
XRzpg ZPG VDD VSS sky130_fd_pr__res_high_po w=1 l=2  $ zero near the crossover

* BIAS
XMpb NB PG SMPB VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRspb VDD SMPB VSS sky130_fd_pr__res_high_po w=1 l=76.6
XMnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* The kick holds PG on the diode Mkd at about twice the final current until A passes an lvt
* threshold. Releasing it earlier leaves the core OTA with its inputs off at ss and -40 C.
* Mkd, Rk and the kick switches carry about 200 uA, because PG holds Cpg and the wide core
* mirrors and must still settle within about 200 ns.
XMsup S VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, gate tied to avoid EN coupling into S
XMsdn S A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspre S EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsbp SB S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsbn SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMksw X SB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMkd PG PG SMKD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=24 ad=27.84 as=27.84 pd=198.96 ps=198.96
XRskd X SMKD VSS sky130_fd_pr__res_high_po w=1 l=5.8
XRk PG K2 VSS sky130_fd_pr__res_high_po w=1 l=15
XMkick K2 S K1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMken K1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ANCHOR
* Four units into four pnps keep the emitter density, so E is unchanged and its shot noise halves.
XME E PG SME VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32
XRsE VDD SME VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsEb VDD SME VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsEc VDD SME VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRsEd VDD SME VSS sky130_fd_pr__res_high_po w=1 l=76.6
XQE VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEb VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEc VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEd VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40

* VB1 LOOP
* The offset current is eight units and R1 four parallel copies. R1 and R3 are trimmed with RA
* and Rp so that the taps sit at 0.226, 0.869 and 1.139 V at tt.
XMu1 U1 PG SMU1 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64
XRsu1 VDD SMU1 VSS sky130_fd_pr__res_high_po w=1 l=37.14
XRsu1b VDD SMU1 VSS sky130_fd_pr__res_high_po w=1 l=37.14
XRsu1c VDD SMU1 VSS sky130_fd_pr__res_high_po w=1 l=37.14
XRsu1d VDD SMU1 VSS sky130_fd_pr__res_high_po w=1 l=37.14
XR1 U1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=73.25  $ E - VB1, about 85 mV per kohm
XR1b U1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=73.25
XR1c U1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=73.25
XR1d U1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=73.25
XM1i1 O1 E T1 VSS sky130_fd_pr__nfet_01v8_lvt w=192 l=2 nf=32 ad=27.84 as=27.84 pd=201.28 ps=201.28  $ lvt for E near 0.59 V at 125 C
XM1i2 D1 G1 T1 VSS sky130_fd_pr__nfet_01v8_lvt w=192 l=2 nf=32 ad=27.84 as=27.84 pd=201.28 ps=201.28  $ l=2 for an offset that holds over supply
XM1l2 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ long L, because D1 follows VDD and O1 does not
XM1l1 O1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XRg1 U1 G1 VSS sky130_fd_pr__res_high_po w=1 l=1  $ loop break, opened by the testbench
XM1t T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
* M1 is wide because it sits in triode at 50 mV when hot. A narrow one has little gain there, and
* the slow VB1 loop then lets the core's current noise through to the mean of the taps.
XM1 VL1 O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=23.2 pd=169.28 ps=169.28  $ 94 uA when hot
XCc1 O1 Z1 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRz1 Z1 VL1 VSS sky130_fd_pr__res_high_po w=1 l=8  $ moves the zero of Cc1 into the left half plane
XCz1 VL1 U1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ cancels the pole of R1 on U1 and G1

* VB3 LOOP
* Eight units flow in every branch of the sink, and the mirror Mns, Mu3 is 1:1 with equal
* resistor copies, so its ratio is exact. The 0.3 V drop on Rns and Ru3 and L = 2 cut the share of
* the sink in the tap noise.
XR3 VL3 U3 VSS sky130_fd_pr__res_high_po w=1 l=58.17  $ VB3 - E, about 82 mV per kohm
XR3b VL3 U3 VSS sky130_fd_pr__res_high_po w=1 l=58.17
XR3c VL3 U3 VSS sky130_fd_pr__res_high_po w=1 l=58.17
XR3d VL3 U3 VSS sky130_fd_pr__res_high_po w=1 l=58.17
XMps NS PG SMPS VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64
XRsps VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRspsb VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRspsc VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRspsd VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRspse VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRspsf VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRspsg VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=76.6
XRspsh VDD SMPS VSS sky130_fd_pr__res_high_po w=1 l=76.6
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
* Four copies a side, so the divider alone charges CB2 during start-up.
XRdh VL3 VM2 VSS sky130_fd_pr__res_high_po w=1 l=29.27  $ VB2 by Rdl/(Rdh + Rdl)
XRdhb VL3 VM2 VSS sky130_fd_pr__res_high_po w=1 l=29.27
XRdhc VL3 VM2 VSS sky130_fd_pr__res_high_po w=1 l=29.27
XRdhd VL3 VM2 VSS sky130_fd_pr__res_high_po w=1 l=29.27
XRdl VM2 VL1 VSS sky130_fd_pr__res_high_po w=1 l=71.42
XRdlb VM2 VL1 VSS sky130_fd_pr__res_high_po w=1 l=71.42
XRdlc VM2 VL1 VSS sky130_fd_pr__res_high_po w=1 l=71.42
XRdld VM2 VL1 VSS sky130_fd_pr__res_high_po w=1 l=71.42

* PIN FILTERS
* The wells couple to VCI through each pair's gate capacitance Cv (about 2.4, 0.86 and 1.03 pF
* in effect), so CB is near 25 Cv at cap low to keep the Kvco dip after a control step
* under 5 %.
XRt1 VL1 VB1 VSS sky130_fd_pr__res_high_po w=0.35 l=90  $ about 100 kohm
XRt2 VM2 VB2 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XRt3 VL3 VB3 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XCb1a VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCb1b VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCb1c VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCb1d VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCb1e VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCb1f VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCb2a VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCb2b VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCb2c VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCb2d VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCb2e VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCb3a VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCb3b VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCb3c VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCb3d VB3 VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* FILTER BYPASS
* Closed from EN until TF passes the inverter threshold, so the loop outputs charge CB directly.
* Rs1 and Rs3 put a zero near 3 MHz on each loop while CB hangs on its output.
XMs1 VL1 BYPASS S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRs1 S1 VB1 VSS sky130_fd_pr__res_high_po w=1 l=1
XMs3 VL3 FILTER S3 VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32
XRs3 S3 VB3 VSS sky130_fd_pr__res_high_po w=1 l=2
XMs2n VM2 BYPASS VB2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ lvt, VB2 sits mid-rail at 1.62 V and -40 C
XMs2p VM2 FILTER VB2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* CONTROL HOLD
* VCI stays at VSS until TH passes the inverter threshold, because the tank reaches full
* swing long before the taps and VCTRL plus the gate swing over a low well passes 1.98 V.
* The gate is lvt on both sides to stay below 200 ohm from 0 to 1.45 V at ss and -40 C.
XMvn VCTRL RUN VCI VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMvp VCTRL RUNB VCI VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=165.8 ps=165.8
XMvd VCI RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START TIMERS
* VCI is released first and the bypass opened later, so that the charge of the gates'
* step onto the wells is taken by the loops rather than by the 100 kohm filters.
XRth EN TH VSS sky130_fd_pr__res_high_po w=0.35 l=230  $ about 250 ns to the threshold
XCth TH VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XMthr TH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMthp HD TH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long L against the slow edge
XMthn HD TH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrnp RUN HD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnn RUN HD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrbp RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrbn RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRtf EN TF VSS sky130_fd_pr__res_high_po w=0.35 l=345  $ about 700 ns to the threshold
XCtf TF VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XMtfr TF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtfp FD TF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtfn FD TF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two more stages sharpen the slow edge of FD, so the switches open together.
XMep FE FD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen FE FD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgp FG FE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgn FG FE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfp FILTER FG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMfn FILTER FG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp BYPASS FILTER VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn BYPASS FILTER VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DISABLE
XMofp PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lifts PG and Cpg in about 40 ns
XMofn NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMof3 O3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMof1 O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd1 VB1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpd2 VB2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpd3 VB3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cz3 and Cc3 hold about 5 pF on VL3, and Cz1 pulls VL1 about 50 mV below VSS when U1 falls.
XMpl3 VL3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpl1 VL1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends jacl_ladder
