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
    variable arcs
    variable netlists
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

    # NETLISTS
    foreach cell $cell_names {
        if {![dict exists $netlists $cell]} {
            dict set netlists $cell [kit::cell_netlist [dict get $cells $cell netlist] $cell]
        }
    }

    # DECKS
    set runs [dict create]
    set left_out [list]
    foreach corner_name $corner_names {
        set header [dict get $mercs::headers [dict get $corners $corner_name header]]
        lassign [delay_template $header] slews loads
        set slews [lmap slew $slews {expr {$slew * [dict get $header time_scale]}}]
        set loads [lmap load $loads {expr {$load * [dict get $header load_scale]}}]
        foreach cell $cell_names {
            foreach arc $arcs {
                if {[dict get $arc cell] ne $cell} {
                    continue
                }
                if {[catch {char::arc_states $cell $arc} states]} {
                    char::leave_out $corner_name $arc "" $states
                    continue
                }
                lassign $states preset first second
                set index 0
                foreach slew $slews {
                    set dir [file join $base $corner_name $cell [dict get $arc name] slew_$index]
                    dict set runs $dir [dict merge \
                        [deck::write_clocked $dir $corner_name $cell $arc $slew $loads $preset $first $second] \
                        [dict create kind clocked corner $corner_name cell $cell arc $arc slew_index $index]]
                    incr index
                }
            }
            set dir [file join $base $corner_name $cell pincap]
            dict set runs $dir [dict merge \
                [deck::write_pincap $dir $corner_name $cell [lindex $slews $slew_index]] \
                [dict create kind pincap corner $corner_name cell $cell]]
        }
    }

    # SIMULATION
    set started [clock milliseconds]
    set outcomes [pool::run [dict keys $runs] $jobs]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # MEASUREMENT
    set tables [dict create]
    set cpu 0.0
    set points 0
    dict for {dir run} $runs {
        set outcome [dict get $outcomes $dir]
        if {[dict get $outcome cpu] ne ""} {
            set cpu [expr {$cpu + [dict get $outcome cpu]}]
        }
        set corner_name [dict get $run corner]
        set cell [dict get $run cell]
        set header [dict get $mercs::headers [dict get $corners $corner_name header]]
        if {[dict get $run kind] eq "pincap"} {
            if {[dict get $outcome status] ne "ok"} {
                char::leave_out $corner_name "" $dir [dict get $outcome reason]
                continue
            }
            if {[catch {char::measure_pincap $run $header} capacitances]} {
                char::leave_out $corner_name "" $dir $capacitances
                continue
            }
            dict for {pin values} $capacitances {
                dict set results $corner_name $cell pins $pin $values
            }
            continue
        }
        set arc [dict get $run arc]
        if {[dict get $outcome status] ne "ok"} {
            char::leave_out $corner_name $arc $dir [dict get $outcome reason]
            continue
        }
        if {[catch {char::measure_clocked $run $header} measured]} {
            char::leave_out $corner_name $arc $dir $measured
            continue
        }
        set row [dict get $run slew_index]
        dict for {group values} $measured {
            dict set tables $corner_name $cell [dict get $arc name] $group $row $values
        }
        incr points [llength [dict get $run loads]]
    }

    # TABLES
    foreach corner_name $corner_names {
        foreach cell $cell_names {
            foreach arc $arcs {
                if {[dict get $arc cell] ne $cell} {
                    continue
                }
                if {[char::is_left_out $corner_name $arc]} {
                    continue
                }
                set name [dict get $arc name]
                set full [dict create]
                dict for {group rows} [dict get $tables $corner_name $cell $name] {
                    dict set full $group [lmap row [lsort -integer [dict keys $rows]] {dict get $rows $row}]
                }
                dict set results $corner_name $cell arcs $name $full
            }
        }
    }

    # SUMMARY
    char::write_summary $base $corner_names $cell_names [dict size $runs] $points $wall $cpu $jobs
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
        set key "pincap:$corner_name/[file tail [file dirname $dir]]"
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

proc mercs::char::is_left_out {corner_name arc} {
    expr {[lsearch -index 0 -exact $::mercs::left_out [arc_key $corner_name $arc]] >= 0}
}

# Reads the points of a clocked deck and measures both edges of each.
proc mercs::char::measure_clocked {run header} {
    set dir [dict get $run dir]
    set holds [dict create]
    foreach line [split [mercs::kit::read_file [file join $dir stdout.log]] \n] {
        if {[regexp {^mercs point cload=(\S+) hold=(\S+) tmax=(\S+)$} $line -> load hold tmax]} {
            if {![string is double -strict $hold]} {
                mercs::mercs_error 720 "garbled point line in [file tail $dir]: $line"
            }
            dict set holds $load $hold
        } elseif {[string match "mercs point*" $line]} {
            mercs::mercs_error 721 "garbled point line in [file tail $dir]: $line"
        }
    }
    set arc [dict get $run arc]
    set timeline [dict get $run timeline]
    set vdd [dict get $run vdd]
    set input_edge [expr {[dict get $arc type] eq "falling_edge" ? "fall" : "rise"}]
    set input v([string tolower [dict get $arc from]])
    set output v([string tolower [dict get $arc to]])
    set tables [dict create]
    foreach load [dict get $run loads] {
        if {![dict exists $holds $load]} {
            mercs::mercs_error 722 "no point line for load $load in [file tail $dir]"
        }
        set hold [dict get $holds $load]
        set data [mercs::measure::read_data [file join $dir point_$load]]
        set last [lindex [dict get $data time] end]
        set at {name {
            upvar 1 timeline timeline hold hold
            mercs::deck::at [dict get $timeline $name] $hold
        }}
        set fall [mercs::measure::edge $data $input $output $input_edge fall \
            [apply $at start] [apply $at first] [apply $at first_return] $vdd $header]
        set rise [mercs::measure::edge $data $input $output $input_edge rise \
            [apply $at first_return] [apply $at second] [expr {min([apply $at stop], $last)}] $vdd $header]
        dict lappend tables cell_fall [dict get $fall delay]
        dict lappend tables fall_transition [dict get $fall transition]
        dict lappend tables cell_rise [dict get $rise delay]
        dict lappend tables rise_transition [dict get $rise transition]
    }
    return $tables
}

proc mercs::char::measure_pincap {run header} {
    set dir [dict get $run dir]
    set data [mercs::measure::read_data [file join $dir pincap]]
    set times [dict get $data time]
    set vdd [dict get $run vdd]
    set result [dict create]
    foreach window [dict get $run windows] {
        lassign $window pin edge from to
        set currents [mercs::measure::column $data i(v[string tolower $pin])]
        set charge [mercs::measure::pin_charge $times $currents $from $to]
        set capacitance [expr {$edge eq "rise" ? $charge / $vdd : -$charge / $vdd}]
        if {$capacitance <= 0} {
            mercs::mercs_error 730 "$pin $edge draws a charge of [format %.4g $charge] C, of the wrong sign"
        }
        dict set result $pin $edge $capacitance
    }
    return $result
}

proc mercs::char::write_summary {base corner_names cell_names decks points wall cpu jobs} {
    file mkdir $base
    set lines [list \
        "corners [join $corner_names " "]" \
        "cells [join $cell_names " "]" \
        "decks $decks" \
        "table_points $points" \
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
