.subckt pair TP TN TAIL VSS
XA TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3 nf=4 ad=2.9 as=2.9 pd=20 ps=20
XB1 TAIL TP TAIL TAIL sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1 as=1 pd=5 ps=5
XB2 TAIL TP TAIL TAIL sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1 as=1 pd=5 ps=5
.ends pair
