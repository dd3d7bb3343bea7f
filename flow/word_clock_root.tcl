# WORD CLOCK ROOT
# The toggle register's output also selects the capture registers' inputs.
# With word_clk defined there, the tree builder took those gate inputs for
# clock sinks and delayed them by 2 ns to match the registers. A clock buffer
# now takes the register clock pins off that net, and word_clk starts at its
# output, so the selects stay clk_div4 data.
set toggle_output [get_pins {deser.word_clk$_DFF_PN0_/Q}]
set toggle_net [get_nets -of_objects $toggle_output]
set clock_pins [get_pins -of_objects $toggle_net -filter "direction == input && is_register_clock"]

set word_clk_root [insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_4 -net $toggle_net \
    -load_pins $clock_pins -buffer_name word_clk_root -net_name word_clk_tree]
set_dont_touch $word_clk_root

create_generated_clock -name word_clk -source [get_ports clk_div4] -divide_by 2 \
    [get_pins -of_objects $word_clk_root -filter "direction == output"]
