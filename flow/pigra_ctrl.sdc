# ----------------------------------------------------------------------------
# pigra_ctrl.sdc : timing constraints of the control logic
# ----------------------------------------------------------------------------

# ---- Clock ----
# Synthesis parses its target period from this line, which must stay a plain number
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ---- Drive and load ----
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---- Configuration interface ----
set port_delay [expr {0.2 * $clk_period}]
set_input_delay  $port_delay -clock clk [get_ports {trim_we trim_d[*]}]
set_output_delay $port_delay -clock clk [all_outputs]

# ---- Asynchronous inputs ----
# en_req feeds only the first synchroniser stage, which may go metastable. Its hold check is
# cut, and its setup check is replaced by a bound of one period rather than cut as well.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en_req]
set_false_path -hold -from [get_ports en_req]

# rst_n must be released while en_req and trim_we are low, when every register already holds
# its next state. Removal is not checked, and recovery is only bounded to one period.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- Derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
