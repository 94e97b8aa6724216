# slot_tune_cal at 20 MHz, 5% derate.
current_design slot_tune_cal

create_clock -name clk -period 50.0 [get_ports clk]
# hold: the derate covers it (0.5 ns asked 96 delay cells of the first run)
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the comparator decides on cmp_clk's rise (a falling edge) and is latched at the next rising edge
set_input_delay 10.0 -clock clk -clock_fall [get_ports cmp]
# asynchronous inputs, each through a two-flop synchronizer
set_false_path -from [get_ports {rst_n recal man_en man_code[*]}]
set_input_transition 0.5 [all_inputs]

# the analog blocks: ~10 fF of wire and gate; no capturing clock
set_load 0.01 [all_outputs]
set_output_delay 0.0 -clock clk [all_outputs]
