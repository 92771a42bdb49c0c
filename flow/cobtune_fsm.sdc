# cobtune sequencer constraints
current_design cobtune_fsm

# 16 MHz clock
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Budget a fifth of the period at the ports
# en, pd and cmp are asynchronous to clk, so their delay stands for the pad and the source.
set_input_delay 12.5 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 12.5 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# On-chip variation of 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
