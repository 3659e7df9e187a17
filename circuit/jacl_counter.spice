* LOGIC MODEL
* The counter's cell netlist runs in Icarus under d_cosim. make counter builds it and writes the
* model line, which names the simulation from $ROOT for signoff and benches/trim.py to fill in.
.include ../build/counter/jacl_counter_logic.spice

* Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit. Keep 7, so
* that the analog blocks take the same steps as without the counter.
.options xtrtol=7

.subckt jacl_counter VDD VSS CLK_REF RST_N EN TEST DIV SDO DONE
* The bridge delays are far below their 1 ns default, because the test-path bench runs
* CLK_REF at 1 GHz.

* INPUTS
* Each input switches at half the supply, with no unknown band between 0 and 1.
Ehalf half VSS VDD VSS 0.5
Ainputs [%vd(CLK_REF half) %vd(RST_N half) %vd(EN half) %vd(TEST half) %vd(DIV half)]
+ [clk_ref_d rst_n_d en_d test_d div_d] jacl_counter_inputs
.model jacl_counter_inputs adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* LOGIC
Alogic [clk_ref_d rst_n_d en_d test_d div_d] [sdo_d done_d] jacl_counter_logic

* OUTPUTS
* The bridges give 0 to 1 V, scaled to the supply.
Aoutputs [sdo_d done_d] [sdo_level done_level] jacl_counter_outputs
.model jacl_counter_outputs dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
Bsdo SDO VSS V=V(sdo_level)*V(VDD,VSS)
Bdone DONE VSS V=V(done_level)*V(VDD,VSS)
.ends jacl_counter
