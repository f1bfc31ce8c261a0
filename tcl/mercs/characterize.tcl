namespace eval mercs::char {}

# The delay template of a header: its index points and its name. The grid
# is the one whose variables are input slew by output load.
proc mercs::delay_template {header} {
    dict for {name template} [dict get $header templates] {
        if {[dict get $template variables] eq {input_net_transition total_output_net_capacitance}} {
            return [list {*}[dict get $template indices] $name]
        }
    }
    mercs_error 701 "header [dict get $header file] has no delay template of input_net_transition by total_output_net_capacitance"
}

mercs::define_cmd_args characterize {[-cells pattern] [-corners pattern] [-jobs count] \
    [-dir folder] [-capacitance_slew index] [-pending file]}

proc mercs::characterize {args} {
    variable corners
    variable cells
    variable results
    variable left_out
    variable exit_code
    parse_key_args characterize args keys {-cells -corners -jobs -dir -capacitance_slew -pending}
    check_argc characterize $args 0
    set cell_pattern [expr {[dict exists $keys -cells] ? [dict get $keys -cells] : "*"}]
    set corner_pattern [expr {[dict exists $keys -corners] ? [dict get $keys -corners] : "*"}]
    set jobs [expr {[dict exists $keys -jobs] ? [dict get $keys -jobs] : [pool::core_count]}]
    check_number characterize -jobs $jobs 1
    set base [expr {[dict exists $keys -dir] ? [dict get $keys -dir] : "build/char"}]
    set slew_index [expr {[dict exists $keys -capacitance_slew] ? [dict get $keys -capacitance_slew] : 3}]

    set corner_names [lsort [lmap name [dict keys $corners] {
        expr {[string match $corner_pattern $name] ? $name : [continue]}}]]
    set cell_names [lmap name [dict keys $cells] {
        expr {[string match $cell_pattern $name] ? $name : [continue]}}]
    if {![llength $corner_names] || ![llength $cell_names]} {
        mercs_error 702 "characterize: no corner matches '$corner_pattern' or no cell matches '$cell_pattern'"
    }
    set left_out [list]
    char::load_netlists $cell_names

    set runs [char::plan_runs $corner_names $cell_names $base]
    set started [clock milliseconds]
    set outcomes [pool::run [dict keys $runs] $jobs]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set measured [char::measure_runs $runs $outcomes]
    char::assemble $corner_names $cell_names $measured $slew_index
    char::save_results $base

    # SUMMARY
    set cpu 0.0
    dict for {dir outcome} $outcomes {
        if {[dict get $outcome cpu] ne ""} {
            set cpu [expr {$cpu + [dict get $outcome cpu]}]
        }
    }
    char::write_summary $base $corner_names $cell_names [dict size $runs] \
        [dict get $measured points] [dict get $measured timepoints] $wall $cpu $jobs
    if {[llength $left_out]} {
        if {[dict exists $keys -pending]} {
            char::add_pending [dict get $keys -pending] $left_out
        }
        foreach item $left_out {
            lassign $item key reason required
            puts "left out: $key  $reason"
            if {$required} {
                set exit_code 1
            }
        }
    }
    return [llength $left_out]
}

proc mercs::char::load_netlists {cell_names} {
    foreach cell $cell_names {
        if {![dict exists $::mercs::netlists $cell]} {
            dict set ::mercs::netlists $cell \
                [mercs::kit::cell_netlist [dict get $::mercs::cells $cell netlist] $cell]
        }
    }
}

# PLAN
# One clocked deck per arc and input slew, holding every load, and one
# receiver deck per cell and input slew, holding every input pin.
proc mercs::char::plan_runs {corner_names cell_names base} {
    set runs [dict create]
    foreach corner_name $corner_names {
        set header [dict get $::mercs::headers [dict get $::mercs::corners $corner_name header]]
        lassign [mercs::delay_template $header] slews loads
        set slews [lmap slew $slews {expr {$slew * [dict get $header time_scale]}}]
        set loads [lmap load $loads {expr {$load * [dict get $header load_scale]}}]
        foreach cell $cell_names {
            foreach arc $::mercs::arcs {
                if {[dict get $arc cell] ne $cell} {
                    continue
                }
                if {[catch {arc_states $cell $arc} states]} {
                    leave_out $corner_name $arc "" $states
                    continue
                }
                lassign $states preset first second
                set index 0
                foreach slew $slews {
                    set dir [file join $base $corner_name $cell [dict get $arc name] slew_$index]
                    dict set runs $dir [dict merge \
                        [mercs::deck::write_clocked $dir $corner_name $cell $arc $slew $loads $preset $first $second] \
                        [dict create kind clocked corner $corner_name cell $cell arc $arc slew_index $index]]
                    incr index
                }
            }
            set index 0
            foreach slew $slews {
                set dir [file join $base $corner_name $cell receiver slew_$index]
                dict set runs $dir [dict merge \
                    [mercs::deck::write_receiver $dir $corner_name $cell $slew] \
                    [dict create kind receiver corner $corner_name cell $cell slew_index $index]]
                incr index
            }
        }
    }
    return $runs
}

