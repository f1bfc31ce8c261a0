#!/bin/sh
# Stands in for sta in the OpenSTA point tests: dies of a segmentation fault, as report_dcalc does under ccs_ceff.
echo "mercs report ccs_ceff rise"
kill -SEGV $$
