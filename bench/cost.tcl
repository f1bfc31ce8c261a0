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
proc cpu_seconds {dir} {
    set line [lindex [split [string trim [mercs::kit::read_file [file join $dir time.log]]] \n] end]
    if {[scan $line "%f %f" user system] != 2} {
        error "bench: unreadable time.log in $dir: $line"
    }
    return [expr {$user + $system}]
}

set rows [list]
for {set round 1} {$round <= $rounds} {incr round} {
    set children [list]
    foreach dir [list $ours $theirs] {
        file delete -force [file join $dir time.log]
        lappend children [open "|sh -c {cd $dir && /usr/bin/time -f '%U %S' -o time.log ngspice -b deck.sp >stdout.log 2>stderr.log; echo \$?}" r]
    }
    set statuses [lmap child $children {
        set status [string trim [read $child]]
        close $child
        set status
    }]
    if {$statuses ne {0 0}} {
        error "bench: round $round, ngspice exit statuses $statuses (ours, signoff's)"
    }
    if {[string first "mercs done" [mercs::kit::read_file [file join $ours stdout.log]]] < 0} {
        error "bench: round $round, our deck did not finish"
    }
    set our_cpu [cpu_seconds $ours]
    set their_cpu [cpu_seconds $theirs]
    lappend rows [list $round $our_cpu $their_cpu \
        [expr {$our_cpu / $our_points}] [expr {$their_cpu / $their_points}] \
        [expr {($our_cpu / $our_points) / ($their_cpu / $their_points)}]]
}
set ratios [lsort -real [lmap row $rows {lindex $row 5}]]
set median [lindex $ratios [expr {[llength $ratios] / 2}]]
set timepoints [mercs::char::timepoints $ours]

# Timepoints of the real runs before and inside the stored window: the
# first count of the log is the coarse run's, and each data file holds the
# window of its point.
set counts [lmap {- count} [regexp -all -inline -line {^Transient timepoints = (\d+)$} \
    [mercs::kit::read_file [file join $ours stdout.log]]] {set count}]
set stored 0
foreach filename [glob -directory $ours point_*] {
    incr stored [expr {[llength [split [string trim [mercs::kit::read_file $filename]] \n]] - 1}]
}
set real [expr {[tcl::mathop::+ {*}[lrange $counts 1 end]]}]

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
    "Median ratio: [format %.2f $median] (bar $bar). Our deck took [format %.0f [expr {double($timepoints) / ($our_points + 1)}]] timepoints a run of a load, the coarse run included. A point's run took [format %.0f [expr {double($real) / $our_points}]] timepoints, [format %.0f [expr {double($real - $stored) / $our_points}]] of them before the stored window (power-up and state setting) and [format %.0f [expr {double($stored) / $our_points}]] in it (both measured edges, the clock's return and the data change)."
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
