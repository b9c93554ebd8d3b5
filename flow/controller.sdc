# -----------------------------------------------------------------------------
# controller.sdc  Controller constraints at 200 MHz
# -----------------------------------------------------------------------------

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs  [delete_from_list [all_inputs] [get_ports clk]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.010 $outputs

# Budgets count from the mean clock arrival at the registers once the tree is
# built, so the port paths keep their margin whatever the tree's latency.
# rst_n is timed like the other inputs, which bounds its release (recovery
# and removal) as well.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 1.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 1.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
