# library, netlist, slew, c2, rpi and c1 are set by the caller, in the
# library's units
read_liberty $library
read_verilog $netlist
link_design ccs_point

# CLOCK
# An ideal clock takes its slew from set_clock_transition only; an input
# transition on the clock port is ignored.
create_clock -name clk -period 100000 [get_ports clk]
set_clock_transition $slew [get_clocks clk]

# LOAD
# ccs_ceff uses the CCS tables only for a driver with parasitics, and with
# set_load alone it falls back to NLDM without a word. The load is a pi model
# whose resistance and far capacitance are tiny.
sta::set_pi_model flop/QN $c2 $rpi $c1

# ARRIVALS
# report_dcalc crashes under ccs_ceff, so the arrivals come from
# report_checks. The ccs_dcalc debug lines show that the CCS tables were used.
foreach calculator {ccs_ceff dmp_ceff_elmore} {
    set_delay_calculator $calculator
    sta::set_debug ccs_dcalc [expr {$calculator eq "ccs_ceff" ? 2 : 0}]
    foreach edge {rise fall} {
        puts "mercs report $calculator $edge"
        report_checks -${edge}_to [get_ports qn] -unconstrained -format full -digits 4
    }
}
puts "mercs done"
