# The conditioning of the playback's figures at every point that misses a
# bound: whether the peak's time and the voltage at it moved more than the
# two waveforms they compare ever differ.
# Usage: bin/mercs bench/playback_conditioning.tcl CHAR_DIR PLAYBACK_DIR REPORT.md CORNER...
# Reads the tables of CHAR_DIR and the playback runs that chars/device.tcl
# left in PLAYBACK_DIR; runs no simulation.

source [file join [file dirname [info script]] .. chars setup.tcl]

lassign $argv char_dir playback_dir report
set corner_names [lrange $argv 3 end]
if {![llength $corner_names]} {
    error "usage: bin/mercs bench/playback_conditioning.tcl CHAR_DIR PLAYBACK_DIR REPORT.md CORNER..."
}
load_results -dir $char_dir
mercs::char::load_netlists [dict keys [dict get $mercs::results [lindex $corner_names 0]]]

# TIME OFFSETS
# The largest time between the two outputs' crossings of 10 to 90% of VDD,
# and between the two currents' crossings of 50, 70 and 80% of their own
# peaks on either flank.

proc output_offset {times outa outb vdd edge} {
    set worst 0.0
    for {set percent 10} {$percent <= 90} {incr percent 5} {
        set level [expr {$vdd * $percent / 100.0}]
        set a [mercs::measure::crossing $times $outa $level $edge [lindex $times 0] [lindex $times end]]
        set b [mercs::measure::crossing $times $outb $level $edge [lindex $times 0] [lindex $times end]]
        if {$a eq "" || $b eq ""} {
            error "an output does not cross $percent% of VDD"
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

proc flank_times {times currents fraction} {
    set magnitudes [lmap current $currents {expr {abs($current)}}]
    set top [tcl::mathfunc::max {*}$magnitudes]
    set best [lsearch -exact $magnitudes $top]
    set level [expr {$fraction * $top}]
    set first $best
    while {$first > 0 && [lindex $magnitudes $first-1] >= $level} {
        incr first -1
    }
    set last $best
    while {$last < [llength $magnitudes] - 1 && [lindex $magnitudes $last+1] >= $level} {
        incr last
    }
    if {$first == 0 || $last == [llength $magnitudes] - 1} {
        error "a current's top reaches the record's end"
    }
    set result [list]
    foreach i [list [expr {$first - 1}] $last] j [list $first [expr {$last + 1}]] {
        set t0 [lindex $times $i]
        set a0 [lindex $magnitudes $i]
        lappend result [expr {$t0 + ($level - $a0) * ([lindex $times $j] - $t0) / ([lindex $magnitudes $j] - $a0)}]
    }
    return $result
}

proc current_offset {times currenta currentb} {
    set worst 0.0
    foreach fraction {0.5 0.7 0.8} {
        foreach a [flank_times $times $currenta $fraction] b [flank_times $times $currentb $fraction] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    return $worst
}

# POINTS
set rows [list]
set examples [dict create]
foreach corner $corner_names {
    set vdd [dict get $mercs::corners $corner voltage]
    set counts [dict create points 0 missed 0 current 0 time 0 time_ill 0 voltage 0 voltage_ill 0 crossing 0 only_ill 0]
    set cached ""
    foreach item [mercs::playback::recorded $corner] {
        set point [dict get $item point]
        set file [dict get $point file]
        if {$file ne $cached} {
            set data [mercs::measure::read_data $file]
            set cached $file
        }
        set edge [dict get $item edge]
        set reference [mercs::playback::reference $data $point $vdd]
        set run [mercs::measure::read_data [file join $playback_dir [dict get $item folder] playback]]
        set compared [mercs::playback::compare $run $vdd $edge $reference]
        dict incr counts points
        if {[dict get $compared pass]} {
            continue
        }
        dict incr counts missed
        set times [dict get $run time]
        set outputs [output_offset $times [dict get $run v(outa)] [dict get $run v(outb)] $vdd $edge]
        set currents [current_offset $times [dict get $run i(vloada)] [dict get $run i(vloadb)]]
        set time_error [dict get $compared time_error]
        set voltage_error [dict get $compared voltage_error]
        set ill [dict create time [expr {abs($time_error) > $currents * 1e12}] \
            voltage [expr {abs($voltage_error) > [dict get $compared waveform_error]}] current 0 crossing 0]
        set sound 0
        foreach key {current crossing time voltage} {
            if {[dict get $compared ${key}_pass]} {
                continue
            }
            dict incr counts $key
            if {[dict get $ill $key]} {
                dict incr counts ${key}_ill
            } else {
                set sound 1
            }
        }
        if {!$sound} {
            dict incr counts only_ill
        }

        # the point whose time figure moved furthest past its currents' offset
        set excess [expr {abs($time_error) - $currents * 1e12}]
        if {![dict exists $examples $corner] || $excess > [dict get $examples $corner excess]} {
            lassign [dict get $item label class] cell timing
            dict set examples $corner [dict create excess $excess point \
                "[string map {_ASAP7_75t_R ""} $cell] $timing $edge, slew [dict get $item label slew], load [dict get $item label load]" \
                time $time_error currents [expr {$currents * 1e12}] voltage $voltage_error \
                gap [dict get $compared waveform_error] outputs [expr {$outputs * 1e12}] \
                crossing [dict get $compared crossing_error]]
        }
    }
    lappend rows [list $corner $counts]
}

# REPORT
set commit [expr {[catch {exec git rev-parse --short HEAD} hash] ? "unknown" : $hash}]
set lines [list "# Conditioning of the playback's figures" "" \
    "Made by `bin/mercs bench/playback_conditioning.tcl $argv` at commit $commit, from the playback runs of `bin/mercs chars/device.tcl` on the tables in $char_dir. It runs no simulation." "" \
    "At every point that misses a bound, the peak's time is called ill-conditioned where it moved more than the two load currents are ever apart in time (their crossings of 50, 70 and 80% of their own peaks, on either flank), and the voltage at the peak where it moved more than the two outputs ever differ. The current and the 50% crossing compare the waveforms themselves and are taken as sound." "" \
    "| corner | points | missed | on current | on time (ill-conditioned) | on voltage (ill-conditioned) | on 50% crossing | missed only on ill-conditioned figures |" \
    "|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    lassign $row corner counts
    lappend lines [format "| %s | %d | %d | %d | %d (%d) | %d (%d) | %d | %d |" $corner \
        {*}[lmap key {points missed current time time_ill voltage voltage_ill crossing only_ill} {dict get $counts $key}]]
}
lappend lines "" "The point of each corner whose peak time moved furthest past the currents' offset:" "" \
    "| corner | point | time error (ps) | currents apart (ps) | voltage error (% of VDD) | outputs apart (% of VDD) | outputs apart (ps) | 50% crossing (ps) |" \
    "|---|---|---|---|---|---|---|---|"
dict for {corner example} $examples {
    lappend lines [format "| %s | %s | %+.2f | %.2f | %+.2f | %.2f | %.2f | %+.2f |" $corner [dict get $example point] \
        [dict get $example time] [dict get $example currents] [dict get $example voltage] [dict get $example gap] \
        [dict get $example outputs] [dict get $example crossing]]
}
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts "conditioning report: $report"
