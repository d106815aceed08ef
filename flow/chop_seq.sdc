current_design chop_seq

# clock
create_clock -name clk -period 5000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# chop_en, phase and bias_ok enter through two-stage synchronisers and rst_n is released
# while every counter is held, so none of them has a clk relation to meet. We bound their
# wire delay instead, and drop the hold checks, which would only pad the inputs.
set asynchronous [get_ports {chop_en phase bias_ok rst_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# chop
# chop is clk itself behind a mux, so the clock is data into this port. The two output delays
# make every path to chop (clk through the select, each level register through its data pin)
# settle within 20 ns of the clk edge that launches it, whichever edge that is.
set chop_budget 20
set_output_delay [expr {2500 - $chop_budget}] -max -clock clk [get_ports chop]
set_output_delay 0 -min -clock clk -add_delay [get_ports chop]
set_output_delay [expr {2500 - $chop_budget}] -max -clock clk -clock_fall -add_delay [get_ports chop]
set_output_delay 0 -min -clock clk -clock_fall -add_delay [get_ports chop]

# ready
# ready is a status level whose count moves once a period, so a period is its budget. The
# path from bias_ok keeps the 20 ns bound above.
set_output_delay 0 -clock clk [get_ports ready]
