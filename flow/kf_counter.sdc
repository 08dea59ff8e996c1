# kf_counter: reference and divided-LO clocks
current_design kf_counter

create_clock -name ref_clk -period 40.0 [get_ports ref_clk]
# a little above the band's top divided by 128 (199 MHz)
create_clock -name div_clk -period 4.9 [get_ports div_clk]

# The two clocks are unrelated and every crossing is a two-flop synchroniser. The count
# bus crosses without one, because it has been still for at least one ref_clk period
# when it is copied.
set_clock_groups -asynchronous -group {ref_clk} -group {div_clk}

# tester side: start and rst_n are synchronised inside, count and valid are read by ref_clk
set_input_delay 8.0 -clock ref_clk [get_ports {start rst_n}]
set_output_delay 8.0 -clock ref_clk [get_ports {count[*] valid}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {start rst_n}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
