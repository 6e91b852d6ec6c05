# block/constraint.sdc -- the stated clock of the proof block (both flavors)
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set non_clk [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $non_clk
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $non_clk
set_load 0.01 [all_outputs]
