# Writes reports/async_bounds.md from the files of a finished
# `bin/mercs chars/bounds.tcl` run in build/checks/bounds.
# Usage: tclsh reports/async_bounds.tcl COMMAND

lassign $argv command
source [file join [file dirname [info script]] run_file.tcl]
proc read_text {filename} {
    return [run_file bounds $filename {bin/mercs chars/bounds.tcl}]
}

set commit [exec git rev-parse --short HEAD]
set lines [list \
    "# OpenSTA bounds through RESETN" \
    "" \
    "Written by `tclsh reports/async_bounds.tcl` from one run of `$command` at commit $commit, on the release libraries of `make lib` at that commit. A path runs from an input port through DFFASRHQNx1_ASAP7_75t_R's RESETN to QN (QN rises) into DFFHQNx1_ASAP7_75t_R's D pin. OpenSTA's `report_checks -path_delay min` must take the table of the fastest group of RESETN states and `-path_delay max` that of the slowest, each within 5% or 2 ps of a direct ngspice run of the state that group is characterised in, at the same slew and load (the load includes the D pin's rise capacitance). Times are in ps."]
foreach corner {tt_0p70v_25c ss_0p63v_125c} {
    lappend lines "" "## $corner" "" "```" [read_text build/checks/bounds/$corner/bounds.txt] "```"
}
set channel [open reports/async_bounds.md w]
puts $channel [join $lines \n]
close $channel
