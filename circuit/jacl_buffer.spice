.subckt jacl_buffer VDD VSS TP TN IBUF OUTP OUTN

* SINK MIRROR
XMD IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 uA reference
XMSP OUTP IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=13 ad=4.06 as=4.06 pd=32.06 ps=32.06 ; 0.6 mA, see below
XMSN OUTN IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=13 ad=4.06 as=4.06 pd=32.06 ps=32.06 ; 0.6 mA, see below
* The sinks take 13 diode fingers rather than 12 because they sit near 0.5 V drain
* while the diode sits near 0.95 V, and lose about 8% of the ratio to that.

* COUPLING
XCP GP TP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 102 fF over 16 fF at the gate, 0.87 coupling
XCN GN TN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 102 fF over 16 fF at the gate, 0.87 coupling
* The bottom plate (c1, met3) faces the tank, so its substrate capacitance lands on
* the low-impedance tank node instead of dividing down the gate swing.

* GATE DIVIDERS
* Two units over seven of 15.9 kohm set the gate at 0.78 VDD with 13 uA a side. The
* 25 kohm at the gate alone would take about 0.4% off the tank resistance, and the
* follower's negative input resistance cancels part of that.
XRTP1 VDD RTP1 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRTP2 RTP1 GP VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBP1 GP RBP1 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBP2 RBP1 RBP2 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBP3 RBP2 RBP3 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBP4 RBP3 RBP4 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBP5 RBP4 RBP5 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBP6 RBP5 RBP6 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBP7 RBP6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15

XRTN1 VDD RTN1 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRTN2 RTN1 GN VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBN1 GN RBN1 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBN2 RBN1 RBN2 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBN3 RBN2 RBN3 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBN4 RBN3 RBN4 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBN5 RBN4 RBN5 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBN6 RBN5 RBN6 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRBN7 RBN6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15

* FOLLOWERS
XMFP VDD GP OUTP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16 ; 25 uA/um keeps VGS low for the ss_cold rest level
XMFN VDD GN OUTN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16 ; 25 uA/um keeps VGS low for the ss_cold rest level

.ends jacl_buffer
