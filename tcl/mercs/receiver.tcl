namespace eval mercs::receiver {
    # largest library error against the second method, as a share
    variable tolerance 0.10

    # the second method's ramp over the library slew's
    variable slowdown 4

    # The steady current is taken this long before an edge starts, because
    # the deck rounds its PWL times and a pin's current jumps at the corner.
    variable lead 1e-12

    # Below this a capacitance counts as zero: the library would write it as
    # 0.000000 fF, and a zero charge comes out of the integrals as rounding.
    variable floor 1e-21

    # library table of each capacitance
    variable tables {
        c1_rise receiver_capacitance1_rise
        c2_rise receiver_capacitance2_rise
        c1_fall receiver_capacitance1_fall
        c2_fall receiver_capacitance2_fall
    }
}

# MEASUREMENT
# Each edge is split at the input threshold. C1 is the charge into the pin
# from the edge's first slew threshold to the input threshold, and C2 from
# there to its last slew threshold, each over its own voltage step and less
# the steady current before the edge. The charge over the whole window gives
# the pin capacitance of the edge (rise, fall).

proc mercs::receiver::measure {run header} {
    variable lead
    set dir [dict get $run dir]
    if {[catch {mercs::measure::read_data [file join $dir receiver]} data]} {
        mercs::mercs_error 850 "receiver waveform of [file tail $dir] cannot be read: $data"
    }
    if {![llength [dict get $run windows]]} {
        mercs::mercs_error 854 "receiver run [file tail $dir] has no edges"
    }
    set times [dict get $data time]
    set vdd [dict get $run vdd]
    set result [dict create]
    foreach window [dict get $run windows] {
        lassign $window pin edge from to
        set name [string tolower $pin]
        foreach vector [list v($name) i(v$name)] {
            if {![dict exists $data $vector]} {
                mercs::mercs_error 851 "receiver waveform of [file tail $dir] has no $vector"
            }
        }
        set voltages [dict get $data v($name)]
        set currents [dict get $data i(v$name)]
        set levels [edge_levels $header $edge $vdd]

        set crossings [list]
        set start $from
        foreach level $levels {
            set time [mercs::measure::crossing $times $voltages $level $edge $start $to]
            if {$time eq ""} {
                mercs::mercs_error 852 "$pin $edge does not cross [format %.4g $level] V between\
                    [format %.4g $start] and [format %.4g $to] s"
            }
            lappend crossings $time
            set start $time
        }

        set before [expr {$from - $lead}]
        set charges [lmap time $crossings {mercs::measure::pin_charge $times $currents $before $time}]
        foreach part {1 2} {
            set charge [expr {[lindex $charges $part] - [lindex $charges $part-1]}]
            set step [expr {[lindex $levels $part] - [lindex $levels $part-1]}]
            dict set result $pin c${part}_$edge [positive $pin c${part}_$edge [expr {$charge / $step}]]
        }
        set swing [expr {$edge eq "rise" ? $vdd : -$vdd}]
        set charge [mercs::measure::pin_charge $times $currents $before $to]
        dict set result $pin $edge [positive $pin $edge [expr {$charge / $swing}]]
    }
    return $result
}

# The edge's first slew threshold, input threshold and last slew threshold,
# in volts.
proc mercs::receiver::edge_levels {header edge vdd} {
    set thresholds [dict get $header thresholds]
    set levels [lmap name {slew_lower_threshold_pct input_threshold_pct slew_upper_threshold_pct} {
        expr {[dict get $thresholds ${name}_$edge] / 100.0 * $vdd}
    }]
    return [expr {$edge eq "rise" ? $levels : [lreverse $levels]}]
}

proc mercs::receiver::positive {pin name capacitance} {
    variable floor
    if {$capacitance < $floor} {
        mercs::mercs_error 853 "$pin $name capacitance is [format %.4g $capacitance] F, not positive"
    }
    return $capacitance
}

