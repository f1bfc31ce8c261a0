# CPU seconds a table point: one clocked deck of ours against signoff's own
# arcs deck for the same cell and corner, run side by side.
# Usage: bin/mercs bench/cost.tcl [REPORT.md]
# signoff's deck comes from the last `signoff run signoff/ci.toml`.

source [file join [file dirname [info script]] .. chars setup.tcl]

set report [expr {[llength $argv] ? [lindex $argv 0] : "build/bench/cost.md"}]
set cell DFFHQNx1_ASAP7_75t_R
set corner_name tt_0p70v_25c
set slew_index 3
set rounds 3
set bar 1.5
set base build/bench/cost
set signoff_dir [file join build signoff ci models $cell $corner_name]

# DECKS
file delete -force $base
set ours [file join $base ours]
mercs::char::load_netlists [list $cell]
set arc [lindex [lmap arc $mercs::arcs {expr {[dict get $arc cell] eq $cell ? $arc : [continue]}}] 0]
lassign [mercs::char::arc_states $cell $arc] preset first second
set header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
lassign [mercs::delay_template $header] slews loads
set slew [expr {[lindex $slews $slew_index] * [dict get $header time_scale]}]
set loads [lmap load $loads {expr {$load * [dict get $header load_scale]}}]
mercs::deck::write_clocked $ours $corner_name $cell $arc $slew $loads $preset $first $second
set our_points [llength $loads]

# signoff's deck is copied with its netlist, and its include is pointed at
# the copy; its own run loads the OSDI model from signoff's set-up, so the
# copy gets a .spiceinit with that line and one thread.
set theirs [file join $base signoff]
file mkdir $theirs
set decks [glob -nocomplain -directory $signoff_dir arcs*.sp]
if {[llength $decks] != 1} {
    error "bench: expected one arcs deck in $signoff_dir, found [llength $decks]; run signoff run signoff/ci.toml first"
}
set text [mercs::kit::read_file [lindex $decks 0]]
set netlists [regexp -all -inline {\.include "([^"]+)"} $text]
if {[llength $netlists] != 2} {
    error "bench: signoff's deck does not include exactly one quoted netlist"
}
set netlist [lindex $netlists 1]
file copy $netlist [file join $theirs [file tail $netlist]]
set text [string map [list "\"$netlist\"" "\"[file tail $netlist]\""] $text]
set channel [open [file join $theirs deck.sp] w]
puts -nonewline $channel $text
close $channel
set channel [open [file join $theirs .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "osdi $mercs::kit_osdi"
close $channel
set their_points [regexp -all -line {^tran } $text]
if {!$their_points} {
    error "bench: signoff's deck holds no tran"
}

# ROUNDS
# Both decks start together in each round, so both see the same load on
# the machine; the ratio of a round is the figure, and the median of the
# rounds is reported.
set rows [list]
set measured [list]
for {set round 1} {$round <= $rounds} {incr round} {
    try {
        set cpus [mercs::bench::round [list $ours $theirs]]
    } on error {message options} {
        error "bench: round $round, $message" "" [dict get $options -errorcode]
    }
    if {[string first "mercs done" [mercs::kit::read_file [file join $ours stdout.log]]] < 0} {
        error "bench: round $round, our deck did not finish"
    }
    lassign $cpus our_cpu their_cpu
    set row [list $our_cpu $our_points $their_cpu $their_points]
    lappend measured $row
    lappend rows [list $round $our_cpu $their_cpu \
        [expr {$our_cpu / $our_points}] [expr {$their_cpu / $their_points}] \
        [mercs::bench::median_ratio [list $row]]]
}
set median [mercs::bench::median_ratio $measured]

# TIMEPOINTS
# The log counts the state run first, then each edge's circuit over all its
# runs.
set counts [lmap {- count} [regexp -all -inline -line {^Transient timepoints = (\d+)$} \
    [mercs::kit::read_file [file join $ours stdout.log]]] {set count}]
if {[llength $counts] != 3} {
    error "bench: our deck's log holds [llength $counts] timepoint counts, not the state run's and two edges'"
}
lassign $counts state_points fall_points rise_points

# REPORT
set commit [exec git rev-parse --short HEAD]
set lines [list \
    "# Cost of a table point" \
    "" \
    "Written by `bin/mercs bench/cost.tcl` at commit $commit (deck of the working tree), on a machine with [mercs::pool::core_count] cores. Our deck is $cell CLK to QN at $corner_name, slew [lindex $slews $slew_index] ps, all $our_points loads (each point measures both output edges); signoff's is its arcs deck for the same cell and corner from `signoff run signoff/ci.toml`, with $their_points runs, each counted as a point. Both run at once in each round." \
    "" \
    "| round | ours, CPU s | signoff's, CPU s | ours, CPU s a point | signoff's, CPU s a point | ratio |" \
    "|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row round our_cpu their_cpu our_point their_point ratio
    lappend lines [format "| %d | %.2f | %.2f | %.3f | %.3f | %.2f |" $round $our_cpu $their_cpu $our_point $their_point $ratio]
}
lappend lines "" \
    "Median ratio: [format %.2f $median] (bar $bar, goal 1.0). The state run (power-up, state setting and both edges at the lightest load) took $state_points timepoints, [format %.0f [expr {double($state_points) / $our_points}]] a point; each point's falling edge took [format %.0f [expr {double($fall_points) / $our_points}]] and its rising edge [format %.0f [expr {double($rise_points) / $our_points}]], reruns included."
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
