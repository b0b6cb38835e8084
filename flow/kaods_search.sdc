# kaods_search at 1 GHz with a 5% derate on every delay
current_design kaods_search

set period 1.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# the comparator's latch follows the falling edge by its 300 ps decision budget
set_input_delay 0.3 -clock clk -clock_fall [get_ports dec]

# en enters through the two-flop synchroniser
set_false_path -from [get_ports en]

# the bench releases reset at a falling edge
set_input_delay 0.0 -clock clk -clock_fall [get_ports rst_n]

set_load 0.01 [get_ports {code[*] done fail}]

# outputs count from the clock at the registers, whose tree the tail's buffers and the
# controller share; the comparator above takes clk at the pin, ahead of the tree
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {code[*] done fail}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] done fail}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {dec rst_n en}]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