# SECOND METHOD
# The stimulus of the capacitance slew (the slew at slew_index) is run again
# with a ramp four times slower, in which ngspice finds the threshold
# crossings and integrates the pin current itself. Its C1 and C2 are compared
# with the library's entries at the slower ramp's slew, which must be a point
# of each table's index_1, because receiver capacitance depends on slew.
# Thresholds, units and values come from the written library file. The entry
# at the capacitance slew is printed beside it for information only.
# Returns one row per pin and capacitance: cell, pin, name, library value and
# second-method value (farads), error in percent of the second method, then
# the entry at the capacitance slew (farads) and its difference from the
# second method in percent.

proc mercs::receiver::check_second_method {library corner_name cells dir jobs {slew_index 3}} {
    variable tolerance
    variable slowdown
    variable tables
    if {![dict exists $mercs::corners $corner_name]} {
        mercs::mercs_error 860 "second method: no corner named $corner_name"
    }
    set vdd [dict get $mercs::corners $corner_name voltage]

    # LIBRARY
    if {[catch {mercs::liberty::read_library $library} top]} {
        mercs::mercs_error 860 "second method: $top"
    }
    set body [mercs::liberty::body $top]
    set library_header [library_units $library $body $vdd]
    set load_scale [dict get $library_header load_scale]
    set expected [dict create]
    set slews [dict create]
    foreach cell $cells {
        if {![dict exists $mercs::cells $cell]} {
            mercs::mercs_error 860 "second method: no cell named $cell"
        }
        if {[catch {mercs::liberty::group $body cell $cell} cell_group]} {
            mercs::mercs_error 862 "second method: cell $cell in [file tail $library]: $cell_group"
        }
        foreach pin [dict get $mercs::cells $cell inputs] {
            if {[catch {
                set pin_body [mercs::liberty::body [mercs::liberty::group [mercs::liberty::body $cell_group] pin $pin]]
                mercs::liberty::group $pin_body receiver_capacitance
            } found]} {
                mercs::mercs_error 862 "second method: $cell/$pin in [file tail $library]: $found"
            }
            set group_body [mercs::liberty::body $found]
            dict for {name table} $tables {
                set label "$cell/$pin $table"
                lassign [table_row $body $group_body $table $label [dict get $library_header time_scale]] \
                    points values
                if {$slew_index < 0 || $slew_index >= [llength $points]} {
                    mercs::mercs_error 861 "second method: $label has no slew at index $slew_index"
                }
                set slew [lindex $points $slew_index]
                if {[dict exists $slews $cell] && abs($slew - [dict get $slews $cell]) > 1e-6 * $slew} {
                    mercs::mercs_error 861 "second method: $label has slew [format %.4g $slew] s\
                        at index $slew_index, not [format %.4g [dict get $slews $cell]] s"
                }
                dict set slews $cell $slew

                # entry of the slower ramp
                set slow [expr {$slowdown * $slew}]
                set matches [lmap point $points {expr {abs($point - $slow) <= 1e-6 * $slow}}]
                set slow_index [lsearch -exact $matches 1]
                if {$slow_index < 0} {
                    mercs::mercs_error 861 "second method: $label has no slew of [format %.4g $slow] s\
                        ($slowdown times its slew at index $slew_index) in index_1\
                        [join [lmap point $points {format %.7g $point}] ", "]"
                }
                dict set expected $cell $pin $name [list \
                    [expr {[lindex $values $slow_index] * $load_scale}] \
                    [expr {[lindex $values $slew_index] * $load_scale}]]
            }
        }
    }

    # RUNS
    set runs [dict create]
    foreach cell $cells {
        if {![dict exists $mercs::netlists $cell]} {
            dict set mercs::netlists $cell [mercs::kit::cell_netlist [dict get $mercs::cells $cell netlist] $cell]
        }
        set run [mercs::deck::write_receiver [file join $dir $cell] $corner_name $cell \
            [expr {$slowdown * [dict get $slews $cell]}]]
        add_measures $run $library_header
        dict set runs [dict get $run dir] [dict merge $run [dict create cell $cell]]
    }
    set outcomes [mercs::pool::run [dict keys $runs] $jobs "second method "]
    set failed [list]
    dict for {run_dir outcome} $outcomes {
        if {[dict get $outcome status] ne "ok"} {
            lappend failed "[dict get $runs $run_dir cell] ([dict get $outcome reason])"
        }
    }
    if {[llength $failed]} {
        mercs::mercs_error 864 "second method: ngspice failed for [join $failed ", "]"
    }

    # COMPARISON
    set unit [lindex [dict get $library_header load_unit] 1]
    set rows [list]
    set misses [list]
    dict for {run_dir run} $runs {
        set cell [dict get $run cell]
        set measured [read_measures $run $library_header]
        set slew [dict get $slews $cell]
        set slow [expr {$slowdown * $slew}]
        dict for {pin values} [dict get $expected $cell] {
            dict for {name entries} $values {
                lassign $entries library_value slew_value
                set second [dict get $measured $pin $name]
                set percent [expr {100.0 * ($library_value - $second) / $second}]
                set slew_percent [expr {100.0 * ($slew_value - $second) / $second}]
                set line [format "%s/%s %s: library %.4g %s at %.4g ps, second method %.4g %s, error %+.1f%%" \
                    $cell $pin $name [expr {$library_value / $load_scale}] $unit [expr {$slow * 1e12}] \
                    [expr {$second / $load_scale}] $unit $percent]
                puts [format "%s (library %.4g %s at %.4g ps, %+.1f%%, information only)" $line \
                    [expr {$slew_value / $load_scale}] $unit [expr {$slew * 1e12}] $slew_percent]
                if {abs($percent) > 100.0 * $tolerance} {
                    lappend misses $line
                }
                lappend rows [list $cell $pin $name $library_value $second $percent $slew_value $slew_percent]
            }
        }
    }
    if {[llength $misses]} {
        mercs::mercs_error 867 "second method: [llength $misses] of [llength $rows] receiver capacitances\
            are more than [format %g [expr {100.0 * $tolerance}]]% off: [join $misses "; "]"
    }
    return $rows
}

