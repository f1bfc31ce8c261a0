namespace eval mercs::bench {}

# CPU TIME

# User plus system seconds of the last line of dir/time.log; on a non-zero
# exit GNU time puts a status line above the two figures.
proc mercs::bench::cpu_seconds {dir} {
    set filename [file join $dir time.log]
    if {![file readable $filename]} {
        mercs::mercs_error 1210 "bench: cannot read $filename"
    }
    set line [lindex [split [string trim [mercs::kit::read_file $filename]] \n] end]
    if {[scan $line "%f %f%s" user system rest] != 2} {
        mercs::mercs_error 1210 "bench: unreadable time.log in $dir: '$line'"
    }
    return [expr {$user + $system}]
}

# ROUND

# Starts simulator -b deck.sp in every folder at once and returns the CPU
# seconds of each run in the order of dirs.
proc mercs::bench::round {dirs {simulator ngspice}} {
    foreach dir $dirs {
        if {![file isfile [file join $dir deck.sp]]} {
            mercs::mercs_error 1211 "bench: no deck.sp in $dir"
        }
    }

    # A simulator given by a relative path must still be found from inside
    # each run folder.
    if {[string first / $simulator] >= 0} {
        set simulator [file normalize $simulator]
    }

    # Start all runs
    set children [list]
    set failures [list]
    set saved [pwd]
    foreach dir $dirs {
        foreach name {time.log stdout.log stderr.log} {
            file delete -force [file join $dir $name]
        }
        cd $dir
        # The shell redirects the output, as Tcl opens no pipe for reading
        # whose output it has redirected; the pipe stays empty, and closing
        # it waits for the run.
        set command [list sh -c {exec "$@" >stdout.log 2>stderr.log} sh \
            /usr/bin/time -f "%U %S" -o time.log $simulator -b deck.sp]
        set failed [catch {open |$command r} channel]
        cd $saved
        if {$failed} {
            lappend failures "$dir cannot start: $channel"
        } else {
            lappend children $dir $channel
        }
    }

    # Wait for all
    foreach {dir channel} $children {
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS {lappend failures "$dir exit status [lindex $code 2]"}
                CHILDKILLED {lappend failures "$dir killed by [lindex $code 2]"}
                default {lappend failures "$dir: $message"}
            }
        }
    }
    if {[llength $failures]} {
        mercs::mercs_error 1212 "bench: [join $failures {; }]"
    }
    return [lmap dir $dirs {cpu_seconds $dir}]
}

# MEDIAN

# Rows are {ours_cpu ours_points theirs_cpu theirs_points}; the ratio of a
# row is our CPU a point over theirs.
proc mercs::bench::median_ratio {rows} {
    if {[catch {llength $rows} count] || !$count} {
        mercs::mercs_error 1213 "bench: no rows"
    }
    set ratios [list]
    foreach row $rows {
        if {[catch {llength $row} length] || $length != 4} {
            mercs::mercs_error 1213 "bench: row '$row' does not hold four values"
        }
        foreach value $row {
            if {![mercs::device::finite $value] || $value <= 0} {
                mercs::mercs_error 1213 "bench: row '$row' holds '$value', not a positive number"
            }
        }
        lassign $row our_cpu our_points their_cpu their_points
        lappend ratios [expr {(double($our_cpu) / $our_points) / (double($their_cpu) / $their_points)}]
    }
    set ratios [lsort -real $ratios]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $ratios $middle]
    }
    return [expr {([lindex $ratios $middle-1] + [lindex $ratios $middle]) / 2.0}]
}
