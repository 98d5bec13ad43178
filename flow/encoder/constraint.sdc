# Timing of the hit encoder inside the sigtag macro, 50 MHz
current_design sigtag_encoder

create_clock -name clk -period 20.0 [get_ports clk]

set ematch     [get_ports {ematch[*]}]
set controller [get_ports {valid[*] search rst_n}]

# ematch arrival, typed in because a fresh clone has no measured tree delay
# max: the key settles 5 ns before the capturing edge (15 ns), plus the ss key-to-ematch budget of 2.6 ns
set_input_delay -clock clk -max 17.6 $ematch
# min: the key hold of 2 ns plus the fastest ff tree figure on record (sl fall 0.118 ns), rest of the tree taken as zero
set_input_delay -clock clk -min 2.1 $ematch

# controller inputs keep the key's window
# max: settled 5 ns before the capturing edge
set_input_delay -clock clk -max 15.0 $controller
# min: held 2 ns after it
set_input_delay -clock clk -min 2.0 $controller

# registered outputs, read by the TLB controller
# max: half the period left to the controller
set_output_delay -clock clk -max 10.0 [all_outputs]
# min: the controller's hold taken as zero
set_output_delay -clock clk -min 0.0 [all_outputs]

# the benches drive every input from a buf_2 and load each output with an inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# 10 fF: an inv_2 input and the wire to it, rounded up
set_load 0.010 [all_outputs]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
