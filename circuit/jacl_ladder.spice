.subckt jacl_ladder VB3 VB2 VB1 VSS

* TAPS
* About 1 mA from jacl_bias into VB3 puts the taps at 1.48, 0.96 and 0.70 V at tt.
* The ladder is kept near 1.5 kohm because every gate's Cc + Cv returns its charge through
* it after start, and a slower ladder would hold the frequency off for hundreds of ns.
XR3 VB3 VB2 VSS sky130_fd_pr__res_high_po w=5.73 l=8.0
XR2 VB2 VB1 VSS sky130_fd_pr__res_high_po w=5.73 l=3.44
XR1 VB1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=11.13
.ends jacl_ladder
