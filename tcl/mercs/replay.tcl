namespace eval mercs::replay {
    # table points as slew and load index pairs: the four corners and the
    # middle of the 7x7 grid
    variable points {{0 0} {0 end} {end 0} {end end} {3 3}}

    # the replay's maximum step is the vector's span over this count
    variable step_count 1000

    # a CCS current starts and stops over this time
    variable step_edge 1e-15

    # bound on delay and transition: this share of the reference or this time
    variable bound_share 0.05
    variable bound_time 2e-12

    variable sta_command sta
    variable sta_cell DFFHQNx1_ASAP7_75t_R
    variable sta_instance flop
    variable sta_rpi 0.001
    variable sta_c1 0.001
}

# REPORT
# Writes the lines to a file in the run folder and prints them.
proc mercs::replay::write_report {dir name lines} {
    file mkdir $dir
    set report [file join $dir $name]
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    return $report
}

# BOUND

proc mercs::replay::bound {reference} {
    variable bound_share
    variable bound_time
    return [expr {max($bound_share * abs($reference), $bound_time)}]
}

proc mercs::replay::within {reference value} {
    return [expr {abs($value - $reference) <= [bound $reference]}]
}

# REPLAY
# Each CCS vector drives its load capacitor alone in ngspice. The delay
# runs from reference_time to the output threshold and the transition
# between the slew thresholds, derated; both are held to the NLDM tables at
# the same point.

mercs::define_cmd_args replay_ccs {[-cells pattern] [-dir folder] [-jobs count] filename}

proc mercs::replay_ccs {args} {
    parse_key_args replay_ccs args keys {-cells -dir -jobs}
    check_argc replay_ccs $args 1
    set filename [lindex $args 0]
    set pattern [expr {[dict exists $keys -cells] ? [dict get $keys -cells] : "*"}]
    set base [expr {[dict exists $keys -dir] ? [dict get $keys -dir]
        : [file join build replay [file rootname [file tail $filename]]]}]
    set jobs [expr {[dict exists $keys -jobs] ? [dict get $keys -jobs] : [pool::core_count]}]
    check_number replay_ccs -jobs $jobs 1

    set library [replay::read_ccs $filename $pattern]
    set cases [replay::cases $library]

    # DECKS
    set decks [list]
    set index 0
    foreach item $cases {
        if {[dict get $item reason] eq ""} {
            set dir [file join $base [dict get $item cell] [dict get $item arc] \
                [format "%s_slew_%d_load_%d" [dict get $item edge] {*}[dict get $item indices]]]
            replay::write_deck $dir $item [dict get $library vdd]
            lset cases $index [dict replace $item dir $dir]
            lappend decks $dir
        }
        incr index
    }

    # SIMULATION
    set outcomes [dict create]
    if {[llength $decks]} {
        set outcomes [pool::run $decks $jobs "replay "]
    }

    # MEASUREMENT
    set lines [list [replay::report_header]]
    set misses [list]
    foreach item $cases {
        if {[dict get $item reason] eq ""} {
            set outcome [dict get $outcomes [dict get $item dir]]
            if {[dict get $outcome status] ne "ok"} {
                dict set item reason "ngspice failed in [pool::relative [dict get $item dir]]: [dict get $outcome reason]"
            } elseif {[catch {replay::measure [dict get $item dir] $item $library} measured]} {
                dict set item reason [lindex [split $measured \n] 0]
            } else {
                set item [dict merge $item $measured]
                dict set item reason [replay::judge $item]
            }
        }
        lappend lines [replay::report_line $item]
        if {[dict get $item reason] ne ""} {
            lappend misses [format "%s %s slew %s load %s %s: %s" \
                [dict get $item cell] [dict get $item arc] \
                [replay::ps [dict get $item slew]] [replay::ff [dict get $item load]] \
                [dict get $item edge] [dict get $item reason]]
        }
    }

    set report [replay::write_report $base replay.txt $lines]
    if {[llength $misses]} {
        mercs_error 875 "replay_ccs: [llength $misses] of [llength $cases] points missed ([pool::relative $report]): [join $misses "; "]"
    }
    return $report
}

# LIBRARY
# Returns a dict with the header, vdd, current scale and one item per
# timing group of the matching cells: cell, arc and the group's body.

