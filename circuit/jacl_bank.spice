.subckt jacl_bank TP TN B2 B1 B0 VDD VSS

* CENTRING CAP
XCF TP TN sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* CODE DRIVERS
XB0 B0 BN0 BD0 VDD VSS jacl_bank_driver
XB1 B1 BN1 BD1 VDD VSS jacl_bank_driver
XB2 B2 BN2 BD2 VDD VSS jacl_bank_driver

* UNITS
XU0 TP TN BD0 BN0 VSS jacl_bank_unit
XU1A TP TN BD1 BN1 VSS jacl_bank_unit
XU1B TP TN BD1 BN1 VSS jacl_bank_unit
XU2A TP TN BD2 BN2 VSS jacl_bank_unit
XU2B TP TN BD2 BN2 VSS jacl_bank_unit
XU2C TP TN BD2 BN2 VSS jacl_bank_unit
XU2D TP TN BD2 BN2 VSS jacl_bank_unit
.ends jacl_bank

.subckt jacl_bank_driver B BN BD VDD VSS
XN1 BN B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 BN B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 BD BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 BD BN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends jacl_bank_driver

.subckt jacl_bank_unit TP TN ON OFF VSS
* 104 fF each side gives a 52 fF differential step
XCP TP SP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCN TN SN sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
* 40 um keeps the on-state Q near 20 at 2.4 GHz
XMS SP GATE SN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=12.9 ps=12.9
* The gate is fed through 20 kohm so that it rides on the common-mode ripple that reaches
* the switch nodes through the MIMs. A gate held hard at VDD saw 2.06 V at ff_cold.
XRG ON GATE VSS sky130_fd_pr__res_high_po w=0.35 l=20
* off nodes sit at VDD/2 so that no junction forward biases and no oxide sees more than VDD
XRPU SP OFF VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRPD SP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRNU SN OFF VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRND SN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42
.ends jacl_bank_unit
