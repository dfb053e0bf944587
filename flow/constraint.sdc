# rw_trim at 100 MHz beside the macro
create_clock -name clk -period 10.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Macro inputs: stable from 1 ns before to 0.4 ns after its rising edge. The input latches close
# 0.35 ns after the edge at ss_1v71_m20C (input timing run), so the hold is 0.4 ns and not 0.3.
set macro_pins [get_ports {re trim[*]}]
set_output_delay -clock clk -max 1.0 $macro_pins
set_output_delay -clock clk -min -0.4 $macro_pins

# RPASS comes from the macro's falling-edge register, valid by 6.5 ns and held until 5.0 ns.
set_input_delay -clock clk -max 6.5 [get_ports rpass]
set_input_delay -clock clk -min 5.0 [get_ports rpass]

# user logic
set user_inputs [get_ports {rst_n start re_in}]
set_input_delay -clock clk -max 2.0 $user_inputs
set_input_delay -clock clk -min 0.5 $user_inputs
set status_pins [get_ports {busy done failed first_pass[*]}]
set_output_delay -clock clk -max 2.0 $status_pins
set_output_delay -clock clk -min 0.0 $status_pins
