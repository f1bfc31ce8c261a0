# Runs every tests/*.test file in its own tclsh and closes with
# "N passed, N failed". A failing test named in tests/misses is a listed miss:
# it is counted and printed but does not fail the run. A listed miss that
# passes, a skipped test or a file that does not finish fails the run.

set test_dir [file dirname [file normalize [info script]]]
set patterns [expr {[llength $argv] ? $argv : "*"}]

set misses [dict create]
set misses_file [file join $test_dir misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> name reason] && ![string match #* $name]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set broken {}
set failed_names {}
foreach file [lsort [glob -directory $test_dir *.test]] {
    set name [file tail $file]
    set wanted 0
    foreach pattern $patterns {
        if {[string match $pattern* $name]} {
            set wanted 1
        }
    }
    if {!$wanted} {
        continue
    }
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total file_passed skipped file_failed]} {
        lappend broken "$name did not finish"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $skipped}]
    if {$skipped} {
        lappend broken "$name skipped $skipped test(s)"
    }
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failed_names $test
    }
}

set unlisted {}
foreach test $failed_names {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test ([dict get $misses $test])"
    } else {
        lappend unlisted $test
        puts "FAILED $test"
    }
}
dict for {test reason} $misses {
    if {$patterns eq "*" && $test ni $failed_names} {
        lappend broken "listed miss $test passes; take it off tests/misses"
    }
}
foreach line $broken {
    puts "FAILED $line"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
