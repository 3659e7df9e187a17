.subckt jacl_bank TP TN B2 B1 B0 VDD VSS
* centring MIM side in um (346 fF), sets the trimmed code at typical near the middle
.param centring_side=13

* CENTRING CAP
XCF TN TP sky130_fd_pr__cap_mim_m3_1 w={centring_side} l={centring_side}

* ON LEVEL
* The switch gates are driven from 0.96 VDD. At 1.98 V a gate at VDD has the whole supply
* across its oxide before the tank's common-mode step and ripple move the gate and the nodes.
XRL1 VDD VON VSS sky130_fd_pr__res_high_po w=0.35 l=7      $ 7.4 kohm
XRL2 VON VSS VSS sky130_fd_pr__res_high_po w=0.35 l=190    $ 177 kohm, 10 uA

* CODE DRIVERS
XB0 B0 BN0 BD0 VDD VON VSS jacl_bank_driver
XB1 B1 BN1 BD1 VDD VON VSS jacl_bank_driver
XB2 B2 BN2 BD2 VDD VON VSS jacl_bank_driver

* UNITS
XU0 TP TN BD0 BN0 VSS jacl_bank_unit
XU1A TP TN BD1 BN1 VSS jacl_bank_unit
XU1B TP TN BD1 BN1 VSS jacl_bank_unit
XU2A TP TN BD2 BN2 VSS jacl_bank_unit
XU2B TP TN BD2 BN2 VSS jacl_bank_unit
XU2C TP TN BD2 BN2 VSS jacl_bank_unit
XU2D TP TN BD2 BN2 VSS jacl_bank_unit
.ends jacl_bank

.subckt jacl_bank_driver B BN BD VDD VON VSS
XN1 BN B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 BN B VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ BN feeds 10 kohm of node dividers on bit 2
XN2 BD BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 BD BN VON VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends jacl_bank_driver

* unit_side: MIM side in um (182 fF a side at 2 fF/um2), sets the band step
* fingers: switch fingers of 5 um, set the on-state Q and the off-state parasitics
.subckt jacl_bank_unit TP TN ON OFF VSS unit_side=9.4 fingers=12

* UNIT CAPS
XCP SP TP sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
XCN SN TN sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

* SWITCH
* Each node takes half of the fingers+1 diffusion strips, 0.29 um wide.
XMS SP GATE SN VSS sky130_fd_pr__nfet_01v8 w={5*fingers} l=0.15 nf={fingers}
+ ad={0.725*(fingers+1)} as={0.725*(fingers+1)} pd={5.29*(fingers+1)} ps={5.29*(fingers+1)}

* GATE FEED
* 60 kohm gives the gate a time constant of about 3 ns, so the gate rides down with the nodes
* on the start-up common-mode step and the code edges kick the nodes less.
XRG ON GATE VSS sky130_fd_pr__res_high_po w=0.35 l=60

* NODE BIAS
* off nodes sit at VDD/2 so that no junction forward biases and no oxide sees more than VDD
XRPU SP OFF VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRPD SP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRNU SN OFF VSS sky130_fd_pr__res_high_po w=0.35 l=42
XRND SN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42
.ends jacl_bank_unit