# MEASUREMENT
# Returns a dict of corner, cell, arc or pins, slew index to the measured
# rows, with the table point and timepoint counts. A failed run leaves its
# arc or its cell's pins out.
proc mercs::char::measure_runs {runs outcomes} {
    set measured [dict create points 0 timepoints 0 rows {}]
    dict for {dir run} $runs {
        set outcome [dict get $outcomes $dir]
        set corner_name [dict get $run corner]
        set cell [dict get $run cell]
        set header [dict get $::mercs::headers [dict get $::mercs::corners $corner_name header]]
        set arc [expr {[dict get $run kind] eq "clocked" ? [dict get $run arc] : ""}]
        if {[dict get $outcome status] ne "ok"} {
            leave_out $corner_name $arc $dir [dict get $outcome reason]
            continue
        }
        if {[dict get $run kind] eq "receiver"} {
            if {[catch {mercs::receiver::measure $run $header} pins]} {
                leave_out $corner_name "" $dir $pins
                continue
            }
            dict set measured rows $corner_name $cell pins [dict get $run slew_index] $pins
            continue
        }
        if {[catch {measure_clocked $run $header} tables]} {
            leave_out $corner_name $arc $dir $tables
            continue
        }
        dict set measured rows $corner_name $cell arcs [dict get $arc name] [dict get $run slew_index] $tables
        dict incr measured points [llength [dict get $run loads]]
        dict incr measured timepoints [timepoints $dir]
    }
    return $measured
}

# The timepoints ngspice took over every run of a deck.
proc mercs::char::timepoints {dir} {
    set total 0
    foreach {- count} [regexp -all -inline -line {^Transient timepoints = (\d+)$} \
            [mercs::kit::read_file [file join $dir stdout.log]]] {
        incr total $count
    }
    return $total
}

# TABLES
# Rows of every arc and pin that no run left out, by slew index.
proc mercs::char::assemble {corner_names cell_names measured slew_index} {
    variable ::mercs::results
    set rows [dict get $measured rows]
    foreach corner_name $corner_names {
        foreach cell $cell_names {
            if {[dict exists $results $corner_name $cell]} {
                dict unset results $corner_name $cell
            }
            foreach arc $::mercs::arcs {
                if {[dict get $arc cell] ne $cell || [is_left_out $corner_name $arc]} {
                    continue
                }
                set by_slew [dict get $rows $corner_name $cell arcs [dict get $arc name]]
                set tables [dict create]
                foreach index [lsort -integer [dict keys $by_slew]] {
                    dict for {group row} [dict get $by_slew $index] {
                        dict lappend tables $group $row
                    }
                }
                dict set results $corner_name $cell arcs [dict get $arc name] $tables
            }
            if {[is_left_out $corner_name "" $cell]} {
                continue
            }
            set by_slew [dict get $rows $corner_name $cell pins]
            dict for {pin values} [dict get $by_slew $slew_index] {
                set entry [dict create rise [dict get $values rise] fall [dict get $values fall]]
                foreach name {c1_rise c1_fall c2_rise c2_fall} {
                    dict set entry receiver $name [lmap index [lsort -integer [dict keys $by_slew]] {
                        dict get $by_slew $index $pin $name
                    }]
                }
                dict set results $corner_name $cell pins $pin $entry
            }
        }
    }
}

# RESULTS ON DISK
# The results and the left-out items are kept beside the runs, so that the
# libraries can be written again without simulating.
proc mercs::char::save_results {base} {
    file mkdir $base
    set channel [open [file join $base results.tcl] w]
    puts $channel [list mercs_results 1 results $::mercs::results left_out $::mercs::left_out]
    close $channel
}

