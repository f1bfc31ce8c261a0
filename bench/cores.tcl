# The release's characterisation against the number of jobs: wall and CPU
# time of the same six cells at the five corners, one run per job count.
# Usage: bin/mercs bench/cores.tcl [REPORT.md] [JOBS ...]
# Each run takes the whole release's decks, so a single job takes about
# three quarters of an hour.

source [file join [file dirname [info script]] .. chars setup.tcl]

set report [expr {[llength $argv] ? [lindex $argv 0] : "build/bench/cores.md"}]
set job_counts [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {6 4 2 1}}]
set base build/bench/cores
set cells {DFFHQN* SDFHx1* DFFASRHQNx1* DHLx1* ICGx2*}

# RUNS
set rows [list]
foreach jobs $job_counts {
    if {$jobs > [mercs::pool::core_count]} {
        error "cores: $jobs jobs asked for on [mercs::pool::core_count] cores"
    }
    set dir [file join $base jobs_$jobs]
    file delete -force $dir
    set started [clock milliseconds]
    if {[characterize -cells $cells -dir $dir -jobs $jobs]} {
        error "cores: the run with $jobs jobs left out [llength $mercs::left_out] items"
    }
    set whole [expr {([clock milliseconds] - $started) / 1000.0}]
    set summary [dict create]
    foreach line [split [string trim [mercs::kit::read_file [file join $dir summary.txt]]] \n] {
        dict set summary [lindex $line 0] [lindex $line 1]
    }
    lappend rows [list $jobs [dict get $summary wall_seconds] $whole [dict get $summary cpu_seconds] \
        [dict get $summary table_points]]
}

# REPORT
set single ""
foreach row $rows {
    if {[lindex $row 0] == 1} {
        set single [lindex $row 1]
    }
}
set commit [exec git rev-parse --short HEAD]
set lines [list \
    "# Release against the number of jobs" \
    "" \
    "Written by `bin/mercs bench/cores.tcl` at commit $commit, on a machine with [mercs::pool::core_count] cores that other work shares. Each row characterises the release's six cells at the five corners (`characterize` of `chars/release.tcl`, without writing the libraries) with the given number of ngspice jobs. The simulation time runs until the last deck ends; the whole run adds the measurement and the tables. The speed-up is the single job's simulation time over the row's, and the efficiency that over the job count." \
    "" \
    "| jobs | simulation (s) | whole run (s) | ngspice CPU (min) | CPU s a table point | speed-up | efficiency |" \
    "|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row jobs wall whole cpu points
    set speed [expr {$single ne "" ? [format %.2f [expr {$single / $wall}]] : "-"}]
    set efficiency [expr {$single ne "" ? [format %.2f [expr {$single / $wall / $jobs}]] : "-"}]
    lappend lines [format "| %d | %.1f | %.1f | %.1f | %.2f | %s | %s |" $jobs $wall $whole [expr {$cpu / 60.0}] \
        [expr {$cpu / $points}] $speed $efficiency]
}
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
