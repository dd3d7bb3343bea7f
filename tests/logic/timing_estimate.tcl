# Pre-placement timing of the mapped logic at ss 100 C 1.60 V: no wires beyond
# the met2 estimate and ideal clocks, so it only screens the logic depth.
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set period [expr {[info exists ::env(CLK_DIV4_PERIOD)] ? $::env(CLK_DIV4_PERIOD) : 5.0}]

read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cells/lef/sky130_fd_sc_hd.lef
read_liberty build/logic/ss.lib
read_verilog build/logic/mapped_ss.v
link_design hibex_logic

# CLOCKS AND BOUNDARY
create_clock -name clk_div4 -period $period [get_ports clk_div4]
create_generated_clock -name word_clk -source [get_ports clk_div4] -divide_by 2 \
    [get_pins -of_objects [get_nets deser?word_clk] -filter "direction == output"]
set_input_delay [expr {$period / 2}] -clock clk_div4 [get_ports {dword* eword*}]
set_input_delay 2.0 -clock word_clk [get_ports {reg_write reg_address* reg_write_data*}]
set_output_delay 1.0 -clock word_clk [all_outputs]
set_load 0.01 [all_outputs]

# BUFFERING AND SIZING
initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 5 -site unithd
set_max_fanout 16 [current_design]
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met4
repair_design
repair_timing -setup

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_worst_slack -max
report_worst_slack -min