mercs::define_cmd_args load_results {[-dir folder]}

proc mercs::load_results {args} {
    variable results
    variable left_out
    parse_key_args load_results args keys {-dir}
    check_argc load_results $args 0
    set base [expr {[dict exists $keys -dir] ? [dict get $keys -dir] : "build/char"}]
    set filename [file join $base results.tcl]
    set text [kit::read_file $filename]
    if {[catch {dict get $text mercs_results} version] || $version != 1
            || ![dict exists $text results] || ![dict exists $text left_out]} {
        mercs_error 740 "load_results: $filename does not hold mercs results"
    }
    set results [dict get $text results]
    set left_out [dict get $text left_out]
    return [dict size $results]
}

# The preset, first and second states of a clocked arc: the first measured
# edge makes the output fall and the second makes it rise.
proc mercs::char::arc_states {cell arc} {
    if {[dict get $arc type] ni {rising_edge falling_edge}} {
        mercs::mercs_error 710 "timing_type [dict get $arc type] is not characterised yet"
    }
    set states [mercs::edge_states $cell $arc]
    foreach value {0 1} {
        set count [llength [dict get $states $value]]
        if {$count == 0} {
            mercs::mercs_error 711 "no input state drives [dict get $arc to] to $value"
        }
        if {$count > 1} {
            mercs::mercs_error 712 "[dict get $arc to] reaches $value in $count side states; side-state runs are not wired into characterize yet"
        }
    }
    set low [lindex [dict get $states 0] 0]
    set high [lindex [dict get $states 1] 0]
    return [list $high $low $high]
}

# One item per left-out arc or pin set: its key, the first failure with its
# run folder, and whether the script requires it.
proc mercs::char::leave_out {corner_name arc dir reason} {
    variable ::mercs::left_out
    if {$arc eq ""} {
        set key [pins_key $corner_name [file tail [file dirname [file dirname $dir]]]]
        set required 1
    } else {
        set key [arc_key $corner_name $arc]
        set required [dict get $arc required]
    }
    set where [expr {$dir eq "" ? "" : " in [mercs::pool::relative $dir]"}]
    set reason [lindex [split $reason \n] 0]
    set index [lsearch -index 0 -exact $left_out $key]
    if {$index < 0} {
        lappend left_out [list $key "left out$where: $reason" $required 1 $where $reason]
        return
    }
    lassign [lindex $left_out $index] - - - count first_where first_reason
    incr count
    lset left_out $index [list $key "left out, $count runs failed, first$first_where: $first_reason" \
        $required $count $first_where $first_reason]
}

proc mercs::char::arc_key {corner_name arc} {
    return "arc:[dict get $arc cell]/$corner_name/[dict get $arc name]"
}

proc mercs::char::pins_key {corner_name cell} {
    return "pins:$cell/$corner_name"
}

proc mercs::char::is_left_out {corner_name arc {cell ""}} {
    set key [expr {$arc eq "" ? [pins_key $corner_name $cell] : [arc_key $corner_name $arc]}]
    expr {[lsearch -index 0 -exact $::mercs::left_out $key] >= 0}
}

