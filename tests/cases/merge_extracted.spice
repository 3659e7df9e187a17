* pair, extracted
.subckt pair TP TN TAIL VSS
X0 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X1 VSS TN TP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.3
X2 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X3 VSS TN TP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.3
X4 tail TP tail tail sky130_fd_pr__pfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=5 l=0.5
X5 tail TP tail tail sky130_fd_pr__pfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=5 l=0.5
X6 tail TP tail tail sky130_fd_pr__pfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=5 l=0.5
X7 tail TP tail tail sky130_fd_pr__pfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=5 l=0.5
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.3
C0 TP TN 9.2e-14
C1 TP VSS 4.1e-14
.ends pair