proc mercs::replay::read_ccs {filename pattern} {
    set header [mercs::kit::parse_header $filename]
    set library [mercs::liberty::read_library $filename]
    set body [mercs::liberty::body $library]

    set vdd ""
    foreach statement $body {
        lassign $statement kind name arguments
        if {$kind eq "complex" && $name eq "voltage_map" && [lindex $arguments 0] eq "VDD"} {
            set vdd [lindex $arguments 1]
        }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        mercs::mercs_error 871 "$filename has no voltage_map for VDD with a positive voltage"
    }
    set vdd [expr {$vdd * [dict get $header voltage_scale]}]
    set current_text [dict get $header current_unit]
    if {$current_text eq ""} {
        mercs::mercs_error 872 "$filename has no current_unit"
    }
    set current_scale [mercs::kit::unit_scale $filename current_unit $current_text $mercs::kit::current_units]

    set arcs [list]
    set cell_count 0
    foreach cell [mercs::liberty::groups $body cell] {
        set cell_name [lindex $cell 2 0]
        if {![string match $pattern $cell_name]} {
            continue
        }
        incr cell_count
        set before [llength $arcs]
        foreach pin [mercs::liberty::groups [mercs::liberty::body $cell] pin] {
            foreach timing [mercs::liberty::groups [mercs::liberty::body $pin] timing] {
                set timing_body [mercs::liberty::body $timing]
                set edges [list]
                foreach edge {rise fall} {
                    if {[llength [mercs::liberty::groups $timing_body cell_$edge]]
                            || [llength [mercs::liberty::groups $timing_body output_current_$edge]]} {
                        lappend edges $edge
                    }
                }
                if {![llength $edges]} {
                    continue
                }
                lappend arcs [dict create cell $cell_name \
                    arc [arc_name $timing_body [lindex $pin 2 0]] edges $edges body $timing_body]
            }
        }
        if {[llength $arcs] == $before} {
            mercs::mercs_error 873 "$filename: cell $cell_name has no timing group with delay or current tables"
        }
    }
    if {!$cell_count} {
        mercs::mercs_error 870 "$filename: no cell matches '$pattern'"
    }
    return [dict create file $filename header $header body $body vdd $vdd \
        current_scale $current_scale arcs $arcs]
}

proc mercs::replay::arc_name {timing_body pin} {
    set name "[mercs::kit::attribute $timing_body related_pin]-$pin"
    set when [mercs::kit::attribute $timing_body when]
    if {$when ne ""} {
        append name "-[string map {! n " " "" * _ & _ ( "" ) ""} $when]"
    }
    return $name
}

proc mercs::replay::has_complex {body name} {
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return 1
        }
    }
    return 0
}

# An NLDM table as slews, loads and rows of values, all SI; the index comes
# from the table or else from its template.
proc mercs::replay::table {library timing_body name} {
    set header [dict get $library header]
    set found [mercs::liberty::groups $timing_body $name]
    if {[llength $found] != 1} {
        mercs::mercs_error 878 "[llength $found] $name tables where one belongs"
    }
    set group [lindex $found 0]
    set template_name [lindex $group 2 0]
    set body [mercs::liberty::body $group]
    if {![dict exists $header templates $template_name]} {
        mercs::mercs_error 878 "$name names template '$template_name', which the library lacks"
    }
    set template [dict get $header templates $template_name]
    if {[dict get $template variables] ne {input_net_transition total_output_net_capacitance}} {
        mercs::mercs_error 877 "$name template $template_name is not input_net_transition by total_output_net_capacitance"
    }
    set indices [list]
    foreach position {1 2} {
        if {[has_complex $body index_$position]} {
            set points [lindex [mercs::liberty::numbers $body index_$position] 0]
        } else {
            set points [lindex [dict get $template indices] $position-1]
        }
        if {![llength $points]} {
            mercs::mercs_error 878 "$name has no index_$position"
        }
        lappend indices $points
    }
    lassign $indices slews loads
    set rows [mercs::liberty::numbers $body values]
    if {[llength $rows] != [llength $slews]} {
        mercs::mercs_error 878 "$name has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            mercs::mercs_error 878 "$name has a row of [llength $row] values for [llength $loads] loads"
        }
    }
    set time_scale [dict get $header time_scale]
    return [dict create \
        slews [lmap value $slews {expr {$value * $time_scale}}] \
        loads [lmap value $loads {expr {$value * [dict get $header load_scale]}}] \
        values [lmap row $rows {lmap value $row {expr {$value * $time_scale}}}]]
}