# Reads the points of a clocked deck and measures both edges of each. Each
# output edge, between its slew thresholds, must lie inside the step grid
# the deck placed for it.
proc mercs::char::measure_clocked {run header} {
    set dir [dict get $run dir]
    set points [point_lines $dir [dict get $run loads]]
    set arc [dict get $run arc]
    set timeline [dict get $run timeline]
    set vdd [dict get $run vdd]
    set input_edge [expr {[dict get $arc type] eq "falling_edge" ? "fall" : "rise"}]
    set input v([string tolower [dict get $arc from]])
    set output v([string tolower [dict get $arc to]])
    set tables [dict create]
    set index 0
    foreach point $points {
        set hold [dict get $point hold]
        set data [mercs::measure::read_data [file join $dir point_$index]]
        set last [lindex [dict get $data time] end]
        set at {name {
            upvar 1 timeline timeline hold hold
            mercs::deck::at [dict get $timeline $name] $hold
        }}
        set fall [mercs::measure::edge $data $input $output $input_edge fall \
            [apply $at start] [apply $at first] [apply $at first_return] $vdd $header]
        set rise [mercs::measure::edge $data $input $output $input_edge rise \
            [apply $at first_return] [apply $at second] [expr {min([apply $at stop], $last)}] $vdd $header]
        foreach edge [list $fall $rise] window [list [dict get $point window1] [dict get $point window2]] name {fall rise} {
            lassign [dict get $edge span] from to
            lassign $window low high
            if {$from < $low || $to > $high} {
                mercs::mercs_error 723 "point $index of [file tail $dir]: the $name edge's thresholds lie at [format %.4g $from] to [format %.4g $to] s, outside its step grid [format %.4g $low] to [format %.4g $high] s"
            }
        }
        dict lappend tables cell_fall [dict get $fall delay]
        dict lappend tables fall_transition [dict get $fall transition]
        dict lappend tables cell_rise [dict get $rise delay]
        dict lappend tables rise_transition [dict get $rise transition]

        # CCS
        set load [lindex [dict get $run loads] $index]
        dict lappend tables output_current_fall [mercs::ccs::vector $data $input $output $input_edge fall \
            [apply $at first] [apply $at first_return] $vdd $header $load]
        dict lappend tables output_current_rise [mercs::ccs::vector $data $input $output $input_edge rise \
            [apply $at second] [expr {min([apply $at stop], $last)}] $vdd $header $load]
        incr index
    }
    return $tables
}

# The deck's line for each point, in the order of its loads: its hold and
# the step grids of its two output edges.
proc mercs::char::point_lines {dir loads} {
    set points [dict create]
    set pattern {^mercs point (\d+) cload=(\S+) hold=(\S+) tries=(\S+) window1=(\S+),(\S+) window2=(\S+),(\S+)$}
    foreach line [split [mercs::kit::read_file [file join $dir stdout.log]] \n] {
        if {![string match "mercs point*" $line]} {
            continue
        }
        if {![regexp $pattern $line -> index load hold tries low1 high1 low2 high2]} {
            mercs::mercs_error 721 "garbled point line in [file tail $dir]: $line"
        }
        foreach value [list $load $hold $low1 $high1 $low2 $high2] {
            if {![string is double -strict $value]} {
                mercs::mercs_error 720 "garbled point line in [file tail $dir]: $line"
            }
        }
        set expected [lindex $loads $index]
        if {$expected eq "" || abs($load - $expected) > 1e-6 * $expected} {
            mercs::mercs_error 724 "point $index of [file tail $dir] ran at load $load, not [expr {$expected eq "" ? "any of the deck's" : $expected}]"
        }
        dict set points $index [dict create hold $hold window1 [list $low1 $high1] window2 [list $low2 $high2]]
    }
    set result [list]
    for {set index 0} {$index < [llength $loads]} {incr index} {
        if {![dict exists $points $index]} {
            mercs::mercs_error 722 "no point line for load [lindex $loads $index] in [file tail $dir]"
        }
        lappend result [dict get $points $index]
    }
    return $result
}

proc mercs::char::write_summary {base corner_names cell_names decks points timepoints wall cpu jobs} {
    file mkdir $base
    set lines [list \
        "corners [join $corner_names " "]" \
        "cells [join $cell_names " "]" \
        "decks $decks" \
        "table_points $points" \
        "timepoints_per_point [expr {$points ? [format %.0f [expr {double($timepoints) / $points}]] : "none"}]" \
        "jobs $jobs" \
        "cores [mercs::pool::core_count]" \
        "wall_seconds [format %.1f $wall]" \
        "cpu_seconds [format %.1f $cpu]" \
        "cpu_seconds_per_point [expr {$points ? [format %.2f [expr {$cpu / $points}]] : "none"}]"]
    set channel [open [file join $base summary.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

# Adds a row for each left-out arc to the pending list, replacing an older
# row with the same key.
proc mercs::char::add_pending {filename items} {
    set lines [list]
    if {[file exists $filename]} {
        set lines [split [string trimright [mercs::kit::read_file $filename] \n] \n]
    }
    foreach item $items {
        lassign $item key reason
        set lines [lmap line $lines {
            expr {[lindex [regexp -inline {^\S+} $line] 0] eq $key ? [continue] : $line}
        }]
        lappend lines [format "%-48s %s" $key $reason]
    }
    set channel [open $filename w]
    puts $channel [join $lines \n]
    close $channel
}
