current_design lna_cal

# calibration clock
create_clock -name clk -period 100 [get_ports clk]

# environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decision
# COMP can change only after COMP_CLK rises at a falling edge, and it is read
# at the next rising edge. The latch and its buffer get 40 ns of that half cycle.
set_input_delay -clock clk -clock_fall -max 40 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# analog controls
# Each output must settle within 10 ns of the edge that launches it, so every
# output is checked against both edges.
set_output_delay -clock clk -max 40 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 40 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [all_outputs]

# asynchronous clears
# ENA and RST_N reach only the asynchronous clears. Their release may fall
# anywhere in the cycle, which is safe because every register except the
# synchroniser's first stage then loads its cleared value. The clear must
# still reach every register within 10 ns, so the paths keep a bound and
# lose only their removal check.
set_input_delay -clock clk 0 [get_ports {ena rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {ena rst_n}]
set_false_path -hold -from [get_ports {ena rst_n}]