# The vectors of output_current_rise or output_current_fall, each a dict of
# slew, load, reference, times and currents, all SI.
proc mercs::replay::vectors {library timing_body name} {
    set header [dict get $library header]
    set found [mercs::liberty::groups $timing_body $name]
    if {[llength $found] != 1} {
        mercs::mercs_error 879 "[llength $found] $name groups where one belongs"
    }
    set time_scale [dict get $header time_scale]
    set current_scale [dict get $library current_scale]
    set vectors [list]
    foreach vector [mercs::liberty::groups [mercs::liberty::body [lindex $found 0]] vector] {
        set template_name [lindex $vector 2 0]
        set body [mercs::liberty::body $vector]
        set template [mercs::liberty::group [dict get $library body] output_current_template $template_name]
        set variables [lmap position {1 2 3} {
            mercs::kit::attribute [mercs::liberty::body $template] variable_$position}]
        if {$variables ne {input_net_transition total_output_net_capacitance time}} {
            mercs::mercs_error 877 "$name template $template_name is not input_net_transition by total_output_net_capacitance by time"
        }
        set reference [mercs::kit::attribute $body reference_time]
        if {![string is double -strict $reference]} {
            mercs::mercs_error 876 "$name vector has reference_time '$reference'"
        }
        set slew [mercs::liberty::numbers $body index_1]
        set load [mercs::liberty::numbers $body index_2]
        set times [mercs::liberty::numbers $body index_3]
        set currents [mercs::liberty::numbers $body values]
        if {[llength $slew] != 1 || [llength [lindex $slew 0]] != 1
                || [llength $load] != 1 || [llength [lindex $load 0]] != 1} {
            mercs::mercs_error 876 "$name vector holds more than one slew or load"
        }
        set slew [lindex $slew 0 0]
        set load [lindex $load 0 0]
        if {[llength $times] != 1 || [llength $currents] != 1} {
            mercs::mercs_error 876 "$name vector at $slew, $load has more than one row of times or values"
        }
        set times [lindex $times 0]
        set currents [lindex $currents 0]
        if {[llength $times] < 2 || [llength $times] != [llength $currents]} {
            mercs::mercs_error 876 "$name vector at $slew, $load has [llength $times] times and [llength $currents] values"
        }
        if {[lindex $times 0] < 0} {
            mercs::mercs_error 876 "$name vector at $slew, $load starts before the input ramp, at [lindex $times 0]"
        }
        set previous ""
        foreach time $times {
            if {$previous ne "" && $time <= $previous} {
                mercs::mercs_error 876 "$name vector at $slew, $load has times out of order at $time"
            }
            set previous $time
        }
        lappend vectors [dict create \
            slew [expr {$slew * $time_scale}] \
            load [expr {$load * [dict get $header load_scale]}] \
            reference [expr {$reference * $time_scale}] \
            times [lmap time $times {expr {$time * $time_scale}}] \
            currents [lmap current $currents {expr {$current * $current_scale}}]]
    }
    return $vectors
}

proc mercs::replay::same {first second} {
    return [expr {abs($first - $second) <= 1e-6 * max(abs($first), abs($second))}]
}

proc mercs::replay::find_vector {vectors slew load name} {
    set found [list]
    foreach vector $vectors {
        if {[same [dict get $vector slew] $slew] && [same [dict get $vector load] $load]} {
            lappend found $vector
        }
    }
    if {[llength $found] > 1} {
        mercs::mercs_error 879 "[llength $found] $name vectors at one point"
    }
    return [lindex $found 0]
}

# One item per arc, listed point and edge: the library's delay and
# transition and the vector, or the reason they are missing.
proc mercs::replay::cases {library} {
    variable points
    if {![llength $points]} {
        mercs::mercs_error 889 "the list of table points is empty"
    }
    foreach pair $points {
        if {[llength $pair] != 2} {
            mercs::mercs_error 889 "table point '$pair' is not a slew and load index pair"
        }
    }
    set cases [list]
    foreach arc [dict get $library arcs] {
        set body [dict get $arc body]
        set edge_data [dict create]
        foreach edge [dict get $arc edges] {
            set data [dict create table_reason "" vector_reason ""]
            if {[catch {
                dict set data delay [table $library $body cell_$edge]
                dict set data transition [table $library $body ${edge}_transition]
            } message]} {
                dict set data table_reason [lindex [split $message \n] 0]
            }
            if {[catch {vectors $library $body output_current_$edge} vectors]} {
                dict set data vector_reason [lindex [split $vectors \n] 0]
            } else {
                dict set data vectors $vectors
            }
            dict set edge_data $edge $data
        }
        foreach pair $points {
            lassign $pair slew_index load_index
            foreach edge [dict get $arc edges] {
                set data [dict get $edge_data $edge]
                set item [dict create cell [dict get $arc cell] arc [dict get $arc arc] edge $edge \
                    indices $pair slew "" load "" reason [dict get $data table_reason]]
                if {[dict get $item reason] eq ""} {
                    set item [dict merge $item [point $data $slew_index $load_index $edge]]
                }
                lappend cases $item
            }
        }
    }
    return $cases
}

# The position in a list that a Tcl index such as 3 or end names, or empty.
proc mercs::replay::position {items index} {
    set positions [list]
    for {set i 0} {$i < [llength $items]} {incr i} {
        lappend positions $i
    }
    return [lindex $positions $index]
}

