#!/bin/sh
# Stands in for sta in the OpenSTA point tests: reports an error and exits with status 1.
echo "Error: cannot read file ccs.lib."
exit 1
