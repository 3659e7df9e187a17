.subckt jacl_bias VDD VSS EN ITAIL GTAIL IBUF IPRE

* ENABLE INVERTER
XMinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CONSTANT-GM CORE
XMn1 Z1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 25 uA unit, gm/ID about 10
XMnc1 NB VCN Z1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMn2 Z2 NB NR VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ K = 4
XMnc2 PB VCN Z2 VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XRcore NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15.6  $ sets 25 uA through (1 - 1/sqrt(K))^2 / R^2
XMp1 W1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ lvt for headroom at 1.62 V
XMpc1 PB VCP W1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMp2 W2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMpc2 NB VCP W2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* CASCODE BIASES
XMpvn VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 12.5 uA
XMnvn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.25 V above NB
XMnvp VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 12.5 uA
XMpvp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.25 V below PB

* START-UP
* S is precharged high while EN is low, so the kick acts at the first EN edge. The kicks sit behind
* EN-gated series devices to avoid a path through the disable clamps. Msdn, a copy of the
* core diode, overpowers the sub-uA pull-up once the core is up and drops S to VSS. The MIM cap
* from S to VDD keeps the kicks on when their far ends swing at the EN edge.
XMsup S ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
XMsdn S NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCS S VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMspre S EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick K1 S NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkpb PB S K4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkcn K2 S VCN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkcp VCP S K3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICK ENABLES
XMken1 VDD EN K1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMken4 K4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMken2 VDD EN K2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMken3 K3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISABLE CLAMPS
XMofp PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMofn NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMofcn VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMofcp VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SINK OUTPUTS
* Left without cascodes because the prescaler and tail diodes put these nodes near 0.3 V at 1.62 V.
XMtail ITAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ 4 x unit
XMpre IPRE NB VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96  $ 0.8 x unit

* BUFFER SOURCE
XMbuf W3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ 2 x unit
XMbufc IBUF VCP W3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* TAIL GATE FILTER
XRF ITAIL GTAIL VSS sky130_fd_pr__res_high_po w=0.35 l=215  $ 200 kohm
XCF VDD GTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=6 nf=100 ad=72.5 as=72.5 pd=1020 ps=1020  $ 50 pF inverted
XMgup GTAIL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DRIVE TIMING
* F falls once the reference is up. Its own weak pull-up, rather than the start-up node S, is
* used because the kicks pull S down for tens of ns at the EN edge.
XMfpre F EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfup F ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfdn F NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfbp FB F VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfbn FB F VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The drive holds for about 70 ns after F (ss_cold), until the reference has come back from its
* overshoot, because GTAIL keeps whatever level it is released at for microseconds.
XRD FB FBD VSS sky130_fd_pr__res_high_po w=0.35 l=400
XCD VSS FBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdp1 DN1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2 DRV1 FBD DN1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn1 DRV1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdn2 DRV1 FBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdbp DRVB DRV1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdbn DRVB DRV1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* squared release edge, so that the switch and the sink open together
XMdrp DRV DRVB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrn DRV DRVB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap1 AN1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap2 PHA FB AN1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMan1 PHA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMan2 PHA FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REPLICA DRIVE
XMR RD GTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=80 ad=58 as=58 pd=76 ps=76  $ ten times XMD in the core
* An nfet alone closes the replica loop, because the off leakage of a pfet from RD, which sits
* at VDD after release, through 200 kohm shifts the tail by several percent when hot.
XMgn RD DRV GTAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8
XMrp W4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMrpc W5 VCP W4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMrps RN DRVB W5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrn RN RN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrs RS RN VSS VSS sky130_fd_pr__nfet_01v8 w=74 l=0.5 nf=16 ad=10.73 as=11.4 pd=79.48 ps=84.44  $ 37 x XMrn, trimmed on the tail current after release
XMrsw RD DRV RS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8
XMoff RN DRVB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE-FREE SLEW
* pulls RD down from EN until F falls, so GTAIL slews before the reference is up
XMa RA PHA VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=44.64 ps=55.8
XRA RD RA VSS sky130_fd_pr__res_high_po w=1.41 l=3

.ends jacl_bias