proc mercs::replay::point {data slew_index load_index edge} {
    set delay [dict get $data delay]
    set transition [dict get $data transition]
    set item [dict create reason ""]
    set slew_position [position [dict get $delay slews] $slew_index]
    set load_position [position [dict get $delay loads] $load_index]
    if {$slew_position eq "" || $load_position eq ""} {
        dict set item reason "the tables have no point ($slew_index, $load_index)"
        return $item
    }
    set slew_index $slew_position
    set load_index $load_position
    dict set item indices [list $slew_index $load_index]
    set slew [lindex [dict get $delay slews] $slew_index]
    set load [lindex [dict get $delay loads] $load_index]
    dict set item slew $slew
    dict set item load $load
    set other_slew [lindex [dict get $transition slews] $slew_index]
    set other_load [lindex [dict get $transition loads] $load_index]
    if {$other_slew eq "" || $other_load eq "" || ![same $other_slew $slew] || ![same $other_load $load]} {
        dict set item reason "cell_$edge and ${edge}_transition have other indices"
        return $item
    }
    dict set item library_delay [lindex [dict get $delay values] $slew_index $load_index]
    dict set item library_transition [lindex [dict get $transition values] $slew_index $load_index]
    if {[dict get $data vector_reason] ne ""} {
        dict set item reason [dict get $data vector_reason]
    } elseif {[catch {find_vector [dict get $data vectors] $slew $load output_current_$edge} vector]} {
        dict set item reason [lindex [split $vector \n] 0]
    } elseif {$vector eq ""} {
        dict set item reason "no output_current_$edge vector"
    } else {
        dict set item vector $vector
    }
    return $item
}

# DECK

proc mercs::replay::number {value} {
    return [format %.10g $value]
}

# PWL text of a vector's current, zero before its first and after its
# last time.
proc mercs::replay::source_text {vector} {
    variable step_edge
    set times [dict get $vector times]
    set currents [dict get $vector currents]
    set first [lindex $times 0]
    set pairs [list]
    if {$first > $step_edge} {
        lappend pairs "0 0" "[number [expr {$first - $step_edge}]] 0"
    } elseif {$first > 0} {
        lappend pairs "0 0"
    }
    foreach time $times current $currents {
        lappend pairs "[number $time] [number $current]"
    }
    lappend pairs "[number [expr {[lindex $times end] + $step_edge}]] 0"
    set lines [list]
    for {set i 0} {$i < [llength $pairs]} {incr i 4} {
        lappend lines "+ [join [lrange $pairs $i $i+3] " "]"
    }
    return [join $lines \n]
}

proc mercs::replay::write_deck {dir item vdd} {
    variable step_count
    set vector [dict get $item vector]
    set times [dict get $vector times]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set tmax [expr {$span / $step_count}]
    set stop [expr {[lindex $times end] + 0.1 * $span}]
    file delete -force $dir
    file mkdir $dir
    mercs::deck::write_spiceinit $dir
    set text [mercs::deck::fill replay.sp [list \
        @TITLE@ "replay of [dict get $item cell] [dict get $item arc] output_current_[dict get $item edge] at slew [ps [dict get $item slew]] ps, load [ff [dict get $item load]] fF" \
        @SOURCE@ [source_text $vector] \
        @LOAD@ [number [dict get $item load]] \
        @START@ [expr {[dict get $item edge] eq "rise" ? 0 : [number $vdd]}] \
        @TSTEP@ [number $tmax] \
        @TSTOP@ [number $stop] \
        @TMAX@ [number $tmax]]]
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $text
    close $channel
}

# MEASUREMENT

proc mercs::replay::measure {dir item library} {
    set header [dict get $library header]
    set thresholds [dict get $header thresholds]
    set vdd [dict get $library vdd]
    set edge [dict get $item edge]
    set data [mercs::measure::read_data [file join $dir replay]]
    set times [mercs::measure::column $data time]
    set values [mercs::measure::column $data v(out)]
    set end [lindex $times end]
    set levels [dict create]
    foreach name {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        dict set levels $name [expr {[dict get $thresholds ${name}_$edge] / 100.0 * $vdd}]
    }
    set middle [mercs::measure::crossing $times $values [dict get $levels output_threshold_pct] $edge 0 $end]
    if {$edge eq "rise"} {
        lassign [list [dict get $levels slew_lower_threshold_pct] [dict get $levels slew_upper_threshold_pct]] first_level second_level
    } else {
        lassign [list [dict get $levels slew_upper_threshold_pct] [dict get $levels slew_lower_threshold_pct]] first_level second_level
    }
    set first [mercs::measure::crossing $times $values $first_level $edge 0 $end]
    set second [expr {$first eq "" ? "" : [mercs::measure::crossing $times $values $second_level $edge $first $end]}]
    foreach {time level} [list $middle [dict get $levels output_threshold_pct] $first $first_level $second $second_level] {
        if {$time eq ""} {
            mercs::mercs_error 874 "the replayed output never crosses [format %.4g $level] V ($edge)"
        }
    }
    return [dict create \
        replayed_delay [expr {$middle - [dict get $item vector reference]}] \
        replayed_transition [expr {($second - $first) * [dict get $header slew_derate]}]]
}

# Empty if both figures lie within the bound, else the reason.
proc mercs::replay::judge {item} {
    set reasons [list]
    foreach name {delay transition} {
        set reference [dict get $item library_$name]
        set value [dict get $item replayed_$name]
        if {![within $reference $value]} {
            lappend reasons [format "%s off by %.3f ps (bound %.3f ps)" $name \
                [expr {($value - $reference) * 1e12}] [expr {[bound $reference] * 1e12}]]
        }
    }
    return [join $reasons ", "]
}

