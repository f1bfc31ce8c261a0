# library, netlist, slew and load are set by the caller, in the library's
# units

# OpenSTA leaves preset and clear arcs out of its paths unless asked.
set sta_preset_clear_arcs_enabled 1
read_liberty $library
read_verilog $netlist
link_design async_bounds

# CONSTRAINTS
# RESETN falls with the clock's edge; QN's net carries the load beside the
# capturing flop's D pin.
create_clock -name clk -period 100000 [get_ports clk]
set_input_delay 0 -clock clk [get_ports rstn]
set_input_transition $slew [get_ports rstn]
set_load $load [get_nets n1]

# ARRIVALS
# The library holds no setup table for the capturing flop, so the path is
# unconstrained. Each when group is a separate arc, and OpenSTA takes the
# least for the early arrival and the greatest for the late one.
foreach path {min max} {
    puts "mercs report $path"
    report_checks -from [get_ports rstn] -rise_to [get_pins capture/D] -path_delay $path \
        -unconstrained -format full -digits 4
}
puts "mercs done"
