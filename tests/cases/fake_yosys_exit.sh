#!/bin/sh
# Stands in for yosys in the mapping tests: prints an error and exits 1.
echo "ERROR: stand-in yosys fails"
exit 1