# REPORT

proc mercs::replay::ps {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.6g [expr {$value * 1e12}]]
}

proc mercs::replay::ff {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.6g [expr {$value * 1e15}]]
}

proc mercs::replay::figure {item key} {
    if {![dict exists $item $key]} {
        return -
    }
    return [format %.3f [expr {[dict get $item $key] * 1e12}]]
}

proc mercs::replay::difference {item name} {
    if {![dict exists $item replayed_$name]} {
        return -
    }
    set text [format %+.3f [expr {([dict get $item replayed_$name] - [dict get $item library_$name]) * 1e12}]]
    if {$text eq "-0.000"} {
        return +0.000
    }
    return $text
}

proc mercs::replay::report_header {} {
    return [format "%-22s %-10s %8s %8s %-4s %10s %10s %8s %10s %10s %8s %s" \
        cell arc slew_ps load_fF edge delay_lib delay_rep error trans_lib trans_rep error result]
}

proc mercs::replay::report_line {item} {
    set result [expr {[dict get $item reason] eq "" ? "pass" : "MISS [dict get $item reason]"}]
    return [format "%-22s %-10s %8s %8s %-4s %10s %10s %8s %10s %10s %8s %s" \
        [dict get $item cell] [dict get $item arc] [ps [dict get $item slew]] [ff [dict get $item load]] \
        [dict get $item edge] \
        [figure $item library_delay] [figure $item replayed_delay] [difference $item delay] \
        [figure $item library_transition] [figure $item replayed_transition] [difference $item transition] \
        $result]
}

# OPENSTA POINT
# One path through the flop's CLK to QN, timed by OpenSTA under ccs_ceff
# and under the default calculator, against a direct ngspice run of the
# cell at the same slew and load. The default point lies off the grid in
# both axes and in the last interval of each.

proc mercs::replay::sta_point {library {corner_name ss_0p63v_125c} {slew 250e-12} {load 35e-15} {dir build/replay/sta_point}} {
    variable sta_cell
    mercs::check_number sta_point slew $slew
    mercs::check_number sta_point load $load
    if {$slew <= 0 || $load <= 0} {
        mercs::mercs_error 888 "sta_point: slew $slew s and load $load F must be positive"
    }
    if {![dict exists $mercs::corners $corner_name]} {
        mercs::mercs_error 880 "sta_point: no corner named $corner_name"
    }
    set arc ""
    foreach candidate $mercs::arcs {
        if {[dict get $candidate cell] eq $sta_cell && [dict get $candidate from] eq "CLK"
                && [dict get $candidate to] eq "QN" && [dict get $candidate when] eq ""} {
            set arc $candidate
        }
    }
    if {$arc eq ""} {
        mercs::mercs_error 880 "sta_point: no arc CLK to QN of $sta_cell is defined"
    }

    # OpenSTA measures by the library's thresholds and ngspice by the kit
    # header's, so the two must agree.
    set library_header [mercs::kit::parse_header $library]
    set kit_header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
    dict for {name value} [dict get $kit_header thresholds] {
        set other [dict get $library_header thresholds $name]
        if {$other != $value} {
            mercs::mercs_error 888 "sta_point: [file tail $library] has $name $other, the kit header of $corner_name $value"
        }
    }
    if {[dict get $library_header slew_derate] != [dict get $kit_header slew_derate]} {
        mercs::mercs_error 888 "sta_point: [file tail $library] has slew_derate_from_library [dict get $library_header slew_derate], the kit header of $corner_name [dict get $kit_header slew_derate]"
    }

    set arrivals [run_sta $library $slew $load [file join $dir sta]]
    set delays [run_clocked $corner_name $arc $slew $load [file join $dir ngspice]]

    # REPORT
    set lines [list \
        "OpenSTA point: $sta_cell [dict get $arc name] at $corner_name, slew [ps $slew] ps, load [ff $load] fF, [file tail $library]" \
        [format "%-4s %10s %10s %8s %16s %8s %s" edge ngspice ccs_ceff error dmp_ceff_elmore error result]]
    set misses [list]
    foreach edge {rise fall} {
        set reference [dict get $delays $edge]
        set ccs [dict get $arrivals ccs_ceff $edge]
        set table [dict get $arrivals dmp_ceff_elmore $edge]
        set result pass
        if {![within $reference $ccs]} {
            set result MISS
            lappend misses [format "%s ccs_ceff %.3f ps against ngspice %.3f ps (bound %.3f ps)" \
                $edge [expr {$ccs * 1e12}] [expr {$reference * 1e12}] [expr {[bound $reference] * 1e12}]]
        }
        lappend lines [format "%-4s %10.3f %10.3f %+8.3f %16.3f %+8.3f %s" $edge \
            [expr {$reference * 1e12}] [expr {$ccs * 1e12}] [expr {($ccs - $reference) * 1e12}] \
            [expr {$table * 1e12}] [expr {($table - $reference) * 1e12}] $result]
    }
    set report [write_report $dir sta_point.txt $lines]
    if {[llength $misses]} {
        mercs::mercs_error 887 "sta_point: [join $misses "; "] ([mercs::pool::relative $report])"
    }
    return $report
}

