current_design bod_debounce

# 10 MHz, the fast mode
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk por_n}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports below]
set_load 0.01 [get_ports brownout]

# below comes from the core's latch, whose comparator is clocked straight from the clk
# pin without a tree and decides within 5 ns of the rising edge, so the delay counts
# from the edge at the pin rather than from the mean arrival at the registers
set_input_delay -clock clk -max 5.0 [get_ports below]
set_input_delay -clock clk -min 0.0 [get_ports below]

# por_n is asynchronous to clk. A release close to a falling edge can only leave count
# at 0 or 1 with brownout still high, which moves the release of reset by one decision,
# so the input keeps a bound on its wire and no removal check.
set_input_delay -clock clk 0.0 [get_ports por_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]

# brownout drives the level shifter, which has no clock. The logic takes half of the
# 10 ns that the response budget gives the logic and the shifter, counted from the
# falling edge at the clk pin, and there is no hold check.
set_output_delay -clock clk 0.0 [get_ports brownout]
set_max_delay 5.0 -to [get_ports brownout]
set_false_path -hold -to [get_ports brownout]
