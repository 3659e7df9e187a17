.subckt jacl_core VDD VSS ITAIL GTAIL TP TN

* TAIL MIRROR
* 51 to 1 from the 100 uA reference, 2.5 uA/um. The gate filter between ITAIL and GTAIL and
* its start-up drive are in jacl_bias.
XMD ITAIL ITAIL VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=5.8 pd=7.6 ps=7.6
XMT TAIL GTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=2040 l=0.25 nf=408 ad=296 as=296 pd=130 ps=130

* PMOS PAIR
* lvt from L = 0.35 um, n-well on the tail node to avoid body effect at ss_cold.
* The pair's gate charge over the swing is most of the tank capacitance that moves with
* temperature (220 fF from -40 to 125 C at 320 um), so the pair is kept at 160 um, which
* still leaves 2.2 mA of tail at ss_cold.
XMP1 TP TN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32 ad=23.2 as=23.2 pd=19.86 ps=19.86
XMP2 TN TP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=32 ad=23.2 as=23.2 pd=19.86 ps=19.86

* NMOS PAIR
* L = 0.15 um makes up the gm of the narrower PMOS pair, loop gain 2.57 at ss_cold
XMN1 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=27.3 as=27.3 pd=21.7 ps=21.7
XMN2 TN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=27.3 as=27.3 pd=21.7 ps=21.7
.ends jacl_core