# Runs sta/NAME.tcl with its netlist sta/NAME.v and the values set before
# it, in a fresh folder, and returns what sta printed. A failing sta is the
# caller's error number.
proc mercs::replay::run_sta_script {name dir error_number values} {
    variable sta_command
    file delete -force $dir
    file mkdir $dir
    set sta_dir [file join $mercs::root sta]
    set script [file join $dir run.tcl]
    set channel [open $script w]
    foreach {key value} [concat $values [list netlist [file join $sta_dir $name.v]]] {
        puts $channel [list set $key $value]
    }
    puts $channel [list source [file join $sta_dir $name.tcl]]
    close $channel
    set log [file join $dir sta.log]
    if {[catch {exec $sta_command -no_init -no_splash -exit $script >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                mercs::mercs_error $error_number "sta exited with status [lindex $code 2]; see [mercs::pool::relative $log]"
            }
            CHILDKILLED {
                mercs::mercs_error $error_number "sta was killed by [lindex $code 2]; see [mercs::pool::relative $log]"
            }
            default {
                mercs::mercs_error $error_number "sta could not run: $message"
            }
        }
    }
    return [mercs::kit::read_file $log]
}

# Runs sta/ccs_point.tcl on the library and returns the arrivals at QN
# under each calculator and edge, in seconds.
proc mercs::replay::run_sta {library slew load dir} {
    variable sta_cell
    variable sta_rpi
    variable sta_c1
    set header [mercs::kit::parse_header $library]
    set time_scale [dict get $header time_scale]
    set load_scale [dict get $header load_scale]
    set c2 [expr {$load / $load_scale - $sta_c1}]
    if {$c2 <= 0} {
        mercs::mercs_error 888 "sta_point: load $load F leaves no room for the pi model's far capacitance"
    }

    set text [run_sta_script ccs_point $dir 881 [list \
        library [file normalize $library] \
        slew [number [expr {$slew / $time_scale}]] \
        c2 [number $c2] rpi [number $sta_rpi] c1 [number $sta_c1]]]
    set arrivals [parse_sta $text $sta_cell]
    dict for {calculator edges} $arrivals {
        dict for {edge arrival} $edges {
            dict set arrivals $calculator $edge [expr {$arrival * $time_scale}]
        }
    }
    return $arrivals
}

# Arrivals at the flop's QN from the script's output, in the library's
# time unit, by calculator and edge. ccs_ceff must show a ccs_dcalc line
# for each edge, or OpenSTA fell back to the NLDM tables.
proc mercs::replay::parse_sta {text cell} {
    variable sta_instance
    if {[string first "mercs done" $text] < 0} {
        mercs::mercs_error 882 "the sta output has no end marker"
    }
    set sections [dict create]
    set key ""
    foreach line [split $text \n] {
        if {[regexp {^mercs report (\S+) (\S+)$} $line -> calculator edge]} {
            set key [list $calculator $edge]
            if {[dict exists $sections $key]} {
                mercs::mercs_error 884 "the sta output has two $calculator $edge reports"
            }
            dict set sections $key [list]
        } elseif {$line eq "mercs done"} {
            set key ""
        } elseif {$key ne ""} {
            dict lappend sections $key $line
        }
    }
    set arrivals [dict create]
    foreach calculator {ccs_ceff dmp_ceff_elmore} {
        foreach edge {rise fall} mark {^ v} {
            if {![dict exists $sections [list $calculator $edge]]} {
                mercs::mercs_error 884 "the sta output has no $calculator $edge report"
            }
            set found [list]
            foreach line [dict get $sections [list $calculator $edge]] {
                if {[regexp "^\\s*(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+$sta_instance/QN\\s" $line -> delay arrival line_mark]} {
                    lappend found [list $arrival $line_mark]
                }
            }
            if {[llength $found] != 1} {
                mercs::mercs_error 884 "the sta $calculator $edge report has [llength $found] lines for $sta_instance/QN, not one"
            }
            lassign [lindex $found 0] arrival line_mark
            if {$line_mark ne $mark} {
                mercs::mercs_error 884 "the sta $calculator $edge report shows QN with edge '$line_mark', not '$mark'"
            }
            if {![string is double -strict $arrival] || [string match -nocase *n* $arrival]} {
                mercs::mercs_error 884 "the sta $calculator $edge report gives the arrival at QN as '$arrival'"
            }
            dict set arrivals $calculator $edge $arrival
        }
    }
    set debug [concat [dict get $sections {ccs_ceff rise}] [dict get $sections {ccs_ceff fall}]]
    foreach edge {rise fall} mark {^ v} {
        if {[lsearch -exact $debug "ccs_dcalc: $cell $mark"] < 0} {
            mercs::mercs_error 883 "ccs_ceff printed no ccs_dcalc line for $cell $mark, so OpenSTA timed the $edge edge on the NLDM tables"
        }
    }
    return $arrivals
}

