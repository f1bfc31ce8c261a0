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

mercs::define_cmd_args characterize {[-cells patterns] [-corners pattern] [-jobs count] \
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
    set cell_names [list]
    foreach name [dict keys $cells] {
        foreach pattern $cell_pattern {
            if {[string match $pattern $name]} {
                lappend cell_names $name
                break
            }
        }
    }
    if {![llength $corner_names] || ![llength $cell_names]} {
        mercs_error 702 "characterize: no corner matches '$corner_pattern' or no cell matches '$cell_pattern'"
    }
    set left_out [list]
    char::load_netlists $cell_names
    set started [clock milliseconds]

    # SIDE STATES
    # The leakage states are entered in the same round.
    set side_runs [char::plan_side_runs $corner_names $cell_names $base]
    set entry_runs [char::plan_leakage_entries $corner_names $cell_names $base]
    set outcomes [pool::run [concat [dict keys $side_runs] [dict keys $entry_runs]] $jobs "side states "]
    set picks [char::pick_states $corner_names $cell_names $side_runs $outcomes]

    # TABLES
    set runs [char::plan_runs $corner_names $cell_names $base $picks]
    set runs [dict merge $runs [char::plan_leakage_settles $entry_runs $outcomes]]
    set outcomes [dict merge $outcomes [pool::run [dict keys $runs] $jobs]]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set measured [char::measure_runs $runs $outcomes]

    # LEAKAGE, SECOND PASS
    # A state whose operating point needed a fallback runs again, seeded with
    # the node voltages that the first run found, and must solve directly.
    if {[dict exists $measured second]} {
        set second [char::plan_leakage_second [dict get $measured second]]
        set outcomes [dict merge $outcomes [pool::run [dict keys $second] $jobs "leakage again "]]
        set again [char::measure_runs $second $outcomes]
        dict for {corner_name by_cell} [expr {[dict exists $again rows] ? [dict get $again rows] : {}}] {
            dict for {cell rows} $by_cell {
                dict for {index state} [dict get $rows leakage] {
                    dict set measured rows $corner_name $cell leakage $index $state
                }
            }
        }
        dict unset measured second
        set runs [dict merge $runs $second]
    }
    char::assemble $corner_names $cell_names $measured $slew_index $picks
    char::drop_incomplete $corner_names $cell_names
    char::save_results $base
    set runs [dict merge $side_runs $entry_runs $runs]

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

# STATES AND ITEMS
# An item is one output edge of one arc in one state of the other inputs.
# A deck measures two items: the first makes the output fall, the second
# makes it rise.

# The states of each output edge of an arc, as {fall states rise states}.
proc mercs::char::edge_state_lists {cell arc} {
    if {[dict get $arc type] in {rising_edge falling_edge}} {
        set states [mercs::edge_states $cell $arc]
    } elseif {[dict get $arc type] in {preset clear combinational combinational_rise combinational_fall}} {
        set states [mercs::async_states $cell $arc]
    } else {
        mercs::mercs_error 710 "timing_type [dict get $arc type] is not characterised yet"
    }
    set lists [dict create]
    foreach edge [dict get $arc edges] {
        set value [expr {$edge eq "rise" ? 1 : 0}]
        if {![llength [dict get $states $value]]} {
            mercs::mercs_error 711 "no input state drives [dict get $arc to] to $value"
        }
        dict set lists $edge [dict get $states $value]
    }
    return $lists
}

# A state as a short name: D1SE0SI1.
proc mercs::char::state_code {state} {
    set code ""
    dict for {pin value} $state {
        append code $pin$value
    }
    return $code
}

proc mercs::char::item {arc edge state} {
    return [dict create arc [dict get $arc name] edge $edge state $state \
        key "[dict get $arc name]/$edge/[state_code $state]"]
}

proc mercs::char::arc_named {cell name} {
    foreach arc $::mercs::arcs {
        if {[dict get $arc cell] eq $cell && [dict get $arc name] eq $name} {
            return $arc
        }
    }
    mercs::mercs_error 713 "$cell has no arc $name"
}

# Pairs fall and rise items into decks. A clocked arc's items pair among
# themselves; asynchronous items pair across the cell's preset and clear
# arcs, the pair needing the fewest setting pulses first. An item left over
# is measured again beside one already paired. Returns the decks, and the
# items of each group that cannot pair, with the reason.
proc mercs::char::pair_items {cell items} {
    set groups [dict create]
    foreach item $items {
        set arc [arc_named $cell [dict get $item arc]]
        set group [expr {[dict get $arc type] in {preset clear} ? "async" : [dict get $arc name]}]
        dict lappend groups $group $item
    }
    set decks [list]
    set failures [list]
    dict for {group members} $groups {
        if {$group eq "async"} {
            set members [concat $members [helper_items $cell $members]]
        }
        if {[catch {pair_group $cell $group $members} paired]} {
            foreach item $members {
                lappend failures $item $paired
            }
            continue
        }
        lappend decks {*}$paired
    }
    return [dict create decks $decks failures $failures]
}

# Where the asynchronous items hold no edge of one direction, as when an
# arc was left out, the first state of each preset or clear arc with that
# edge pairs with them; its rows are not written.
proc mercs::char::helper_items {cell members} {
    set edges [lsort -unique [lmap item $members {dict get $item edge}]]
    set helpers [list]
    foreach arc $::mercs::arcs {
        if {[dict get $arc cell] ne $cell || [dict get $arc type] ni {preset clear}} {
            continue
        }
        set edge [lindex [dict get $arc edges] 0]
        if {$edge in $edges} {
            continue
        }
        lappend helpers [dict replace [item $arc $edge [lindex [dict get [edge_state_lists $cell $arc] $edge] 0]] helper 1]
    }
    return $helpers
}

proc mercs::char::pair_group {cell group members} {
    set decks [list]
    set falls [lmap item $members {expr {[dict get $item edge] eq "fall" ? $item : [continue]}}]
    set rises [lmap item $members {expr {[dict get $item edge] eq "rise" ? $item : [continue]}}]
    if {![llength $falls] || ![llength $rises]} {
        mercs::mercs_error 714 "$cell: the items of $group have no [expr {[llength $falls] ? "rise" : "fall"}] edge to pair with"
    }
    set used [dict create]
    foreach fall $falls {
        set best ""
        set best_cost ""
        foreach rise $rises {
            set cost [pair_cost $cell $fall $rise]
            if {[dict exists $used [dict get $rise key]]} {
                set cost [expr {$cost + 10}]
            }
            if {$best_cost eq "" || $cost < $best_cost} {
                set best $rise
                set best_cost $cost
            }
        }
        dict set used [dict get $best key] 1
        lappend decks [dict create fall $fall rise $best]
    }
    foreach rise $rises {
        if {[dict exists $used [dict get $rise key]]} {
            continue
        }
        set best ""
        set best_cost ""
        foreach fall $falls {
            set cost [pair_cost $cell $fall $rise]
            if {$best_cost eq "" || $cost < $best_cost} {
                set best $fall
                set best_cost $cost
            }
        }
        lappend decks [dict create fall $best rise $rise]
    }
    return $decks
}

# Setting pulses a pair needs, and a half for two related pins.
proc mercs::char::pair_cost {cell fall rise} {
    set arc [arc_named $cell [dict get $fall arc]]
    if {[dict get $arc type] in {rising_edge falling_edge}} {
        return 0
    }
    set cost 0.0
    foreach edge [async_edges $cell $fall $rise] {
        if {[llength [dict get $edge steps]]} {
            set cost [expr {$cost + 1}]
        }
    }
    if {[dict get $fall arc] ne [dict get $rise arc]
            && [dict get [arc_named $cell [dict get $fall arc]] from] ne [dict get [arc_named $cell [dict get $rise arc]] from]} {
        set cost [expr {$cost + 0.5}]
    }
    return $cost
}

# The two edges of an asynchronous or combinational deck as
# deck::write_async takes them.
proc mercs::char::async_edges {cell fall rise} {
    set edges [list]
    foreach item [list $fall $rise] start {1 0} {
        set arc [arc_named $cell [dict get $item arc]]
        lassign [mercs::async_edge $arc [dict get $item edge]] before after
        set levels [dict merge [dict get $item state] [dict create [dict get $arc from] $before]]
        set ordered [dict create]
        foreach pin [dict get $::mercs::cells $cell inputs] {
            dict set ordered $pin [dict get $levels $pin]
        }
        lappend edges [dict create arc [dict get $arc name] pin [dict get $arc from] output [dict get $arc to] \
            before $before after $after levels $ordered \
            steps [mercs::setting_steps $cell [dict get $arc to] $ordered $start]]
    }
    return $edges
}

proc mercs::char::deck_name {deck} {
    set fall [dict get $deck fall]
    set rise [dict get $deck rise]
    if {[dict get $fall arc] eq [dict get $rise arc]} {
        if {[dict exists $deck single]} {
            return [dict get $fall arc]
        }
        return "[dict get $fall arc].[state_code [dict get $fall state]]+[state_code [dict get $rise state]]"
    }
    return "[dict get $fall arc].[state_code [dict get $fall state]]+[dict get $rise arc].[state_code [dict get $rise state]]"
}

# Writes one deck of a pair at one slew.
proc mercs::char::write_pair {dir corner_name cell deck slew loads} {
    set fall [dict get $deck fall]
    set rise [dict get $deck rise]
    set arc [arc_named $cell [dict get $fall arc]]
    if {[dict get $arc type] ni {rising_edge falling_edge}} {
        lassign [async_edges $cell $fall $rise] fall_edge rise_edge
        return [mercs::deck::write_async $dir $corner_name $cell $fall_edge $rise_edge $slew $loads]
    }
    set run [mercs::deck::write_clocked $dir $corner_name $cell $arc $slew $loads \
        [dict get $rise state] [dict get $fall state] [dict get $rise state]]
    return [dict merge $run [dict create arc $arc]]
}

# The template's slews and loads of a corner, in seconds and farads.
proc mercs::char::grid {corner_name} {
    set header [dict get $::mercs::headers [dict get $::mercs::corners $corner_name header]]
    lassign [mercs::delay_template $header] slews loads
    return [list [lmap slew $slews {expr {$slew * [dict get $header time_scale]}}] \
        [lmap load $loads {expr {$load * [dict get $header load_scale]}}]]
}

# The decks of paired items at the slews of `indices`, in folders under
# `folder`; items that cannot pair leave their arcs out. An arc named true in
# `single` has one state per edge, and its deck keeps the arc's name.
proc mercs::char::pair_runs {corner_name cell items folder slews indices loads single} {
    set runs [dict create]
    set paired [pair_items $cell $items]
    foreach {item reason} [dict get $paired failures] {
        leave_out $corner_name [arc_named $cell [dict get $item arc]] "" $reason
    }
    foreach deck [dict get $paired decks] {
        set arc [dict get $deck fall arc]
        if {$arc eq [dict get $deck rise arc] && [dict exists $single $arc] && [dict get $single $arc]} {
            dict set deck single 1
        }
        foreach index $indices {
            set dir [file join $folder [deck_name $deck] slew_$index]
            dict set runs $dir [dict merge [write_pair $dir $corner_name $cell $deck [lindex $slews $index] $loads] \
                [dict create kind pair corner $corner_name cell $cell deck $deck slew_index $index]]
        }
    }
    return $runs
}

# SIDE-STATE RUNS
# Every state of an edge that has more than one is run at the four grid
# corners: two decks, the first and last slew, each at the first and last
# load. The second load runs between them, so that the deck extrapolates
# the last point's hold and step grid from two points.
proc mercs::char::plan_side_runs {corner_names cell_names base} {
    set runs [dict create]
    foreach corner_name $corner_names {
        lassign [grid $corner_name] slews loads
        set corner_loads [list [lindex $loads 0] [lindex $loads 1] [lindex $loads end]]
        foreach cell $cell_names {
            set items [list]
            foreach arc $::mercs::arcs {
                if {[dict get $arc cell] ne $cell || [catch {edge_state_lists $cell $arc} lists]} {
                    continue
                }
                set many [expr {max([llength [lindex [dict values $lists] 0]], [llength [lindex [dict values $lists] end]]) > 1}]
                if {!$many} {
                    continue
                }
                dict for {edge states} $lists {
                    foreach state $states {
                        lappend items [item $arc $edge $state]
                    }
                }
            }
            if {![llength $items]} {
                continue
            }
            set runs [dict merge $runs [pair_runs $corner_name $cell $items \
                [file join $base $corner_name $cell sides] $slews [list 0 [expr {[llength $slews] - 1}]] $corner_loads {}]]
        }
    }
    return $runs
}

# For every arc and edge: the states with their delays at the four corners,
# the slowest state and the groups of states within 5% or 2 ps of each
# other, slowest first. An edge with one state needs no run.
proc mercs::char::pick_states {corner_names cell_names runs outcomes} {
    set delays [dict create]
    dict for {dir run} $runs {
        set corner_name [dict get $run corner]
        set cell [dict get $run cell]
        set header [dict get $::mercs::headers [dict get $::mercs::corners $corner_name header]]
        set deck [dict get $run deck]
        if {![dict exists $outcomes $dir]} {
            mercs::mercs_error 715 "side-state run [mercs::pool::relative $dir] has no outcome"
        }
        set outcome [dict get $outcomes $dir]
        set reason ""
        if {[dict get $outcome status] ne "ok"} {
            set reason [dict get $outcome reason]
        } elseif {[catch {measure_clocked $run $header} tables]} {
            set reason $tables
        }
        foreach edge {fall rise} {
            set item [dict get $deck $edge]
            set arc [arc_named $cell [dict get $item arc]]
            if {$reason ne ""} {
                leave_out $corner_name $arc $dir "side-state run: $reason"
                continue
            }
            set key [list $corner_name $cell [dict get $item key]]
            set row [dict get $tables cell_$edge]
            dict set delays $key [dict get $run slew_index] [list [lindex $row 0] [lindex $row end]]
        }
    }
    set picks [dict create]
    foreach corner_name $corner_names {
        foreach cell $cell_names {
            foreach arc $::mercs::arcs {
                if {[dict get $arc cell] ne $cell || [is_left_out $corner_name $arc]} {
                    continue
                }
                if {[catch {edge_state_lists $cell $arc} lists]} {
                    leave_out $corner_name $arc "" $lists
                    continue
                }
                dict for {edge states} $lists {
                    set pick [dict create states $states delays {} slowest [lindex $states 0] groups [list $states]]
                    if {[llength $states] > 1} {
                        set candidates [list]
                        foreach state $states {
                            set by_slew [dict get $delays [list $corner_name $cell [dict get [item $arc $edge $state] key]]]
                            lappend candidates [state_code $state] [concat {*}[lmap index [lsort -integer [dict keys $by_slew]] {
                                dict get $by_slew $index
                            }]]
                        }
                        set by_code [dict create]
                        foreach state $states {
                            dict set by_code [state_code $state] $state
                        }
                        dict set pick delays $candidates
                        dict set pick slowest [dict get $by_code [mercs::measure::slowest_state $candidates]]
                        dict set pick groups [lmap group [mercs::measure::group_states $candidates] {
                            lmap code $group {dict get $by_code $code}
                        }]
                    }
                    dict set picks $corner_name $cell [dict get $arc name] $edge $pick
                }
            }
        }
    }
    return $picks
}

# TIMINGS
# The timing groups of an arc: the arc itself in the slowest state of each
# edge, and, where an edge's states fall into more than one group, one
# group per rank with its `when`, in the slowest state of each of its
# groups.
proc mercs::char::timings {cell arc pick} {
    set name [dict get $arc name]
    set base [dict create name $name arc $name when [dict get $arc when]]
    set counts [list]
    dict for {edge edge_pick} $pick {
        dict set base $edge [item $arc $edge [dict get $edge_pick slowest]]
        lappend counts [llength [dict get $edge_pick groups]]
    }
    set timings [list $base]
    set count [tcl::mathfunc::max {*}$counts]
    if {$count < 2} {
        return $timings
    }
    set pins [lmap pin [dict get $::mercs::cells $cell inputs] {
        expr {$pin eq [dict get $arc from] ? [continue] : $pin}
    }]
    for {set rank 0} {$rank < $count} {incr rank} {
        set timing [dict create name "$name~[expr {$rank + 1}]" arc $name]
        set states [list]
        dict for {edge edge_pick} $pick {
            set groups [dict get $edge_pick groups]
            set group [lindex $groups [expr {min($rank, [llength $groups] - 1)}]]
            dict set timing $edge [item $arc $edge [lindex $group 0]]
            lappend states {*}$group
        }
        dict set timing when [mercs::when_expression $pins $states]
        lappend timings $timing
    }
    return $timings
}

# PLAN
# One deck per pair of items and input slew, holding every load, and one
# receiver deck per cell and input slew, holding every input pin.
proc mercs::char::plan_runs {corner_names cell_names base picks} {
    set runs [dict create]
    foreach corner_name $corner_names {
        lassign [grid $corner_name] slews loads
        foreach cell $cell_names {
            set items [dict create]
            set single [dict create]
            foreach arc $::mercs::arcs {
                if {[dict get $arc cell] ne $cell || [is_left_out $corner_name $arc]} {
                    continue
                }
                set pick [dict get $picks $corner_name $cell [dict get $arc name]]
                foreach timing [timings $cell $arc $pick] {
                    foreach edge {fall rise} {
                        if {[dict exists $timing $edge]} {
                            dict set items [dict get $timing $edge key] [dict get $timing $edge]
                        }
                    }
                }
                set single_arc 1
                dict for {edge edge_pick} $pick {
                    if {[llength [dict get $edge_pick states]] > 1} {
                        set single_arc 0
                    }
                }
                dict set single [dict get $arc name] $single_arc
            }
            if {[dict size $items]} {
                set indices [list]
                for {set index 0} {$index < [llength $slews]} {incr index} {
                    lappend indices $index
                }
                set runs [dict merge $runs [pair_runs $corner_name $cell [dict values $items] \
                    [file join $base $corner_name $cell] $slews $indices $loads $single]]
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
# Returns a dict of corner, cell, items or pins, slew index to the measured
# rows, with the table point and timepoint counts. A failed run leaves out
# the arcs of its items, or its cell's pins.
proc mercs::char::measure_runs {runs outcomes} {
    set measured [dict create points 0 timepoints 0 rows {}]
    dict for {dir run} $runs {
        set outcome [dict get $outcomes $dir]
        set corner_name [dict get $run corner]
        set cell [dict get $run cell]
        set header [dict get $::mercs::headers [dict get $::mercs::corners $corner_name header]]
        if {[dict get $run kind] eq "leakage"} {
            if {[dict get $outcome status] ne "ok"} {
                leave_out_leakage $corner_name $cell $dir [dict get $outcome reason]
            } elseif {[catch {mercs::leakage::settled $dir $run} state options]} {
                if {[dict get $options -errorcode] eq {MERCS 550} && ![dict exists $run second]} {
                    dict set measured second $dir $run
                } else {
                    leave_out_leakage $corner_name $cell $dir $state
                }
            } else {
                dict set measured rows $corner_name $cell leakage [dict get $run index] $state
            }
            continue
        }
        if {[dict get $run kind] eq "receiver"} {
            if {[dict get $outcome status] ne "ok"} {
                leave_out $corner_name "" $dir [dict get $outcome reason]
            } elseif {[catch {mercs::receiver::measure $run $header} pins]} {
                leave_out $corner_name "" $dir $pins
            } else {
                dict set measured rows $corner_name $cell pins [dict get $run slew_index] $pins
            }
            continue
        }
        # A run that failed leaves out both edges' arcs; a run that measured
        # one edge keeps that edge's rows.
        if {[dict get $outcome status] ne "ok"} {
            foreach name [failed_arcs [dict get $run deck] {fall rise}] {
                leave_out $corner_name [arc_named $cell $name] $dir [dict get $outcome reason]
            }
            continue
        }
        if {[catch {measure_edges $run $header} measured_edges]} {
            foreach name [failed_arcs [dict get $run deck] {fall rise}] {
                leave_out $corner_name [arc_named $cell $name] $dir $measured_edges
            }
            continue
        }
        set tables [dict get $measured_edges tables]
        set failures [dict get $measured_edges failures]
        dict for {edge reason} $failures {
            foreach name [failed_arcs [dict get $run deck] [list $edge]] {
                leave_out $corner_name [arc_named $cell $name] $dir $reason
            }
        }
        if {[dict size $failures] == 2} {
            continue
        }
        foreach edge {fall rise} {
            if {[dict exists $failures $edge]} {
                continue
            }
            set key [dict get $run deck $edge key]
            foreach group [list cell_$edge ${edge}_transition output_current_$edge recorded_$edge] {
                dict set measured rows $corner_name $cell items $key [dict get $run slew_index] $group \
                    [dict get $tables $group]
            }
        }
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
# Rows of every timing and pin that no run left out, by slew index.
proc mercs::char::assemble {corner_names cell_names measured slew_index picks} {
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
                set pick [dict get $picks $corner_name $cell [dict get $arc name]]
                set timings [timings $cell $arc $pick]
                set written [dict create]
                foreach timing $timings {
                    set tables [dict create when [dict get $timing when] arc [dict get $arc name]]
                    foreach edge {fall rise} {
                        if {![dict exists $timing $edge]} {
                            continue
                        }
                        set by_slew [dict get $rows $corner_name $cell items [dict get $timing $edge key]]
                        foreach index [lsort -integer [dict keys $by_slew]] {
                            dict for {group row} [dict get $by_slew $index] {
                                dict lappend tables $group $row
                            }
                        }
                    }
                    dict set written [dict get $timing name] $tables
                }

                # The arc without `when` takes, point by point, the tables
                # of the group slowest there.
                if {[llength $timings] > 1} {
                    set name [dict get [lindex $timings 0] name]
                    set groups [lmap timing [lrange $timings 1 end] {dict get $written [dict get $timing name]}]
                    dict for {edge edge_pick} $pick {
                        set slowest [slowest_tables $edge $groups]
                        dict set written $name [dict merge [dict get $written $name] [dict get $slowest tables]]
                        dict set pick $edge taken [dict get $slowest taken]
                    }
                }
                dict set results $corner_name $cell sides [dict get $arc name] $pick
                dict for {name tables} $written {
                    dict set results $corner_name $cell arcs $name $tables
                }
            }
            if {[dict exists $rows $corner_name $cell leakage] && ![is_left_out_leakage $corner_name $cell]} {
                set by_index [dict get $rows $corner_name $cell leakage]
                dict set results $corner_name $cell leakage [lmap index [lsort -integer [dict keys $by_index]] {
                    dict get $by_index $index
                }]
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

# The tables of one edge taken point by point from the group whose delay is
# largest there, the first on a tie: its delay, transition, CCS vector and
# recorded run. Each group holds the edge's tables by slew, each row by
# load. Returns the tables and, by slew and load, the index of the group
# taken.
proc mercs::char::slowest_tables {edge groups} {
    if {![llength $groups]} {
        mercs::mercs_error 716 "slowest tables of the $edge edge: no group"
    }
    set names [lmap name [list cell_$edge ${edge}_transition output_current_$edge recorded_$edge] {
        expr {[dict exists [lindex $groups 0] $name] ? $name : [continue]}
    }]
    if {[lindex $names 0] ne "cell_$edge"} {
        mercs::mercs_error 716 "slowest tables of the $edge edge: the first group has no cell_$edge"
    }
    set shape [lmap row [dict get [lindex $groups 0] cell_$edge] {llength $row}]
    foreach group $groups {
        foreach name $names {
            if {![dict exists $group $name]
                    || [lmap row [dict get $group $name] {llength $row}] ne $shape} {
                mercs::mercs_error 716 "slowest tables of the $edge edge: the groups' $name tables differ in shape or are missing"
            }
        }
    }
    set tables [dict create]
    set taken [list]
    for {set slew 0} {$slew < [llength $shape]} {incr slew} {
        set rows [dict create]
        foreach name $names {
            dict set rows $name {}
        }
        set taken_row [list]
        for {set load 0} {$load < [lindex $shape $slew]} {incr load} {
            set best ""
            set index 0
            foreach group $groups {
                set delay [lindex [dict get $group cell_$edge] $slew $load]
                if {![string is double -strict $delay] || !($delay >= 0 && $delay < Inf)} {
                    mercs::mercs_error 717 "slowest tables of the $edge edge: delay '$delay' at slew $slew, load $load is not a finite time of 0 or more"
                }
                if {$best eq "" || $delay > $best_delay} {
                    set best $index
                    set best_delay $delay
                }
                incr index
            }
            lappend taken_row $best
            foreach name $names {
                dict lappend rows $name [lindex [dict get [lindex $groups $best] $name] $slew $load]
            }
        }
        lappend taken $taken_row
        foreach name $names {
            dict lappend tables $name [dict get $rows $name]
        }
    }
    return [dict create tables $tables taken $taken]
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

# The preset, first and second states of a clocked arc with one state per
# edge: the first measured edge makes the output fall and the second makes
# it rise.
proc mercs::char::arc_states {cell arc} {
    if {[dict get $arc type] ni {rising_edge falling_edge}} {
        mercs::mercs_error 710 "timing_type [dict get $arc type] is not a clocked arc"
    }
    set lists [edge_state_lists $cell $arc]
    foreach edge {fall rise} {
        set count [llength [dict get $lists $edge]]
        if {$count > 1} {
            mercs::mercs_error 712 "[dict get $arc to] ${edge}s in $count side states; pick one with the side-state runs"
        }
    }
    set low [lindex [dict get $lists fall] 0]
    set high [lindex [dict get $lists rise] 0]
    return [list $high $low $high]
}

# One item per left-out arc or pin set: its key, the first failure with its
# run folder, and whether the script requires it.
proc mercs::char::leave_out {corner_name arc dir reason} {
    if {$arc eq ""} {
        set key [pins_key $corner_name [file tail [file dirname [file dirname $dir]]]]
        set required 1
    } else {
        set key [arc_key $corner_name $arc]
        set required [dict get $arc required]
    }
    record_left_out $key $required runs $dir $reason
}

# Adds a failure to the left-out item `key`, counting the failed `what`
# (runs, states) and keeping the first failure with its run folder.
proc mercs::char::record_left_out {key required what dir reason} {
    variable ::mercs::left_out
    set where [expr {$dir eq "" ? "" : " in [mercs::pool::relative $dir]"}]
    set reason [lindex [split $reason \n] 0]
    set index [lsearch -index 0 -exact $left_out $key]
    if {$index < 0} {
        lappend left_out [list $key "left out$where: $reason" $required 1 $where $reason]
        return
    }
    lassign [lindex $left_out $index] - - - count first_where first_reason
    incr count
    lset left_out $index [list $key "left out, $count $what failed, first$first_where: $first_reason" \
        $required $count $first_where $first_reason]
}

# INCOMPLETE CELLS
# A latch whose enable arcs were all left out at a corner is left out
# whole there: a library holding its D to Q arc without the enable arc
# makes a timing engine warn that it finds no latch enable.
proc mercs::char::drop_incomplete {corner_names cell_names} {
    variable ::mercs::results
    foreach corner_name $corner_names {
        foreach cell $cell_names {
            set ff [dict get $::mercs::cells $cell ff]
            if {$ff eq "" || ![dict exists $ff kind] || [dict get $ff kind] ne "latch"
                    || ![dict exists $results $corner_name $cell]} {
                continue
            }
            set enables [list]
            foreach arc $::mercs::arcs {
                if {[dict get $arc cell] eq $cell && [dict get $arc type] in {rising_edge falling_edge}} {
                    lappend enables [dict get $arc name]
                }
            }
            if {![llength $enables]} {
                continue
            }
            set kept 0
            if {[dict exists $results $corner_name $cell arcs]} {
                dict for {timing tables} [dict get $results $corner_name $cell arcs] {
                    if {[dict get $tables arc] in $enables} {
                        set kept 1
                    }
                }
            }
            if {$kept} {
                continue
            }
            dict unset results $corner_name $cell
            record_left_out "cell:$cell/$corner_name" 1 cells "" \
                "its enable arc [join $enables {, }] was left out, and a latch without it is incomplete for a timing engine, so the whole cell is left out"
        }
    }
}

# LEAKAGE
# One entry run per state in the side-state round, and one settled run per
# entered state in the table round.
proc mercs::char::plan_leakage_entries {corner_names cell_names base} {
    set runs [dict create]
    foreach corner_name $corner_names {
        foreach cell $cell_names {
            if {[dict get $::mercs::cells $cell ff] eq ""} {
                continue
            }
            if {[catch {mercs::leakage::plan $cell} plan]} {
                leave_out_leakage $corner_name $cell "" $plan
                continue
            }
            set index 0
            foreach state [dict get $plan states] steps [dict get $plan steps] {
                set dir [file join $base $corner_name $cell leakage state_$index entry]
                dict set runs $dir [dict merge [mercs::leakage::write_entry $dir $corner_name $cell $steps] \
                    [dict create kind leakage_entry corner $corner_name cell $cell index $index state $state]]
                incr index
            }
        }
    }
    return $runs
}

proc mercs::char::plan_leakage_settles {entries outcomes} {
    set runs [dict create]
    dict for {dir entry} $entries {
        set corner_name [dict get $entry corner]
        set cell [dict get $entry cell]
        set outcome [dict get $outcomes $dir]
        if {[dict get $outcome status] ne "ok"} {
            leave_out_leakage $corner_name $cell $dir [dict get $outcome reason]
            continue
        }
        if {[catch {mercs::leakage::entry_nodes [file join $dir entry] $cell [dict get $entry stop]} nodes]} {
            leave_out_leakage $corner_name $cell $dir $nodes
            continue
        }
        set settle [file join [file dirname $dir] settle]
        dict set runs $settle [dict merge \
            [mercs::leakage::write_settle $settle $corner_name $cell [dict get $entry state] $nodes] \
            [dict create kind leakage corner $corner_name cell $cell index [dict get $entry index] \
                state [dict get $entry state]]]
    }
    return $runs
}

# The second settled run of each state whose first needed a fallback, in
# settle_again beside it, seeded with the first run's operating point.
proc mercs::char::plan_leakage_second {firsts} {
    set runs [dict create]
    dict for {dir run} $firsts {
        set again [file join [file dirname $dir] settle_again]
        set nodes [mercs::leakage::first_nodes [file join $dir nodes]]
        set skipped [list vdd vss {*}[lmap pin [dict get $::mercs::cells [dict get $run cell] inputs] {string tolower $pin}]]
        set nodes [dict filter $nodes script {name value} {expr {$name ni $skipped}}]
        dict set runs $again [dict merge \
            [mercs::leakage::write_settle $again [dict get $run corner] [dict get $run cell] [dict get $run state] $nodes] \
            [dict create kind leakage corner [dict get $run corner] cell [dict get $run cell] index [dict get $run index] \
                state [dict get $run state] second 1] [dict create nodes [dict get $run nodes]]]
    }
    return $runs
}

# A cell's leakage that could not be measured in every state at a corner:
# the library is written without it, and the item goes on the pending list
# with its first failure.
proc mercs::char::leave_out_leakage {corner_name cell dir reason} {
    record_left_out "leakage:$cell/$corner_name" 0 states $dir $reason
}

proc mercs::char::is_left_out_leakage {corner_name cell} {
    return [expr {[lsearch -index 0 -exact $::mercs::left_out "leakage:$cell/$corner_name"] >= 0}]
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
# the deck placed for it. The first failure of either edge is an error.
proc mercs::char::measure_clocked {run header} {
    set measured [measure_edges $run $header]
    dict for {edge reason} [dict get $measured failures] {
        return -code error -errorcode [dict get $measured codes $edge] $reason
    }
    return [dict get $measured tables]
}

# The same, each edge on its own: the tables of the edges measured at every
# point, and the first failure of each edge that was not, with its error
# code, so that a failed edge leaves its partner's tables in.
proc mercs::char::measure_edges {run header} {
    set dir [dict get $run dir]
    set points [point_lines $dir [dict get $run loads]]
    set vdd [dict get $run vdd]
    lassign [dict get $run edges] fall_input rise_input
    set output v([string tolower [dict get $run output]])
    set tables [dict create]
    set failures [dict create]
    set codes [dict create]
    set index 0
    foreach point $points {
        set hold [dict get $point hold]
        set at {name {
            upvar 1 timeline timeline hold hold last last
            expr {min([mercs::deck::at [dict get $timeline $name] $hold], $last)}
        }}
        set load [lindex [dict get $run loads] $index]
        foreach name {fall rise} input [list $fall_input $rise_input] window [list [dict get $point window1] [dict get $point window2]] \
                check [list fall_check rise_check] start {first second} end {fall_end stop} {
            if {[dict exists $failures $name]} {
                continue
            }

            # Each edge has its own file and time axis, or both share one.
            set filename [file join $dir [format [dict get $run files $name] $index]]
            set timeline [dict get $run timelines $name]
            if {[catch {
                set data [mercs::measure::read_data $filename]
                set last [lindex [dict get $data time] end]
                set pin v([string tolower [dict get $input input]])
                set edge [mercs::measure::edge $data $pin $output [dict get $input input_edge] $name \
                    [apply $at $check] [apply $at $start] [apply $at $end] $vdd $header]
                lassign [dict get $edge span] from to
                lassign $window low high
                if {$from < $low || $to > $high} {
                    mercs::mercs_error 723 "point $index of [file tail $dir]: the $name edge's thresholds lie at [format %.4g $from] to [format %.4g $to] s, outside its step grid [format %.4g $low] to [format %.4g $high] s"
                }

                # CCS
                set vector [mercs::ccs::vector $data $pin $output [dict get $input input_edge] $name \
                    [apply $at $start] [apply $at $end] $vdd $header $load]
            } message options]} {
                dict set failures $name $message
                dict set codes $name [dict get $options -errorcode]
                continue
            }
            dict lappend tables cell_$name [dict get $edge delay]
            dict lappend tables ${name}_transition [dict get $edge transition]
            dict lappend tables output_current_$name $vector

            # PLAYBACK SOURCE
            dict lappend tables recorded_$name [dict create file $filename \
                from [apply $at $start] to [apply $at $end] load $load input [dict get $input input] \
                input_edge [dict get $input input_edge]]
        }
        incr index
    }
    foreach name [dict keys $failures] {
        foreach group [list cell_$name ${name}_transition output_current_$name recorded_$name] {
            dict unset tables $group
        }
    }
    return [dict create tables $tables failures $failures codes $codes]
}

# The arcs a pair deck leaves out where the edges in `failed` did not
# measure: each failed edge's own arc, never a helper's, which has no rows
# of its own, and never the arc of an edge that measured.
proc mercs::char::failed_arcs {deck failed} {
    set arcs [list]
    foreach edge $failed {
        if {$edge ni {fall rise}} {
            mercs::mercs_error 725 "failed edge '$edge' is not fall or rise"
        }
        if {![dict exists $deck $edge arc]} {
            mercs::mercs_error 725 "the deck has no $edge item"
        }
        set item [dict get $deck $edge]
        if {[dict exists $item helper] && [dict get $item helper]} {
            continue
        }
        if {[dict get $item arc] ni $arcs} {
            lappend arcs [dict get $item arc]
        }
    }
    return $arcs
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

# Removes the rows of the given keys from a pending file.
proc mercs::char::drop_pending {filename keys} {
    if {![file exists $filename]} {
        return
    }
    set lines [lmap line [split [string trimright [mercs::kit::read_file $filename] \n] \n] {
        expr {[lindex [regexp -inline {^\S+} $line] 0] in $keys ? [continue] : $line}
    }]
    set channel [open $filename w]
    puts $channel [join $lines \n]
    close $channel
}
