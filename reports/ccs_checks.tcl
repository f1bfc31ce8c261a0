# Writes reports/ccs_checks.md from the files of a finished
# `bin/mercs chars/ccs_checks.tcl` run in build/checks.
# Usage: tclsh reports/ccs_checks.tcl COMMAND

lassign $argv command
source [file join [file dirname [info script]] run_file.tcl]
proc read_text {filename} {
    return [run_file ccs_checks $filename {bin/mercs chars/ccs_checks.tcl}]
}

set commit [exec git rev-parse --short HEAD]
set lines [list \
    "# CCS and receiver checks" \
    "" \
    "Written by `tclsh reports/ccs_checks.tcl` from one run of `$command` at commit $commit, on the CI sample (DFFHQNx1_ASAP7_75t_R, CLK to QN). Times are in ps, capacitances in fF, and each bound is 5% or 2 ps (replay, OpenSTA) or 10% (receiver capacitance)."]
foreach corner {ss_0p63v_125c ff_0p77v_125c} {
    lappend lines "" "## $corner" "" \
        "Replay of each vector into its load alone, against the library's NLDM entry:" "" "```" \
        [read_text build/checks/replay/$corner/replay.txt] "```" "" \
        "OpenSTA with ccs_ceff at 250 ps and 35 fF, off the grid in both axes, against a direct ngspice run (dmp_ceff_elmore on the NLDM tables for information):" "" "```" \
        [read_text build/checks/sta_point/$corner/sta_point.txt] "```" "" \
        "Receiver capacitance at 160 ps against ngspice's own integration of a ramp four times slower than the 40 ps capacitance slew; the last two columns show the 40 ps entry, for information:" "" "```" \
        [read_text build/checks/receiver/$corner/receiver.txt] "```"
}
set channel [open reports/ccs_checks.md w]
puts $channel [join $lines \n]
close $channel
