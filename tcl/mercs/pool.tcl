namespace eval mercs::pool {
    variable simulator ngspice
    variable running 0
    variable finished [dict create]
    variable done_count 0

    # words in a log that make a run an error, in any case
    variable error_patterns {aborted failed error {timestep too small}}

    # expected lines, removed before the scan: the ASAP7 model cards carry
    # parameters that ngspice's BSIM-CMG does not know
    variable expected_patterns {{unrecognized parameter} {Model issue on line}}
}

proc mercs::pool::core_count {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

# Runs each deck in its own folder, at most `jobs` at a time, and returns a
# dict of folder to {status ok|error reason text cpu seconds wall seconds}.
proc mercs::pool::run {decks {jobs 0} {label ""}} {
    variable running
    variable finished
    variable done_count
    if {$jobs < 1} {
        set jobs [core_count]
    }
    set finished [dict create]
    set done_count 0
    set queue $decks
    set total [llength $decks]
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue dir]
            start $dir $total $label
        }
        if {$running} {
            vwait mercs::pool::done_count
        }
    }
    return $finished
}

proc mercs::pool::start {dir total label} {
    variable simulator
    variable running
    foreach name {stdout.log stderr.log time.log} {
        file delete -force [file join $dir $name]
    }
    set saved [pwd]
    cd $dir
    set command [list /usr/bin/time -f "%e %U %S" -o time.log $simulator -b deck.sp 2>stderr.log]
    set failed [catch {open "|$command" r} channel]
    cd $saved
    if {$failed} {
        finish $dir $total $label [list status error reason "cannot start: $channel"]
        return
    }
    set log [open [file join $dir stdout.log] w]
    incr running
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $channel readable [list mercs::pool::collect $dir $channel $log $total $label]
}

# Copies the run's stdout to its log; at the end, a blocking close gives the
# exit status.
proc mercs::pool::collect {dir channel log total label} {
    variable running
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    incr running -1
    set outcome [list status ok reason ""]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set outcome [list status error reason "exit status [lindex $code 2]"]
        } else {
            set outcome [list status error reason "[lindex $code 0]: $message"]
        }
    }
    finish $dir $total $label $outcome
}

proc mercs::pool::finish {dir total label outcome} {
    variable finished
    variable done_count
    if {[dict get $outcome status] eq "ok"} {
        set outcome [scan_logs $dir]
    }
    lassign [read_times $dir] wall cpu
    dict set outcome wall $wall
    dict set outcome cpu $cpu
    dict set finished $dir $outcome
    incr done_count
    set state [dict get $outcome status]
    if {$state ne "ok"} {
        append state " ([dict get $outcome reason])"
    }
    puts [format "\[%d/%d\] %s%s: %s" $done_count $total $label [relative $dir] $state]
    flush stdout
}

proc mercs::pool::relative {dir} {
    set root [file normalize [pwd]]
    set dir [file normalize $dir]
    if {[string first $root/ $dir] == 0} {
        return [string range $dir [string length $root/] end]
    }
    return $dir
}

proc mercs::pool::read_times {dir} {
    set filename [file join $dir time.log]
    if {[catch {mercs::kit::read_file $filename} text]} {
        return {{} {}}
    }
    set line [lindex [split [string trim $text] \n] end]
    if {[scan $line "%f %f %f" wall user system] != 3} {
        return {{} {}}
    }
    return [list $wall [expr {$user + $system}]]
}

# An exit status of 0 is not enough: ngspice exits 0 after an aborted
# analysis, and a measure that found nothing prints a line and goes on.
proc mercs::pool::scan_logs {dir} {
    variable error_patterns
    variable expected_patterns
    set text ""
    foreach name {stdout.log stderr.log} {
        set filename [file join $dir $name]
        if {![file readable $filename]} {
            return [list status error reason "$name is missing"]
        }
        append text [mercs::kit::read_file $filename]
    }
    foreach line [split $text \n] {
        set expected 0
        foreach pattern $expected_patterns {
            if {[string first $pattern $line] >= 0} {
                set expected 1
            }
        }
        if {$expected} {
            continue
        }
        foreach pattern $error_patterns {
            if {[string match -nocase *$pattern* $line]} {
                return [list status error reason "log: [string trim $line]"]
            }
        }
    }
    if {[string first "mercs done" $text] < 0} {
        return [list status error reason "log has no end marker"]
    }
    return [list status ok reason ""]
}
