# RANGE against the edge that takes it
# ENDD is the only clock here. RANGE and DONE are timed against it at the pins, so the
# reports give the setup and hold window of RANGE and the earliest DONE after ENDD.
create_clock -name endd -period 100 [get_ports endd]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports endd]
set_input_transition 0.4 [get_ports range_in]
set_input_delay 0 -clock endd [get_ports range_in]
set_output_delay 0 -clock endd [get_ports done]
set_load 0.005 [all_outputs]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
