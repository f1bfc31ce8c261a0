source [file join [file dirname [info script]] setup.tcl]

set bench_dir [file join $scratch bench]
file delete -force $bench_dir
file mkdir $bench_dir

proc write_file {filename text} {
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder holding a deck and the given files.
proc bench_run {name {files {}} {deck 1}} {
    set dir [file join $::bench_dir $name]
    file delete -force $dir
    file mkdir $dir
    if {$deck} {
        write_file [file join $dir deck.sp] "* fake\n"
    }
    foreach {file text} $files {
        write_file [file join $dir $file] $text
    }
    return $dir
}

# Stands in for ngspice: echoes its arguments and a line to stderr, spins
# burn.txt loops, waits for a started marker in each folder of peers.txt
# (100 tries of 50 ms, then exit 2) and exits with status.txt.
set burner [file join $bench_dir burner.sh]
write_file $burner {#!/bin/sh
echo "$@"
echo "fake error line" >&2
touch started
loops=$(cat burn.txt 2>/dev/null || echo 0)
i=0
while [ $i -lt $loops ]; do i=$((i+1)); done
for peer in $(cat peers.txt 2>/dev/null); do
    tries=0
    while [ ! -e "$peer/started" ]; do
        tries=$((tries+1))
        [ $tries -gt 100 ] && exit 2
        sleep 0.05
    done
done
exit $(cat status.txt 2>/dev/null || echo 0)
}
file attributes $burner -permissions 0755

# CPU SECONDS

test bench-1 {user plus system of the last line of time.log, under a status line} -body {
    set dir [bench_run time {time.log "Command exited with non-zero status 1\n0.52 0.13\n"}]
    mercs::bench::cpu_seconds $dir
} -match glob -result {0.65*}

test bench-2 {a missing, an empty, a garbled and a three-figure time.log are errors} -body {
    set results [list [error_of {mercs::bench::cpu_seconds [bench_run notime]}]]
    foreach text {"" "0.52 x\n" "Command terminated by signal 9\n" "0.52 0.13 7\n"} {
        lappend results [lindex [error_of {mercs::bench::cpu_seconds [bench_run garbled [list time.log $text]]}] 0]
    }
    set results
} -match glob -result {{MERCS-1210 *cannot read *notime/time.log} MERCS-1210 MERCS-1210 MERCS-1210 MERCS-1210}

# MEDIAN

# Eight points of ours, four of theirs. A: 4.0/8 over 2.0/4 = 0.5/0.5 = 1.0;
# B: 6.0/8 over 2.5/4 = 0.75/0.625 = 1.2; C: 3.6/8 over 3.0/4 =
# 0.45/0.75 = 0.6; D: 10/8 over 1/4 = 1.25/0.25 = 5.0.
set row_a {4.0 8 2.0 4}
set row_b {6.0 8 2.5 4}
set row_c {3.6 8 3.0 4}
set row_d {10 8 1 4}

test bench-3 {three unequal rounds in two orders give the middle ratio 1.0} -body {
    lmap rows [list [list $row_a $row_b $row_c] [list $row_b $row_c $row_a]] {
        near [mercs::bench::median_ratio $rows] 1.0 1e-12
    }
} -result {1 1}

test bench-4 {four rounds give the mean of the two middle ratios, (1.0 + 1.2) / 2 = 1.1} -body {
    lmap rows [list [list $row_d $row_a $row_c $row_b] [list $row_b $row_c $row_a $row_d]] {
        near [mercs::bench::median_ratio $rows] 1.1 1e-12
    }
} -result {1 1}

test bench-5 {one round gives its own ratio, 0.01 CPU second is taken} -body {
    list [near [mercs::bench::median_ratio [list $row_b]] 1.2 1e-12] \
        [near [mercs::bench::median_ratio {{0.01 1 0.02 1}}] 0.5 1e-12]
} -result {1 1}

test bench-6 {zero points, zero and negative CPU, a non-number, a short row and no rows are errors} -body {
    lmap rows [list [list $row_a {4.0 0 2.0 4}] [list {4.0 8 2.0 0}] [list {0 8 2.0 4}] [list {4.0 8 -2.0 4}] \
            [list {4.0 8 x 4}] [list {4.0 8 NaN 4}] [list {4.0 8 2.0}] {}] {
        lindex [error_of {mercs::bench::median_ratio $rows}] 0
    }
} -result {MERCS-1213 MERCS-1213 MERCS-1213 MERCS-1213 MERCS-1213 MERCS-1213 MERCS-1213 MERCS-1213}

# ROUND

test bench-7 {a folder without deck.sp is an error and nothing starts} -body {
    set first [bench_run first]
    set second [bench_run nodeck {} 0]
    set message [error_of {mercs::bench::round [list $first $second] $burner}]
    list $message $::errorCode [file exists [file join $first time.log]] [file exists [file join $first started]]
} -match glob -result {{MERCS-1211 *no deck.sp in *nodeck} {MERCS 1211} 0 0}

test bench-8 {a simulator that exits 1 is an error naming its folder} -body {
    set first [bench_run good {fake_stdout.txt "mercs done"}]
    set second [bench_run bad {fake_stdout.txt "mercs done" fake_status.txt 1}]
    set message [error_of {mercs::bench::round [list $first $second] [file join $cases fake_simulator.sh]}]
    list $message $::errorCode
} -match glob -result [list "MERCS-1212 bench: [file join $bench_dir bad] exit status 1" {MERCS 1212}]

test bench-9 {two runs give their CPU seconds in the order of the folders} -body {
    set busy [bench_run busy {burn.txt 200000}]
    set idle [bench_run idle {burn.txt 0}]
    set forward [mercs::bench::round [list $busy $idle] $burner]
    set backward [mercs::bench::round [list $idle $busy] $burner]
    list [llength $forward] [expr {[lindex $forward 0] > [lindex $forward 1] + 0.1}] \
        [llength $backward] [expr {[lindex $backward 1] > [lindex $backward 0] + 0.1}]
} -result {2 1 2 1}

test bench-10 {the runs overlap and each writes its own logs} -body {
    set left [file join $bench_dir left]
    set right [file join $bench_dir right]
    bench_run left [list peers.txt $right]
    bench_run right [list peers.txt $left]
    set cpus [mercs::bench::round [list $left $right] $burner]
    list [llength $cpus] [string trim [mercs::kit::read_file [file join $left stdout.log]]] \
        [string trim [mercs::kit::read_file [file join $right stderr.log]]]
} -result {2 {-b deck.sp} {fake error line}}

test bench-11 {a run that waits in vain for its peer shows the wait fails when run alone} -body {
    set lonely [bench_run lonely [list peers.txt [file join $bench_dir nowhere]]]
    error_of {mercs::bench::round [list $lonely] $burner}
} -match glob -result {MERCS-1212 *lonely exit status 2}

cleanupTests
