current_design mustra_ctrl

set period 4.0

# one fifth of the period for the PHY's registers and the analogue drive beside the block
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# HIT clocks the hit flip-flop, whose data input is tied high, and is
# asynchronous to CLK. The groups cut three kinds of path: into the first
# stage of the hit synchroniser (the only crossing of data from HIT), the
# clear that RESET holds on the flip-flop for four cycles, and chg and rstc,
# which the flip-flop drives to the analogue switches through gates alone.
create_clock -name hit -period $period [get_ports hit]
set_clock_groups -asynchronous -group clk -group hit

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RST_N is asserted asynchronously, and its release is timed as if it came
# from a register of the PHY
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [all_outputs]

# the comparator output is asynchronous and goes only to the first stage of
# its synchroniser
set_false_path -from [get_ports comp]
