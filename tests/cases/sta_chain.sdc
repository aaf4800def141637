# sta_chain: a virtual clock; the input ramp and the output load are read back by tests/stage1/sta.tcl
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition 0.05 [get_ports in]
set_load 0.01 [get_ports out]
