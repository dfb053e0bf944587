# rw_trim at 50 MHz beside the macro in the 1.5 V low-power mode. run.py times the routed engine
# with this file at the kit's 1.40 V slow and 1.65 V fast libraries; the flow itself is built and
# repaired against constraint.sdc at the 1.8 V range's libraries.
create_clock -name clk -period 20.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Macro inputs: stable from 1 ns before to 0.6 ns after its rising edge, the mode's rule of use. At
# the mode's supply the input latches close later: the inputs bench (trtol=0.25) gives a hold of 0.50
# ns at ss_1v425_m20C and 0.30 ns at ff_1v575_85C, so the mode's hold is 0.6 ns (design review Z1).
set macro_pins [get_ports {re trim[*]}]
set_output_delay -clock clk -max 1.0 $macro_pins
set_output_delay -clock clk -min -0.6 $macro_pins

# RPASS comes from the macro's falling-edge register, valid by 11.5 ns (half the period and 1.5 ns)
# and held until 10.0 ns (half the period).
set_input_delay -clock clk -max 11.5 [get_ports rpass]
set_input_delay -clock clk -min 10.0 [get_ports rpass]

# user logic, as at 1.8 V
set user_inputs [get_ports {rst_n start re_in}]
set_input_delay -clock clk -max 2.0 $user_inputs
set_input_delay -clock clk -min 0.5 $user_inputs
set status_pins [get_ports {busy done failed first_pass[*]}]
set_output_delay -clock clk -max 2.0 $status_pins
set_output_delay -clock clk -min 0.0 $status_pins
