current_design trim_dec
create_clock -name vclk -period 100.0000 
set_input_delay 20.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {BAND[0]}]
set_output_delay 20.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {CB[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
