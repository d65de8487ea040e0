read_liberty $::env(LNA_CTRL_LIBERTY)
read_verilog $::env(LNA_CTRL_NETLIST)
link_design lna_ctrl
read_spef $::env(LNA_CTRL_SPEF)

set ::clock_tree_built 1
source $::env(LNA_CTRL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
# One worst path for each path group (clk, asynchronous, path delay).
puts "== setup"
report_checks -path_delay max -format full_clock_expanded -digits 4
puts "== hold"
report_checks -path_delay min -format full_clock_expanded -digits 4

# DESIGN
puts "== design"
set area 0.0
set count 0
foreach cell [get_cells *] {
    set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
    incr count
}
puts "cells $count"
puts "area_um2 [format %.2f $area]"
foreach port {hl en} {
    foreach pin [get_pins -of_objects [get_nets $port] -filter "direction == output"] {
        puts "${port}_driver [get_name [get_lib_cells -of_objects [get_cells -of_objects $pin]]]"
    }
}
