# Botbuf mode and trim decoder constraints

current_design botbuf_ctrl

# Virtual clock
# The mode and trim pins are static, so a virtual clock only frames the pin-to-pin paths.
create_clock -name pin_clock -period 10

# Input and output budgets
set_input_delay -max 2.0 -clock pin_clock [all_inputs]
set_input_delay -min 0.5 -clock pin_clock [all_inputs]
set_output_delay -max 2.0 -clock pin_clock [all_outputs]
set_output_delay -min 0.5 -clock pin_clock [all_outputs]

# Pad drive and switch gate load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
