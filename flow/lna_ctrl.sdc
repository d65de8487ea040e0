source /opt/signoff/sdc.tcl

set period 62.5
set budget [expr {0.3 * $period}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DRIVE AND LOAD
# hl drives the gates of lna_mode's input inverter (pfet 2/0.15 and nfet 1/0.15, 3.8 fF of gate
# charge over a full swing at tt in ngspice) and a short wire, taken as 10 fF in all. en drives
# the core's power switches and is given the same load. ready is taken as one flop input of the
# radio and a short wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [get_ports {hl en}]
set_load 0.005 [get_ports ready]

# ASYNCHRONOUS INPUTS
# rst_n, rx_en and hl_req are asynchronous, so each is bounded to one period into its first flops and has no hold check.
set async_inputs [get_ports {rst_n rx_en hl_req}]
set_max_delay -ignore_clock_latency $period -from $async_inputs -to [all_registers]
set_false_path -hold -from $async_inputs

# OUTPUTS
# The core takes hl and en without a clock. Its budget only keeps the edge early in the cycle.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
