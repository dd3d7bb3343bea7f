current_design hibex_logic

# CLOCKS
# The period is written as a number, which the flow's synthesis reads for ABC.
create_clock -name clk_div4 -period 5.0 [get_ports clk_div4]
set capture_period [get_property [get_clocks clk_div4] period]

# The word clock starts at the toggle register, by the name that the flow's
# synthesis gives it. Ahead of the clock tree it moves to the clock buffer
# that flow/word_clock_root.tcl puts after that register.
create_generated_clock -name word_clk -source [get_ports clk_div4] -divide_by 2 \
    [get_pins {deser.word_clk$_DFF_PN0_/Q}]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DESERIALISER WORDS
# The deserialiser retimes q3..q0 on the falling edge of clk_div4, so a word
# changes 2.85 ns after the rising edge at ss, 150 C, 1.71 V (2.15 ns ahead of
# the next one) and 2.72 ns after it at ff, -40 C, 1.89 V (schematic).
set words [get_ports {dword[*] eword[*]}]
set_input_delay -max 2.85 -clock clk_div4 $words
set_input_delay -min 2.72 -clock clk_div4 $words

# The holding registers load only on the clk_div4 edge where word_clk falls,
# and word_clk takes them 5 ns later, so the hold check belongs to the edge
# a whole clk_div4 period ahead of the default one.
set_multicycle_path -hold 1 -from [get_cells {deser.next_data* deser.next_edges*}] \
    -to [get_clocks word_clk]

# REGISTER BUS
set bus_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -max 3.0 -clock word_clk $bus_inputs
set_input_delay -min 0.5 -clock word_clk $bus_inputs
set_output_delay -max 3.0 -clock word_clk [get_ports {reg_read_data[*]}]
set_output_delay -min 0.0 -clock word_clk [get_ports {reg_read_data[*]}]

# ANALOG CONTROLS AND STATUS
set controls [get_ports {pi_gray[*] offset_dac[*] trim_d0[*] trim_d1[*] trim_e0[*] trim_e1[*] \
    hold cal_en ready cal_fail error_code[*] state[*]}]
set_output_delay -max 2.0 -clock word_clk $controls
set_output_delay -min 0.0 -clock word_clk $controls

# RESET
# rst_n comes from power-on reset with no relation to clk_div4. Its release is
# taken by the two-flop synchronisers, so removal is not checked and recovery
# is held to one clk_div4 period of route.
set_input_delay 0.0 -clock clk_div4 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay $capture_period -ignore_clock_latency -from [get_ports rst_n]

# BOUNDARY
set_input_transition 0.20 [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 16 [current_design]
