# howler_ctrl at 50 MHz in the 1.2 V domain
source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drivers and loads
# We take every input as driven by a buf_4 in the digital top. An output sees one level shifter
# input and the wire to it, put at 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port budgets from the mean clock arrival
# trim is launched by a register of the digital top on the same clk. It is static while the channel
# is enabled, but we still time it as a normal input and give that register and the route to the
# macro 8 ns (40% of the period). The outputs pass the 1.2 V to 2.5 V level shifters into the analog
# core, and ready also goes back to the digital top. We allow 6 ns for a level shifter at the slow
# corner plus the receiving register's setup. A minimum of zero on both sides keeps the hold checks
# against a register on the same tree.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 8.0 [get_ports {trim[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {trim[*]}]
set_output_delay {*}$outside -max 6.0 [get_ports {code[*] bias_en ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] bias_en ready}]

# asynchronous inputs
# en and rst_n clear registers without the clock, and en is then synchronised by two flops, so
# neither gets an input delay. Half a period bounds their route to every clear pin, and their hold
# checks are cut.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
