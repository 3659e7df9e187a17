* SQUARER
* OUT and FEED are joined by the parent cell. Keep them apart here so that the
* testbench can open the self-bias loop with a series source.
.subckt jacl_prescaler_squarer VDDP VSS INP INN IPRE OUT FEED CLK

* pfet gate bias
* The diode sits on the switched supply, so the 20 uA from IPRE stops when
* TEST is low and the bias tracks the squarer pfet source.
XPB IPRE IPRE VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB IPRE GP VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 k, about 5 ns with the gate node

* split-gate coupling
XCN INP GN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; 12 fF, 4.6 k at 2.9 GHz
XCP INP GP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XRF FEED GN VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 k, loop unity gain near 160 MHz

* squaring inverter
XMP OUT GP VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 220 uA, 11x the IPRE diode
XMN OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm 0.9 mS

* edge restoring inverter
* The nfet gate takes OUT directly and the pfet gate is coupled onto the IPRE
* bias, so this stage switches at the squarer's own operating point at every
* corner. A plain inverter trips well below the 1.07 V OUT level and leaves
* CLK stuck low.
XCP2 OUT GP2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; 22 fF against the pfet gate
XRB2 IPRE GP2 VSS sky130_fd_pr__res_high_po w=0.35 l=150
XMP2 CLK GP2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 2x the squarer, drives 6 um of TSPC clock gates
XMN2 CLK OUT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INN dummy load
XCND INN DN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCPD INN DP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XRFD DN GN VSS sky130_fd_pr__res_high_po w=0.35 l=150
XRBD DP IPRE VSS sky130_fd_pr__res_high_po w=0.35 l=150
XMND VSS DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD VDDP DP VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends jacl_prescaler_squarer

* TSPC DIVIDE BY 2
* D is tied to the inverted output Q.
.subckt jacl_prescaler_tspc VDDP VSS CLK Q wn=1 wp=2
XP1 N1 Q VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XP2 A CLK N1 VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN1 A Q VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

XP3 B CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN2 B A N2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XN3 N2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

XP4 Q B VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN4 Q CLK N3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XN5 N3 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends jacl_prescaler_tspc

* PRESCALER
.subckt jacl_prescaler VDD VSS TEST IPRE INP INN DIV

* test-mode supply header
XPT TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPH VDDP TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 65 mV drop at ss_hot

* front end
XSQ VDDP VSS INP INN IPRE OUT OUT CLK jacl_prescaler_squarer

* divide by 16
XD1 VDDP VSS CLK Q1 jacl_prescaler_tspc wn=1 wp=2 ; toggles at 3.3 GHz at ss_cold
XD2 VDDP VSS Q1 Q2 jacl_prescaler_tspc wn=1 wp=2
XD3 VDDP VSS Q2 Q3 jacl_prescaler_tspc wn=0.5 wp=1
XD4 VDDP VSS Q3 Q4 jacl_prescaler_tspc wn=0.5 wp=1

* output NOR holds DIV low outside test mode
XPO1 M Q4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO2 DIV TESTB M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 DIV Q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNO2 DIV TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends jacl_prescaler
