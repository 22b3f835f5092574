###############################################################################
# Created by write_sdc
###############################################################################
current_design mustra_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 4.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_clock -name hit -period 4.0000 [get_ports {hit}]
set_propagated_clock [get_clocks {hit}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk}]\
 -group [get_clocks {hit}]
set_input_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {chg}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {code[0]}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {code[1]}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {code[2]}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {code[3]}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {code[4]}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {code[5]}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {code[6]}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {dis}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {ready}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {rstc}]
set_false_path\
    -from [get_ports {comp}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {chg}]
set_load -pin_load 0.0100 [get_ports {dis}]
set_load -pin_load 0.0100 [get_ports {ready}]
set_load -pin_load 0.0100 [get_ports {rstc}]
set_load -pin_load 0.0100 [get_ports {code[6]}]
set_load -pin_load 0.0100 [get_ports {code[5]}]
set_load -pin_load 0.0100 [get_ports {code[4]}]
set_load -pin_load 0.0100 [get_ports {code[3]}]
set_load -pin_load 0.0100 [get_ports {code[2]}]
set_load -pin_load 0.0100 [get_ports {code[1]}]
set_load -pin_load 0.0100 [get_ports {code[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {comp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {hit}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
