current_design jacl_counter

# CLOCKS
set reference_period 62.5
set divided_period 5.5

create_clock -name CLK_REF -period $reference_period [get_ports CLK_REF]
create_clock -name DIV -period $divided_period [get_ports DIV]
set_clock_uncertainty 0.1 [all_clocks]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# TESTER PORTS
set reset_inputs [get_ports {RST_N EN TEST}]
set tester_outputs [get_ports {SDO DONE}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $tester_outputs
set_output_delay -clock CLK_REF -max [expr {0.2 * $reference_period}] $tester_outputs
set_output_delay -clock CLK_REF -min 0 $tester_outputs

# The reset inputs are asynchronous. CLK_REF only anchors them so that every input has a
# delay, and the bound below replaces the recovery check.
set_input_delay -clock CLK_REF 0 $reset_inputs

# CROSSINGS
# The clocks are asynchronous. Every path between them, and from the reset inputs, is bounded
# to one DIV period without clock latency, and its hold check is dropped because the two
# launch and capture edges have no fixed relation.
set crossing_delay $divided_period

set release_flops [get_cells {release_sync[*}]
set gate_flop [get_cells {gate$*}]
set busy_first [get_cells {busy_sync[0]*}]
set gate_first [get_cells {gate_sync[0]*}]
set gate_last [get_cells {gate_sync[1]*}]
set count_flops [get_cells {count[*}]
set frame_flops [get_cells {frame[*}]
set divided_flops [get_cells {gate_sync[* count[*}]

# reset inputs into the release synchroniser
set_max_delay $crossing_delay -ignore_clock_latency -from $reset_inputs -to $release_flops
set_false_path -hold -from $reset_inputs

# reset release into the DIV domain
set_max_delay $crossing_delay -ignore_clock_latency \
    -from [get_cells {release_sync[1]*}] -to $divided_flops
set_false_path -hold -from [get_cells {release_sync[1]*}] -to $divided_flops

# gate into the DIV domain
set_max_delay $crossing_delay -ignore_clock_latency -from $gate_flop -to $gate_first
set_false_path -hold -from $gate_flop -to $gate_first

# gate back into the reference domain
set_max_delay $crossing_delay -ignore_clock_latency -from $gate_last -to $busy_first
set_false_path -hold -from $gate_last -to $busy_first

# count into the frame, which is loaded only after the gate has come back low
set_max_delay $crossing_delay -ignore_clock_latency -from $count_flops -to $frame_flops
set_false_path -hold -from $count_flops -to $frame_flops
