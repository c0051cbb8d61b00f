set period 2.0

create_clock -name clk -period $period [get_ports clk]
create_clock -name clk_run -period $period -waveform {0.5 1.5} [get_ports clk_run]

# the gated channel clock leaves as a clock, so run is timed against both of its edges
create_generated_clock -name clkp -source [get_ports clk] -divide_by 1 [get_ports clkp]
create_generated_clock -name clkn -source [get_ports clk] -divide_by 1 -invert [get_ports clkn]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 0.4 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# rst_n releases the clk_run registers while their inputs are held low, so their recovery and removal
# need only a bound of one period, not a clk_run edge a quarter period after clk
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks clk_run]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks clk_run]

set controls [get_ports {rstb test level raddr[*] ren pre busy done pos_expected[*] pos_read[*] pos_error}]
set_output_delay {*}$outside -max 0.4 $controls
set_output_delay {*}$outside -min 0.0 $controls

# the ring samples run on both clock edges, so run must change at least 0.25 ns away from either
# edge of the forwarded clock, and it leaves from clk_run a quarter period after clk
set_output_delay -clock clkp -max 0.25 [get_ports run]
set_output_delay -clock clkp -min -0.25 [get_ports run]
set_output_delay -clock clkp -clock_fall -max 0.25 -add_delay [get_ports run]
set_output_delay -clock clkp -clock_fall -min -0.25 -add_delay [get_ports run]