# Time and load units, thresholds and voltage of a written library.
proc mercs::receiver::library_units {library body vdd} {
    set result [dict create vdd $vdd]
    dict set result time_scale [mercs::kit::unit_scale $library time_unit \
        [mercs::kit::attribute $body time_unit] {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12}]
    set load_unit ""
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "capacitive_load_unit"} {
            set load_unit [lindex $statement 2]
        }
    }
    dict set result load_unit $load_unit
    dict set result load_scale [mercs::kit::unit_scale $library capacitive_load_unit \
        [join $load_unit ""] {ff 1e-15 pf 1e-12}]
    set thresholds [dict create]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
                  slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                  slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        set value [mercs::kit::attribute $body $name]
        if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
            mercs::mercs_error 868 "second method: $name of [file tail $library] is '$value', not a percentage"
        }
        dict set thresholds $name $value
    }
    dict set result thresholds $thresholds
    set voltage [mercs::kit::attribute $body nom_voltage]
    if {![string is double -strict $voltage] || abs($voltage - $vdd) > 1e-6} {
        mercs::mercs_error 868 "second method: nom_voltage of [file tail $library] is '$voltage', not the corner's $vdd V"
    }
    return $result
}

# The slews (seconds) and values of one table, the slews from the table's
# own index_1 or else its template's.
proc mercs::receiver::table_row {library_body group_body table label time_scale} {
    if {[catch {mercs::liberty::group $group_body $table} found]} {
        mercs::mercs_error 862 "second method: $label: $found"
    }
    set table_body [mercs::liberty::body $found]
    set index_body $table_body
    if {[lsearch -exact -index 1 $table_body index_1] < 0} {
        set template [lindex $found 2 0]
        if {[catch {mercs::liberty::group $library_body lu_table_template $template} template_group]} {
            mercs::mercs_error 862 "second method: $label has no index_1 and no template $template: $template_group"
        }
        set index_body [mercs::liberty::body $template_group]
    }
    if {[catch {
        set points [lindex [mercs::liberty::numbers $index_body index_1] 0]
        set values [mercs::liberty::numbers $table_body values]
    } message]} {
        mercs::mercs_error 863 "second method: $label: $message"
    }
    if {[llength $values] != 1 || [llength [lindex $values 0]] != [llength $points]} {
        mercs::mercs_error 863 "second method: $label has [llength [join $values]] values in\
            [llength $values] rows for [llength $points] slews"
    }
    return [list [lmap point $points {expr {$point * $time_scale}}] [lindex $values 0]]
}

