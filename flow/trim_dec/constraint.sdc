current_design trim_dec

# the pins are static, so a virtual clock times them against each other
# the platform takes synthesis's period from the clk_period line
set clk_period 100
set io_delay 20

create_clock -name vclk -period $clk_period
set_input_delay $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# gate loads of the bank and mirror switches, the coarse ones 120 and 160 um wide
set_load 0.2 [get_ports {CB[*]}]
set_load 0.05 [get_ports {FE[*] TE[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