# The clocked deck of the arc at one slew and load; returns the delays of
# both edges in seconds.
proc mercs::replay::run_clocked {corner_name arc slew load dir} {
    set cell [dict get $arc cell]
    if {![dict exists $mercs::netlists $cell]} {
        dict set mercs::netlists $cell [mercs::kit::cell_netlist [dict get $mercs::cells $cell netlist] $cell]
    }
    lassign [mercs::char::arc_states $cell $arc] preset first second
    file delete -force $dir
    set run [mercs::deck::write_clocked $dir $corner_name $cell $arc $slew [list $load] $preset $first $second]
    dict set run arc $arc
    set outcome [dict get [mercs::pool::run [list $dir] 1 "OpenSTA point "] $dir]
    if {[dict get $outcome status] ne "ok"} {
        mercs::mercs_error 885 "sta_point: ngspice failed in [mercs::pool::relative $dir]: [dict get $outcome reason]"
    }
    set header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
    if {[catch {mercs::char::measure_clocked $run $header} tables]} {
        mercs::mercs_error 886 "sta_point: the ngspice run in [mercs::pool::relative $dir] did not measure: [lindex [split $tables \n] 0]"
    }
    return [dict create rise [lindex [dict get $tables cell_rise] 0] fall [lindex [dict get $tables cell_fall] 0]]
}

# ASYNCHRONOUS BOUNDS
# One path through DFFASRHQNx1's RESETN to QN into a DFFHQNx1 D pin, timed
# by OpenSTA for the early and the late arrival, against a direct ngspice
# run of the state whose table each arrival takes: the leader of the
# fastest group of states and of the slowest.

namespace eval mercs::replay {
    variable bounds_cell DFFASRHQNx1_ASAP7_75t_R
    variable bounds_arc RESETN-QN-preset
    variable bounds_capture DFFHQNx1_ASAP7_75t_R
    variable bounds_instance launch
}

proc mercs::replay::async_bounds {library corner_name slew load dir} {
    variable bounds_cell
    variable bounds_arc
    variable bounds_capture
    mercs::check_number async_bounds slew $slew
    mercs::check_number async_bounds load $load
    if {$slew <= 0 || $load <= 0} {
        mercs::mercs_error 896 "async_bounds: slew $slew s and load $load F must be positive"
    }
    if {![dict exists $mercs::results $corner_name $bounds_cell sides $bounds_arc rise groups]} {
        mercs::mercs_error 890 "async_bounds: no side states of $bounds_cell $bounds_arc at $corner_name in the results"
    }
    set groups [dict get $mercs::results $corner_name $bounds_cell sides $bounds_arc rise groups]
    if {[llength $groups] < 2} {
        mercs::mercs_error 890 "async_bounds: $bounds_cell $bounds_arc has one group of states at $corner_name, so both arrivals take one table"
    }
    set states [dict create min [lindex $groups end 0] max [lindex $groups 0 0]]

    # LOAD
    # OpenSTA adds the capturing pin's capacitance to the net's load.
    set parsed [mercs::liberty::read_library $library]
    set header [mercs::kit::parse_header $library]
    set pin_capacitance ""
    foreach cell [mercs::liberty::groups [mercs::liberty::body $parsed] cell $bounds_capture] {
        set pin [mercs::liberty::group [mercs::liberty::body $cell] pin D]
        foreach statement [mercs::liberty::body $pin] {
            if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq "rise_capacitance"} {
                set pin_capacitance [expr {[lindex $statement 2] * [dict get $header load_scale]}]
            }
        }
    }
    if {$pin_capacitance eq ""} {
        mercs::mercs_error 891 "async_bounds: [file tail $library] has no rise_capacitance on $bounds_capture pin D"
    }
    set net_load [expr {$load - $pin_capacitance}]
    if {$net_load <= 0} {
        mercs::mercs_error 896 "async_bounds: load $load F is below the D pin's [format %.4g $pin_capacitance] F"
    }

    set arrivals [run_bounds_sta $library $slew $net_load [file join $dir sta]]
    if {[dict get $arrivals min] >= [dict get $arrivals max]} {
        mercs::mercs_error 897 "async_bounds: OpenSTA's early arrival [ps [dict get $arrivals min]] ps is not below its late one [ps [dict get $arrivals max]] ps, so one table serves both"
    }
    set lines [list \
        "OpenSTA min and max through $bounds_cell RESETN to QN at $corner_name, slew [ps $slew] ps, load [ff $load] fF with the D pin, [file tail $library]" \
        [format "%-4s %-12s %10s %10s %8s %s" path state ngspice sta error result]]
    set misses [list]
    foreach path {min max} {
        set state [dict get $states $path]
        set reference [run_async_state $corner_name $state $slew $load [file join $dir ngspice_$path]]
        set arrival [dict get $arrivals $path]
        set result pass
        if {![within $reference $arrival]} {
            set result MISS
            lappend misses [format "%s %.3f ps against ngspice %.3f ps (bound %.3f ps)" \
                $path [expr {$arrival * 1e12}] [expr {$reference * 1e12}] [expr {[bound $reference] * 1e12}]]
        }
        lappend lines [format "%-4s %-12s %10.3f %10.3f %+8.3f %s" $path [mercs::char::state_code $state] \
            [expr {$reference * 1e12}] [expr {$arrival * 1e12}] [expr {($arrival - $reference) * 1e12}] $result]
    }
    set report [write_report $dir bounds.txt $lines]
    if {[llength $misses]} {
        mercs::mercs_error 897 "async_bounds: [join $misses "; "] ([mercs::pool::relative $report])"
    }
    return $report
}

