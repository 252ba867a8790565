# seq: CLK at 512 kHz, VDDD 1.14 to 1.26 V
current_design seq

set clk_period 1953.125
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit buffers on both sides
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# d comes from the quantizer latch, which changes after CLK falls
set_input_delay -clock clk -clock_fall -max $io_budget [get_ports d]
set_input_delay -clock clk -clock_fall -min 0 [get_ports d]

# pd and bok are asynchronous and clear every flop. Their release is timed as recovery
# against CLK with the input budget. Removal is not checked because the release may come at
# any time, and the sequence waits for the two-flop synchroniser of bok.
set_input_delay -clock clk -max $io_budget [get_ports {pd bok}]
set_input_delay -clock clk -min 0 [get_ports {pd bok}]
set_false_path -hold -from [get_ports {pd bok}]

# outputs settle within the budget
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
