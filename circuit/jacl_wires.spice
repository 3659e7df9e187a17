.subckt jacl_wires TP TN OUTP OUTN VSS
* ideal C because these stand for routing, not for a drawn capacitor
CTP TP VSS 20f
CTN TN VSS 20f
COP OUTP VSS 10f
CON OUTN VSS 10f
.ends jacl_wires
