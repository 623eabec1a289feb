# CLOCKS
# clk_rd comes first, because the stock flow's synthesis takes the first clock's period as its delay target.
create_clock -name clk_rd -period 5.0 [get_ports clk_rd]
create_clock -name pclk -period 10.0 [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORTS ON pclk
set pclk_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set pclk_outputs [get_ports {prdata[*] pready pslverr pattern_word[*] zq_code[*] zq_en_b term_code[*] term_en_b
                             cal cal_force[*] coarse[*] fine_even[*] fine_odd[*] vref[*] trim[*] done stopped}]
set_input_delay -clock pclk -max 2.0 $pclk_inputs
set_input_delay -clock pclk -min 0.1 $pclk_inputs
set_output_delay -clock pclk -max 2.0 $pclk_outputs
set_output_delay -clock pclk -min 0.0 $pclk_outputs

# PORTS ON clk_rd
set read_inputs [get_ports {rd_even[*] rd_odd[*] rd_err[*]}]
set read_outputs [get_ports {word_clk rd_word[*] h1[*] err_code[*] amp[*] pole[*]}]
set_input_delay -clock clk_rd -max 1.0 $read_inputs
set_input_delay -clock clk_rd -min 0.1 $read_inputs
set_output_delay -clock clk_rd -max 1.0 $read_outputs
set_output_delay -clock clk_rd -min 0.0 $read_outputs

# CROSSINGS
# pclk and clk_rd are unrelated. Every crossing is a two-flop synchroniser or data held by the request handshake
# for at least two cycles of the receiving clock, so one period of the receiving clock bounds each path and hold
# is not checked.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks clk_rd]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_rd] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk_rd]
set_false_path -hold -from [get_clocks clk_rd] -to [get_clocks pclk]

# ASYNCHRONOUS INPUTS
# presetn reaches only the reset pins of the two reset synchronisers, and zq_cmp only its synchroniser.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {presetn zq_cmp}]
set_false_path -hold -from [get_ports {presetn zq_cmp}]
