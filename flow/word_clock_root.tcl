# WORD CLOCK ROOT
# The toggle register's output also selects the capture registers' inputs.
# With word_clk defined there, the tree builder took those gate inputs for
# clock sinks and delayed them by 2 ns to match the registers. One buffer
# beside the register now drives the register clock pins and another the
# rest, and word_clk starts at the first one's output, so the selects stay
# clk_div4 data that the resizer can buffer. They are plain buffers because
# the tree builder takes a net driven by one of its clock buffers as built,
# and its own legalisation places them.
set toggle [get_cells {deser.word_clk$_DFF_PN0_}]
set toggle_net [get_nets -of_objects [get_pins -of_objects $toggle -filter "direction == output"]]
set clock_pins [get_pins -of_objects $toggle_net -filter "direction == input && is_register_clock"]
set data_pins [get_pins -of_objects $toggle_net -filter "direction == input && !is_register_clock"]
set location [[[ord::get_db_block] findInst [get_full_name $toggle]] getLocation]
set location [list [ord::dbu_to_microns [lindex $location 0]] [ord::dbu_to_microns [lindex $location 1]]]

set word_clk_root [insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net $toggle_net \
    -load_pins $clock_pins -buffer_name word_clk_root -net_name word_clk_tree -location $location]
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net $toggle_net \
    -load_pins $data_pins -buffer_name word_clk_select -net_name word_clk_select -location $location

create_generated_clock -name word_clk -source [get_ports clk_div4] -divide_by 2 \
    [get_pins -of_objects $word_clk_root -filter "direction == output"]
