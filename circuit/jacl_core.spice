.subckt jacl_core VDD VSS ITAIL TP TN

* TAIL MIRROR
* 25 to 1 from the 100 uA reference, 1.25 uA/um keeps gm/ID near 12 (tail Vdsat about 0.17 V)
XMD ITAIL ITAIL VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=11.6 pd=15.2 ps=15.2
* tail gate filter, 1.5 kohm with the 5 pF tail gate gives about 8 ns
XRF ITAIL GTAIL VSS sky130_fd_pr__res_high_po w=1.41 l=5.3
XMT TAIL GTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=2000 l=0.5 nf=400 ad=290 as=290 pd=127 ps=127

* PMOS PAIR
* lvt from L = 0.35 um, n-well on the tail node to avoid body effect at ss_cold
XMP1 TP TN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=32 ad=46.4 as=46.4 pd=29.9 ps=29.9
XMP2 TN TP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=32 ad=46.4 as=46.4 pd=29.9 ps=29.9

* NMOS PAIR
* 9 uA/um at balance gives gm/ID about 13 at tt; 140 um holds the loop gain at 2.5 at ss_hot
XMN1 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.3 nf=28 ad=20.3 as=20.3 pd=18.7 ps=18.7
XMN2 TN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.3 nf=28 ad=20.3 as=20.3 pd=18.7 ps=18.7
.ends jacl_core
