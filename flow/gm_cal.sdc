# ------------------------------------------------------------------------------
# gm_cal.sdc  -  gm_cal timing constraints
# ------------------------------------------------------------------------------
current_design gm_cal

# clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# comparator decision
# dec is taken at the edge that ends cmp_clk's evaluate phase, and half the
# period is left for cmp_clk's path out, the comparator and dec's path back.
# The SR latch holds dec until cmp_clk rises again, so 0 is the floor for hold.
set_input_delay -clock clk -max 10.0 [get_ports dec]
set_input_delay -clock clk -min  0.0 [get_ports dec]

# start and reset
# Both come from on-chip logic on the same clock. start has a synchroniser, and
# the reset release is timed as a synchronous input.
set_input_delay -clock clk -max 4.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n}]

# analog switch controls
# 50 ohm into about 50 fF of switch gate is a few ps. Half the period is left
# for the switches and the nodes they drive, which have no hold requirement.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]
