set clk_period 2.0
set slicer_period 31.25
set port_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_out -period $slicer_period [get_ports clk_out]

# the release reaches the slicer domain through a two-stage synchroniser
set_clock_groups -asynchronous -group clk -group clk_out

# en resets through its own synchroniser, and pol and dec are synchronised before use
set_false_path -from [get_ports {en pol dec}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports count from the mean clock arrival at the registers once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
source /opt/signoff/sdc.tcl
set fast_side [at_mean_arrival clk]
set slicer_side [at_mean_arrival clk_out]

set_input_delay {*}$fast_side [expr {$clk_period * $port_fraction}] [get_ports ncyc*]

# ncyc is held while en is high and is first compared a drive cycle after the cycle clock starts,
# so its paths get two clocks
set_multicycle_path 2 -setup -from [get_ports ncyc*]
set_multicycle_path 1 -hold -from [get_ports ncyc*]
set_output_delay {*}$fast_side [expr {$clk_period * $port_fraction}] \
  [get_ports {arm force_pol level run hold park code* cal trim* pre_en pierce_en slicer_en connect short_core}]
set_output_delay {*}$slicer_side [expr {$slicer_period * $port_fraction}] [get_ports ready]

# The lead and trim registers take a value only at a rising POL edge, and such edges are at least
# seven clocks apart. The timeout count and the calibrated code that they take last change three
# or more clocks before such an edge, so the lead and trim sums get two clocks.
set lead_sources [get_cells {missed* lead* cal_code*}]
set lead_ends [get_cells {lead* trim_sum*}]
set_multicycle_path 2 -setup -from $lead_sources -to $lead_ends
set_multicycle_path 1 -hold -from $lead_sources -to $lead_ends
