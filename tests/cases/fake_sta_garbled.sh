#!/bin/sh
# Stands in for sta in the OpenSTA point tests: prints every report section with a path cut short, and exits 0.
for calculator in ccs_ceff dmp_ceff_elmore; do
    for edge in rise fall; do
        echo "mercs report $calculator $edge"
        echo "ccs_dcalc: DFFHQNx1_ASAP7_75t_R ^"
        echo "ccs_dcalc: DFFHQNx1_ASAP7_75t_R v"
        echo "Startpoint: flop (rising edge-triggered flip-flop clocked by clk)"
        echo "   0.0000    0.0000 ^ flop/CLK (DFFHQNx1_ASAP7_75t_R)"
        echo "   ******    ****** ^ flop/QN (DFFHQNx1_ASAP7_75t_R)"
    done
done
echo "mercs done"