# Runs sta/async_bounds.tcl and returns the RESETN to QN delay of the early
# and the late path, in seconds.
proc mercs::replay::run_bounds_sta {library slew load dir} {
    set header [mercs::kit::parse_header $library]
    set time_scale [dict get $header time_scale]
    set text [run_sta_script async_bounds $dir 892 [list \
        library [file normalize $library] \
        slew [number [expr {$slew / $time_scale}]] \
        load [number [expr {$load / [dict get $header load_scale]}]]]]
    set delays [parse_bounds $text]
    dict for {path delay} $delays {
        dict set delays $path [expr {$delay * $time_scale}]
    }
    return $delays
}

# The delay of the launching flop's QN line in each report, in the
# library's time unit; QN must rise.
proc mercs::replay::parse_bounds {text} {
    variable bounds_instance
    if {[string first "mercs done" $text] < 0} {
        mercs::mercs_error 893 "the sta output has no end marker"
    }
    set sections [dict create]
    set key ""
    foreach line [split $text \n] {
        if {[regexp {^mercs report (min|max)$} $line -> key]} {
            if {[dict exists $sections $key]} {
                mercs::mercs_error 894 "the sta output has two $key reports"
            }
            dict set sections $key [list]
        } elseif {$line eq "mercs done"} {
            set key ""
        } elseif {$key ne ""} {
            dict lappend sections $key $line
        }
    }
    set delays [dict create]
    foreach path {min max} {
        if {![dict exists $sections $path]} {
            mercs::mercs_error 894 "the sta output has no $path report"
        }
        set found [list]
        foreach line [dict get $sections $path] {
            if {[regexp "^\\s*(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+$bounds_instance/QN\\s" $line -> delay arrival mark]} {
                lappend found [list $delay $mark]
            }
        }
        if {[llength $found] != 1} {
            mercs::mercs_error 895 "the sta $path report has [llength $found] lines for $bounds_instance/QN, not one"
        }
        lassign [lindex $found 0] delay mark
        if {$mark ne "^"} {
            mercs::mercs_error 895 "the sta $path report shows QN with edge '$mark', not '^'"
        }
        if {![string is double -strict $delay] || [string match -nocase *n* $delay]} {
            mercs::mercs_error 895 "the sta $path report gives QN's delay as '$delay'"
        }
        dict set delays $path $delay
    }
    return $delays
}

# The product's asynchronous deck of one RESETN state at one slew and load,
# the preset paired with the slowest clear; returns the preset's delay.
proc mercs::replay::run_async_state {corner_name state slew load dir} {
    variable bounds_cell
    variable bounds_arc
    set cell $bounds_cell
    if {![dict exists $mercs::netlists $cell]} {
        dict set mercs::netlists $cell [mercs::kit::cell_netlist [dict get $mercs::cells $cell netlist] $cell]
    }
    set arc [mercs::char::arc_named $cell $bounds_arc]
    set clear ""
    foreach candidate $mercs::arcs {
        if {[dict get $candidate cell] eq $cell && [dict get $candidate type] eq "clear"} {
            set clear $candidate
        }
    }
    if {$clear eq ""} {
        mercs::mercs_error 898 "async_bounds: $cell has no clear arc to pair the preset with"
    }
    set clear_state [lindex [dict get [mercs::char::edge_state_lists $cell $clear] fall] end]
    set deck [dict create fall [mercs::char::item $clear fall $clear_state] rise [mercs::char::item $arc rise $state]]
    file delete -force $dir
    set run [mercs::char::write_pair $dir $corner_name $cell $deck $slew [list $load]]
    set outcome [dict get [mercs::pool::run [list $dir] 1 "async bounds "] $dir]
    if {[dict get $outcome status] ne "ok"} {
        mercs::mercs_error 898 "async_bounds: ngspice failed in [mercs::pool::relative $dir]: [dict get $outcome reason]"
    }
    set header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
    if {[catch {mercs::char::measure_clocked $run $header} tables]} {
        mercs::mercs_error 898 "async_bounds: the ngspice run in [mercs::pool::relative $dir] did not measure: [lindex [split $tables \n] 0]"
    }
    return [lindex [dict get $tables cell_rise] 0]
}
