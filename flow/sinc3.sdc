# sinc3 decimator constraints

set clk_period 97.65625

# Clock, drivers and loads
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The modulator's retiming flip-flop launches bs on the falling edge, half a period after the rising one.
set_input_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports bs]
set_input_delay {*}$outside -min [expr {$clk_period / 2}] [get_ports bs]

set_output_delay {*}$outside -max [expr {$clk_period * 0.2}] [get_ports {dout[*] dvalid}]
set_output_delay {*}$outside -min 0 [get_ports {dout[*] dvalid}]

# Reset
set_input_delay {*}$outside 0 [get_ports rst_n]

# rst_n is asynchronous, so its release is bounded to a tenth of a period from the pin rather than timed against a clock edge.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {$clk_period / 10}]
# Removal is not timed on the asynchronous reset.
set_false_path -hold -from [get_ports rst_n]
