#!/bin/sh
# Stands in for ngspice in the pool tests: prints the run folder's
# fake_stdout.txt and fake_stderr.txt and exits with fake_status.txt.
cat fake_stdout.txt 2>/dev/null
cat fake_stderr.txt >&2 2>/dev/null
exit "$(cat fake_status.txt 2>/dev/null || echo 0)"
