# Writes reports/yosys_map.md from the output of bin/mercs synth/map.tcl.
# Usage: bin/mercs synth/map.tcl [LIBRARY_DIR] > LOG; tclsh reports/yosys_map.tcl LOG LIBRARY_DIR

lassign $argv log_file dir
set channel [open $log_file r]
set log [read $channel]
close $channel
if {![regexp -line {^yosys map: passed$} $log]} {
    error "$log_file does not end in a passed mapping"
}
set commit [exec git rev-parse --short HEAD]
set lines [list "# Yosys mapping" "" \
    "Written by \`tclsh reports/yosys_map.tcl\` from \`bin/mercs synth/map.tcl $dir\` at commit $commit: Yosys maps \`designs/gated.v\` (a plain flop, a latch and four flops with a shared enable) onto each library, and the check passes only where the enabled flops take ICGx2, the latch is DHLx1 and the plain flop takes the clock itself." "" \
    "| corner | cells used |" "|---|---|"]
foreach {- corner cells} [regexp -all -inline -line {^yosys map at (\S+): (.*)$} $log] {
    lappend lines "| $corner | $cells |"
}
set channel [open reports/yosys_map.md w]
puts $channel [join $lines \n]
close $channel
