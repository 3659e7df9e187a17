* The leaf subcircuits come from the cell netlist that each bench is given.
.include jacl_wires.spice
.include jacl_counter.spice

.subckt jacl_vco VDD VSS EN VCTRL B2 B1 B0 TEST LP LN OUTP OUTN DIV CLK_REF RST_N SDO DONE
XBIAS VDD VSS EN ITAIL GTAIL IBUF IPRE jacl_bias
XCORE VDD VSS ITAIL GTAIL LP LN jacl_core
XVAR LP LN VCI VB1 VB2 VB3 VSS jacl_varactor
XLAD VDD VSS EN VCTRL VCI VB1 VB2 VB3 jacl_ladder
XBANK LP LN B2 B1 B0 VDD VSS jacl_bank
XBUF VDD VSS LP LN IBUF OUTP OUTN jacl_buffer
XPRE VDD VSS TEST IPRE OUTP OUTN DIV jacl_prescaler
XWIRE LP LN OUTP OUTN VSS jacl_wires
XCOUNT VDD VSS CLK_REF RST_N EN TEST DIV SDO DONE jacl_counter
.ends jacl_vco