# Puts ngspice's own measures of every edge into the run's deck: the three
# threshold crossings, the steady current at the edge start and the integral
# of the current over each part, printed on one line per edge.
proc mercs::receiver::add_measures {run library_header} {
    variable lead
    set filename [file join [dict get $run dir] deck.sp]
    set text [mercs::kit::read_file $filename]
    set marker "\n* MEASURES\n"
    set at [string first $marker $text]
    if {$at < 0 || [string first $marker $text [expr {$at + 1}]] >= 0} {
        mercs::mercs_error 866 "second method: [file tail [dict get $run dir]] deck has no single measure marker"
    }
    set lines [list]
    set index 0
    foreach window [dict get $run windows] {
        lassign $window pin edge from
        set name [string tolower $pin]
        set prefix w$index
        set start [format %.9g $from]
        foreach level [second_levels $library_header $edge] crossing {first middle last} {
            lappend lines "meas tran ${prefix}_$crossing when v($name)=[format %.6g $level] $edge=1 td=$start"
        }
        set before [format %.9g [expr {$from - $lead}]]
        set results [lmap vector {first middle last steady part1 part2} {string cat \$& ${prefix}_ $vector}]
        lappend lines \
            "meas tran ${prefix}_steady find i(v$name) at=$before" \
            "meas tran ${prefix}_part1 integ i(v$name) from=\$&${prefix}_first to=\$&${prefix}_middle" \
            "meas tran ${prefix}_part2 integ i(v$name) from=\$&${prefix}_middle to=\$&${prefix}_last" \
            "echo \"mercs meas $prefix [join $results " "]\""
        incr index
    }
    set text [string replace $text $at [expr {$at + [string length $marker] - 1}] \
        "\n[join $lines \n]\n"]
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
}

# First, middle and last level of an edge from the library's thresholds.
proc mercs::receiver::second_levels {library_header edge} {
    set thresholds [dict get $library_header thresholds]
    set vdd [dict get $library_header vdd]
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$edge] * $vdd / 100.0}]
    set middle [expr {[dict get $thresholds input_threshold_pct_$edge] * $vdd / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$edge] * $vdd / 100.0}]
    return [expr {$edge eq "rise" ? [list $lower $middle $upper] : [list $upper $middle $lower]}]
}

# Capacitances from the measure lines of a run's log.
proc mercs::receiver::read_measures {run library_header} {
    variable floor
    set dir [dict get $run dir]
    set lines [dict create]
    foreach line [split [mercs::kit::read_file [file join $dir stdout.log]] \n] {
        if {![string match "mercs meas *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set values [lrange $words 3 end]
        set parsed [expr {[llength $values] == 6}]
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                set parsed 0
            }
        }
        if {!$parsed} {
            mercs::mercs_error 865 "second method: unparsed measure line in [file tail $dir]: $line"
        }
        dict set lines [lindex $words 2] $values
    }

    set result [dict create]
    set index 0
    foreach window [dict get $run windows] {
        lassign $window pin edge from to
        if {![dict exists $lines w$index]} {
            mercs::mercs_error 865 "second method: no measure line for $pin $edge in [file tail $dir]"
        }
        lassign [dict get $lines w$index] first middle last steady part1 part2
        if {!($from < $first && $first < $middle && $middle < $last && $last < $to)} {
            mercs::mercs_error 865 "second method: $pin $edge crossings [format %.4g $first],\
                [format %.4g $middle] and [format %.4g $last] s are not in order inside its edge"
        }
        lassign [second_levels $library_header $edge] first_level middle_level last_level
        set parts [list \
            c1_$edge [expr {($steady * ($middle - $first) - $part1) / ($middle_level - $first_level)}] \
            c2_$edge [expr {($steady * ($last - $middle) - $part2) / ($last_level - $middle_level)}]]
        foreach {name capacitance} $parts {
            if {$capacitance < $floor} {
                mercs::mercs_error 869 "second method: $pin $name capacitance is [format %.4g $capacitance] F, not positive"
            }
            dict set result $pin $name $capacitance
        }
        incr index
    }
    return $result
}
