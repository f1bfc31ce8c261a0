#!/bin/sh
# Stands in for sta in the RESETN bounds tests: prints a min report later than the max report, and exits 0.
for path in min max; do
    echo "mercs report $path"
    if [ $path = min ]; then delay=91.8021; else delay=76.0128; fi
    echo "   0.0000    0.0000 v rstn (in)"
    echo "  $delay   $delay ^ launch/QN (DFFASRHQNx1_ASAP7_75t_R)"
done
echo "mercs done"
