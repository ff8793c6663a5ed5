# Trim register constraints

source /opt/signoff/sdc.tcl

# Clock from the chip controller
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
# Every trim bit drives one standard-cell buffer on the LNA macro's edge,
# taken as 10 fF with its route.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Port delays
# Budgets count from the mean clock arrival at the registers, so they move
# with the tree once it is built.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside [expr {0.2 * $clk_period}] $data_inputs
set_output_delay {*}$outside [expr {0.2 * $clk_period}] [all_outputs]
