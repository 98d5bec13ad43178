# Timing of the hit encoder inside the sigtag macro, 50 MHz
current_design sigtag_encoder

create_clock -name clk -period 20.0 [get_ports clk]

set ematch [get_ports {ematch[*]}]
set valid  [get_ports {valid[*]}]
set search [get_ports search]
set reset  [get_ports rst_n]

# The key and valid change no sooner than 1 ns after clk falls, because the falling edge takes the
# second sample, so their delays count from the falling edge. Without that 1 ns the flow puts
# 1.3 ns hold buffers into the shared logic, which the rising sample's setup pays for.

# ematch arrival, typed in because a fresh clone has no measured tree delay
# max: the key settles 5 ns before the rising edge, plus 3.8 ns, the ss key-to-ematch budget of
# 2.6 ns and 1.2 ns that the encoder gives up; without it the flow left 1.85 ns at ss from ematch0
# to the rising sample, and the lookup whose lowest hit falls took 1.08 ns at tt
set_input_delay -clock clk -clock_fall -max 8.8 $ematch
# min: the key hold of 1 ns plus the fastest ff tree figure on record (sl fall 0.118 ns)
set_input_delay -clock clk -clock_fall -min 1.1 $ematch

# max: settled 5 ns before the rising edge
set_input_delay -clock clk -clock_fall -max 5.0 $valid
set_input_delay -clock clk -clock_fall -min 1.0 $valid

# search goes to the clock gate's latch alone, which closes at the rising edge
set_input_delay -clock clk -clock_fall -max 5.0 $search
set_input_delay -clock clk -clock_fall -min 0.0 $search

# rst_n is released 2 to 5 ns after a rising edge, clear of both sampling edges
set_input_delay -clock clk -max 5.0 $reset
set_input_delay -clock clk -min 2.0 $reset

# outputs, read by the TLB controller on the next rising edge
# max: settled 4 ns after the falling edge, 6 ns left to the controller
set_output_delay -clock clk -max 6.0 [all_outputs]
# min: the controller's hold taken as zero
set_output_delay -clock clk -min 0.0 [all_outputs]

# the benches drive every input from a buf_2 and load each output with an inv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# 10 fF: an inv_2 input and the wire to it, rounded up
set_load 0.010 [all_outputs]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
