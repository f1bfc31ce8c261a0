namespace eval mercs::liberty {
    variable ccs_template ccs_template
    variable receiver_template receiver_capacitance_template
}

mercs::define_cmd_args write_liberty {-corner corner_name [-cells pattern] [-sample] [-ccs] filename}

proc mercs::write_liberty {args} {
    variable corners
    variable headers
    variable cells
    variable results
    parse_key_args write_liberty args keys {-corner -cells} flags {-sample -ccs}
    check_argc write_liberty $args 1
    require_keys write_liberty $keys {-corner}
    set corner_name [dict get $keys -corner]
    if {![dict exists $corners $corner_name]} {
        mercs_error 601 "write_liberty: no corner named $corner_name"
    }
    set ccs [dict exists $flags -ccs]
    set sample [dict exists $flags -sample]
    set pattern [expr {[dict exists $keys -cells] ? [dict get $keys -cells] : "*"}]
    set corner [dict get $corners $corner_name]
    set header [dict get $headers [dict get $corner header]]
    set filename [lindex $args 0]
    set library [file rootname [file tail $filename]]

    set names [list]
    foreach cell [dict keys $cells] {
        if {[string match $pattern $cell] && [dict exists $results $corner_name $cell]} {
            lappend names $cell
        }
    }
    if {![llength $names]} {
        mercs_error 603 "write_liberty: no characterised cell matches '$pattern' at $corner_name"
    }

    set text [liberty::library_header $library $corner_name $corner $header $ccs]
    foreach cell $names {
        append text [liberty::cell_group $cell $corner_name $header $ccs $sample]
    }
    append text "\}\n"
    file mkdir [file dirname $filename]
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
    return $filename
}

proc mercs::liberty::number {value} {
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        set text [format %.6f $value]
    }
    if {$text in {0.000000 -0.000000}} {
        set text 0
    }
    return $text
}

proc mercs::liberty::generator {} {
    if {$mercs::script eq ""} {
        return ""
    }
    return ", by bin/mercs $mercs::script"
}

proc mercs::liberty::condition_name {voltage temperature} {
    set volts [string map {. P} [number $voltage]]
    set degrees [string map {- M} [number $temperature]]
    return "PVT_${volts}V_${degrees}C"
}

proc mercs::liberty::current_scale {header} {
    set text [dict get $header current_unit]
    if {[catch {mercs::kit::unit_scale [dict get $header file] current_unit $text $mercs::kit::current_units} scale]} {
        mercs::mercs_error 604 "write_liberty: CCS needs a current_unit mercs knows, not '$text'"
    }
    return $scale
}

proc mercs::liberty::power_scale {header} {
    set text [dict get $header leakage_power_unit]
    if {[catch {mercs::kit::unit_scale [dict get $header file] leakage_power_unit $text $mercs::kit::power_units} scale]} {
        mercs::mercs_error 606 "write_liberty: leakage needs a leakage_power_unit mercs knows, not '$text'"
    }
    return $scale
}

proc mercs::liberty::library_header {library corner_name corner header ccs} {
    variable ccs_template
    variable receiver_template
    set voltage [number [dict get $corner voltage]]
    set temperature [number [dict get $corner temperature]]
    set condition [condition_name $voltage $temperature]
    set lines [list \
        "/* Written by mercs from its own ngspice runs of the kit's extracted netlists[generator]. */" \
        "library ($library) \{" \
        "  comment : \"mercs $corner_name: [dict get $corner process] models at $voltage V, $temperature C\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit ([join [dict get $header load_unit] ,]);"]
    foreach name {current_unit leakage_power_unit pulling_resistance_unit} {
        if {[dict get $header $name] ne ""} {
            lappend lines "  $name : \"[dict get $header $name]\";"
        }
    }
    lappend lines \
        "  time_unit : \"[dict get $header time_unit]\";" \
        "  voltage_unit : \"[dict get $header voltage_unit]\";" \
        "  voltage_map (VDD, $voltage);" \
        "  voltage_map (VSS, 0);"
    dict for {name value} [dict get $header thresholds] {
        lappend lines "  $name : [number $value];"
    }
    lappend lines \
        "  slew_derate_from_library : [number [dict get $header slew_derate]];" \
        "  nom_process : [number [dict get $header nom_process]];" \
        "  nom_temperature : $temperature;" \
        "  nom_voltage : $voltage;" \
        "  operating_conditions ($condition) \{" \
        "    process : [number [dict get $header nom_process]];" \
        "    temperature : $temperature;" \
        "    voltage : $voltage;" \
        "  \}" \
        "  default_operating_conditions : $condition;"
    lassign [mercs::delay_template $header] slews loads name
    set template [dict get $header templates $name]
    lappend lines "  lu_table_template ($name) \{"
    set position 0
    foreach variable [dict get $template variables] {
        incr position
        lappend lines "    variable_$position : $variable;"
    }
    lappend lines \
        "    index_1 (\"[join [lmap value $slews {number $value}] ", "]\");" \
        "    index_2 (\"[join [lmap value $loads {number $value}] ", "]\");" \
        "  \}"
    if {$ccs} {
        current_scale $header
        lappend lines \
            "  lu_table_template ($receiver_template) \{" \
            "    variable_1 : input_net_transition;" \
            "    index_1 (\"[join [lmap value $slews {number $value}] ", "]\");" \
            "  \}" \
            "  output_current_template ($ccs_template) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    variable_3 : time;" \
            "  \}"
    }
    return "[join $lines \n]\n"
}

proc mercs::liberty::table {indent group template slews loads values time_scale} {
    set pad [string repeat " " $indent]
    set rows [list]
    foreach row $values {
        lappend rows "$pad    \"[join [lmap value $row {number [expr {$value / $time_scale}]}] ", "]\""
    }
    return [join [list \
        "$pad$group ($template) \{" \
        "$pad  index_1 (\"[join [lmap value $slews {number $value}] ", "]\");" \
        "$pad  index_2 (\"[join [lmap value $loads {number $value}] ", "]\");" \
        "$pad  values ( \\" \
        "[join $rows ", \\\n"] \\" \
        "$pad  );" \
        "$pad\}"] \n]
}

# OUTPUT CURRENT
# One vector per table point, times in the library's unit from the start of
# the input ramp, current out of the cell positive. A sample keeps the four
# corners of the grid.
proc mercs::liberty::output_current {indent group slews loads rows header sample} {
    variable ccs_template
    set pad [string repeat " " $indent]
    set time_scale [dict get $header time_scale]
    set current_scale [current_scale $header]
    set lines [list "$pad$group () \{"]
    set last_slew [expr {[llength $slews] - 1}]
    set last_load [expr {[llength $loads] - 1}]
    set slew_index 0
    foreach slew $slews row $rows {
        set load_index 0
        foreach load $loads vector $row {
            set corner [expr {$slew_index in [list 0 $last_slew] && $load_index in [list 0 $last_load]}]
            incr load_index
            if {$sample && !$corner} {
                continue
            }
            lappend lines \
                "$pad  vector ($ccs_template) \{" \
                "$pad    reference_time : [number [expr {[dict get $vector reference_time] / $time_scale}]];" \
                "$pad    index_1 (\"[number $slew]\");" \
                "$pad    index_2 (\"[number $load]\");" \
                "$pad    index_3 (\"[join [lmap time [dict get $vector times] {number [expr {$time / $time_scale}]}] ", "]\");" \
                "$pad    values (\"[join [lmap current [dict get $vector currents] {number [expr {$current / $current_scale}]}] ", "]\");" \
                "$pad  \}"
        }
        incr slew_index
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}

# RECEIVER CAPACITANCE
proc mercs::liberty::receiver_capacitance {indent slews receiver load_scale} {
    variable receiver_template
    set pad [string repeat " " $indent]
    set lines [list "${pad}receiver_capacitance () \{"]
    foreach {name group} {c1_rise receiver_capacitance1_rise c1_fall receiver_capacitance1_fall
                          c2_rise receiver_capacitance2_rise c2_fall receiver_capacitance2_fall} {
        lappend lines \
            "$pad  $group ($receiver_template) \{" \
            "$pad    index_1 (\"[join [lmap value $slews {number $value}] ", "]\");" \
            "$pad    values (\"[join [lmap value [dict get $receiver $name] {number [expr {$value / $load_scale}]}] ", "]\");" \
            "$pad  \}"
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc mercs::liberty::cell_group {cell corner_name header ccs sample} {
    set definition [dict get $mercs::cells $cell]
    set result [dict get $mercs::results $corner_name $cell]
    set time_scale [dict get $header time_scale]
    set load_scale [dict get $header load_scale]
    lassign [mercs::delay_template $header] slews loads template
    set area [mercs::kit::cell_area [dict get $definition lef] $cell]

    set clock_gate [expr {[dict exists $definition clock_gate] ? [dict get $definition clock_gate] : ""}]
    set gate_roles [dict create]
    if {$clock_gate ne ""} {
        dict for {role pin} $clock_gate {
            if {$role ne "type"} {
                dict set gate_roles $pin $role
            }
        }
    }
    set lines [list \
        "  cell ($cell) \{" \
        "    area : [number $area];" \
        "    pg_pin (VDD) \{" \
        "      pg_type : primary_power;" \
        "      voltage_name : \"VDD\";" \
        "    \}" \
        "    pg_pin (VSS) \{" \
        "      pg_type : primary_ground;" \
        "      voltage_name : \"VSS\";" \
        "    \}"]
    if {[dict exists $result leakage]} {
        set states [dict get $result leakage]
        set scale [power_scale $header]
        set total 0.0
        foreach state $states {
            set total [expr {$total + [dict get $state power]}]
        }
        lappend lines "    cell_leakage_power : [number [expr {$total / [llength $states] / $scale}]];"
        foreach state $states {
            lappend lines \
                "    leakage_power () \{" \
                "      when : \"[dict get $state when]\";" \
                "      value : [number [expr {[dict get $state power] / $scale}]];" \
                "    \}"
        }
    }
    if {$clock_gate ne ""} {
        set lines [linsert $lines 2 "    clock_gating_integrated_cell : [dict get $clock_gate type];"]
    }
    set ff [dict get $definition ff]
    if {$ff ne ""} {
        set kind [expr {[dict exists $ff kind] ? [dict get $ff kind] : "ff"}]
        lappend lines "    $kind ([join [dict get $ff variables] ,]) \{"
        foreach name {clear clear_preset_var1 clear_preset_var2 clocked_on next_state preset} {
            if {![dict exists $ff $name] || [dict get $ff $name] eq ""} {
                continue
            }
            if {$kind eq "latch" && $name in {clocked_on next_state}} {
                lappend lines "      [dict get {clocked_on enable next_state data_in} $name] : \"[dict get $ff $name]\";"
                continue
            }
            if {$name in {clear_preset_var1 clear_preset_var2}} {
                lappend lines "      $name : [dict get $ff $name];"
            } else {
                lappend lines "      $name : \"[dict get $ff $name]\";"
            }
        }
        lappend lines "    \}"
    }
    foreach pin [dict get $definition pins] {
        lappend lines "    pin ($pin) \{"
        if {[dict exists $gate_roles $pin]} {
            lappend lines "      clock_gate_[dict get $gate_roles $pin]_pin : true;"
        }
        if {$pin in [dict get $definition inputs]} {
            lappend lines "      direction : input;"
            if {$pin in [dict get $definition clocks]} {
                lappend lines "      clock : true;"
            }
            lappend lines \
                "      related_power_pin : VDD;" \
                "      related_ground_pin : VSS;"
            if {[dict exists $result pins $pin]} {
                set rise [dict get $result pins $pin rise]
                set fall [dict get $result pins $pin fall]
                lappend lines \
                    "      capacitance : [number [expr {max($rise, $fall) / $load_scale}]];" \
                    "      rise_capacitance : [number [expr {$rise / $load_scale}]];" \
                    "      fall_capacitance : [number [expr {$fall / $load_scale}]];"
                if {$ccs} {
                    if {![dict exists $result pins $pin receiver]} {
                        mercs::mercs_error 605 "write_liberty: $cell pin $pin has no receiver capacitance for -ccs"
                    }
                    lappend lines [receiver_capacitance 6 $slews [dict get $result pins $pin receiver] $load_scale]
                }
            }
            lappend lines "      max_transition : [number [lindex $slews end]];"
        } else {
            lappend lines \
                "      direction : output;" \
                "      function : \"[dict get $definition function $pin]\";" \
                "      related_power_pin : VDD;" \
                "      related_ground_pin : VSS;" \
                "      max_capacitance : [number [lindex $loads end]];"
            foreach arc $mercs::arcs {
                if {[dict get $arc cell] ne $cell || [dict get $arc to] ne $pin
                        || ![dict exists $result arcs]} {
                    continue
                }
                set names [list]
                foreach name [dict keys [dict get $result arcs]] {
                    if {$name eq [dict get $arc name] || [string first "[dict get $arc name]~" $name] == 0} {
                        lappend names $name
                    }
                }
                foreach name [lsort -dictionary $names] {
                    set tables [dict get $result arcs $name]
                    set when [expr {[dict exists $tables when] ? [dict get $tables when] : [dict get $arc when]}]
                    lappend lines \
                        "      timing () \{" \
                        "        related_pin : \"[dict get $arc from]\";"
                    if {[dict get $arc sense] ne ""} {
                        lappend lines "        timing_sense : [dict get $arc sense];"
                    }
                    lappend lines "        timing_type : [dict get $arc type];"
                    if {$when ne ""} {
                        lappend lines "        when : \"$when\";"
                    }
                    foreach group {cell_rise rise_transition cell_fall fall_transition} {
                        if {[dict exists $tables $group]} {
                            lappend lines [table 8 $group $template $slews $loads [dict get $tables $group] $time_scale]
                        }
                    }
                    foreach group {output_current_rise output_current_fall} {
                        set edge [string range $group 15 end]
                        if {!$ccs || ![dict exists $tables cell_$edge]} {
                            continue
                        }
                        if {![dict exists $tables $group]} {
                            mercs::mercs_error 605 "write_liberty: $cell $name has no $group for -ccs"
                        }
                        lappend lines [output_current 8 $group $slews $loads [dict get $tables $group] $header $sample]
                    }
                    lappend lines "      \}"
                }
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return "[join $lines \n]\n"
}

# READING
# A written library is read back with the header parser's tokenizer. Groups
# are {group NAME ARGS BODY}, attributes {simple NAME VALUE} and complex
# attributes {complex NAME ARGS}.

proc mercs::liberty::read_library {filename} {
    set text [mercs::kit::read_file $filename]
    set tokens [mercs::kit::tokenize $text $filename]
    lassign [mercs::kit::parse_statements $tokens 0 $filename 0] statements index how
    if {$how ne "end" || [llength $statements] != 1 || [lindex $statements 0 1] ne "library"} {
        mercs::mercs_error 620 "$filename does not hold one closed library group"
    }
    return [lindex $statements 0]
}

# The groups named `name` directly in a body, optionally with the first
# argument `argument`.
proc mercs::liberty::groups {body name {argument ""}} {
    set found [list]
    foreach statement $body {
        lassign $statement kind statement_name arguments
        if {$kind eq "group" && $statement_name eq $name
                && ($argument eq "" || [lindex $arguments 0] eq $argument)} {
            lappend found $statement
        }
    }
    return $found
}

proc mercs::liberty::group {body name {argument ""}} {
    set found [groups $body $name $argument]
    if {[llength $found] != 1} {
        mercs::mercs_error 621 "[llength $found] groups $name ($argument) where one belongs"
    }
    return [lindex $found 0]
}

proc mercs::liberty::body {group} {
    return [lindex $group 3]
}

# Numbers of a complex attribute such as index_1 ("5, 10") or a values list,
# one list per quoted row.
proc mercs::liberty::numbers {body name} {
    foreach statement $body {
        lassign $statement kind statement_name arguments
        if {$kind ne "complex" || $statement_name ne $name} {
            continue
        }
        set rows [list]
        foreach argument $arguments {
            set row [list]
            foreach word [split $argument ,] {
                set word [string trim $word]
                if {![string is double -strict $word]} {
                    mercs::mercs_error 622 "$name holds '$word', not a number"
                }
                lappend row $word
            }
            lappend rows $row
        }
        return $rows
    }
    mercs::mercs_error 623 "no $name where one belongs"
}

# TABLES WITHOUT `when`
# Where an arc is also written once per group of side states with a `when`,
# its timing group without `when` must give the delay of the slowest group
# at every grid point, within the specification's 5% or 2 ps. Where its
# delay is a group's, its transition and CCS vector there must be that
# group's too.

namespace eval mercs::liberty {
    variable when_fraction 0.05
    variable when_floor 2e-12
}

# An NLDM table of a timing body as mercs::replay::table reads it, or ""
# where the body has none.
proc mercs::liberty::optional_table {reader timing_body name where} {
    if {![llength [groups $timing_body $name]]} {
        return ""
    }
    if {[catch {mercs::replay::table $reader $timing_body $name} table options]} {
        return -options $options "$table, in $where"
    }
    return $table
}

# The CCS vectors of a timing body's output_current group by their slew and
# load in seconds and farads, each as its parsed body.
proc mercs::liberty::vectors {header timing_body name} {
    set by_point [dict create]
    foreach current [groups $timing_body $name] {
        foreach vector [groups [body $current] vector] {
            set vector_body [body $vector]
            set point [list [expr {[lindex [numbers $vector_body index_1] 0 0] * [dict get $header time_scale]}] \
                [expr {[lindex [numbers $vector_body index_2] 0 0] * [dict get $header load_scale]}]]
            dict set by_point $point $vector_body
        }
    }
    return $by_point
}

# Checks every arc of a written library that has `when` groups. Returns the
# count of such arcs, of the grid points compared, and the misses, one line
# each.
proc mercs::liberty::check_unconditional {filename} {
    variable when_fraction
    variable when_floor
    set library [read_library $filename]
    set header [mercs::kit::parse_header $filename]
    set reader [dict create header $header]
    set arcs 0
    set points 0
    set misses [list]
    foreach cell [groups [body $library] cell] {
        foreach pin [groups [body $cell] pin] {

            # timings by related pin, type and sense
            set by_arc [dict create]
            foreach timing [groups [body $pin] timing] {
                set timing_body [body $timing]
                set key [lmap name {related_pin timing_type timing_sense} {mercs::kit::attribute $timing_body $name}]
                dict lappend by_arc $key [list [mercs::kit::attribute $timing_body when] $timing_body]
            }
            dict for {key timings} $by_arc {
                set where "[lindex $cell 2 0] [lindex $pin 2 0] from [join [lsearch -all -inline -not $key {}] " "]"
                set bases [lmap timing $timings {expr {[lindex $timing 0] eq "" ? [lindex $timing 1] : [continue]}}]
                set conditioned [lmap timing $timings {expr {[lindex $timing 0] ne "" ? $timing : [continue]}}]
                if {![llength $conditioned]} {
                    continue
                }
                incr arcs
                if {[llength $bases] != 1} {
                    lappend misses "$where: [llength $bases] timing groups without `when` beside [llength $conditioned] with one"
                    continue
                }
                set base [lindex $bases 0]
                foreach edge {rise fall} {
                    set delay [optional_table $reader $base cell_$edge $where]
                    set group_delays [lmap timing $conditioned {optional_table $reader [lindex $timing 1] cell_$edge "$where when [lindex $timing 0]"}]
                    if {$delay eq ""} {
                        if {[llength [lsearch -all -inline -not $group_delays {}]]} {
                            lappend misses "$where: cell_$edge in a `when` group but not in the table without `when`"
                        }
                        continue
                    }
                    set slews [dict get $delay slews]
                    set loads [dict get $delay loads]
                    set rows [dict get $delay values]
                    set transition [optional_table $reader $base ${edge}_transition $where]
                    set vectors [vectors $header $base output_current_$edge]
                    set groups [list]
                    foreach timing $conditioned group_delay $group_delays {
                        lassign $timing when timing_body
                        if {$group_delay eq ""} {
                            lappend misses "$where: cell_$edge in the table without `when` but not in `when` \"$when\""
                            continue
                        }
                        if {[dict get $group_delay slews] ne $slews || [dict get $group_delay loads] ne $loads} {
                            lappend misses "$where: cell_$edge of `when` \"$when\" has another grid than the table without `when`"
                            continue
                        }
                        lappend groups [dict create when $when delays [dict get $group_delay values] \
                            transition [optional_table $reader $timing_body ${edge}_transition "$where when $when"] \
                            vectors [vectors $header $timing_body output_current_$edge]]
                    }
                    if {![llength $groups]} {
                        continue
                    }

                    # every grid point against the largest group there
                    for {set slew_index 0} {$slew_index < [llength $slews]} {incr slew_index} {
                        for {set load_index 0} {$load_index < [llength $loads]} {incr load_index} {
                            set slew [lindex $slews $slew_index]
                            set load [lindex $loads $load_index]
                            set value [lindex $rows $slew_index $load_index]
                            incr points
                            set at [format "%s cell_%s at %.6g ps, %.6g fF" $where $edge [expr {$slew * 1e12}] [expr {$load * 1e15}]]
                            set largest ""
                            foreach group $groups {
                                set group_value [lindex [dict get $group delays] $slew_index $load_index]
                                if {$largest eq "" || $group_value > [dict get $largest value]} {
                                    set largest [dict create value $group_value when [dict get $group when]]
                                }
                            }
                            set bound [expr {max($when_fraction * [dict get $largest value], $when_floor)}]
                            if {abs($value - [dict get $largest value]) > $bound} {
                                lappend misses [format "%s: %.6g ps without `when` against %.6g ps in \"%s\", bound %.4g ps" \
                                    $at [expr {$value * 1e12}] [expr {[dict get $largest value] * 1e12}] \
                                    [dict get $largest when] [expr {$bound * 1e12}]]
                                continue
                            }

                            # a delay taken from a group takes its transition and vector too
                            set same [lmap group $groups {
                                expr {[lindex [dict get $group delays] $slew_index $load_index] == $value ? $group : [continue]}
                            }]
                            if {![llength $same]} {
                                continue
                            }
                            if {$transition ne ""} {
                                set own [lindex [dict get $transition values] $slew_index $load_index]
                                set same [lmap group $same {
                                    set table [dict get $group transition]
                                    expr {$table ne "" && [lindex [dict get $table values] $slew_index $load_index] == $own ? $group : [continue]}
                                }]
                                if {![llength $same]} {
                                    lappend misses [format "%s: the transition %.6g ps without `when` is not that of a `when` group with the same delay" \
                                        $at [expr {$own * 1e12}]]
                                    continue
                                }
                            }
                            if {[dict exists $vectors [list $slew $load]]} {
                                set own [dict get $vectors [list $slew $load]]
                                set same [lmap group $same {
                                    set group_vectors [dict get $group vectors]
                                    expr {[dict exists $group_vectors [list $slew $load]]
                                        && [dict get $group_vectors [list $slew $load]] eq $own ? $group : [continue]}
                                }]
                                if {![llength $same]} {
                                    lappend misses "$at: the CCS vector without `when` is not that of a `when` group with the same delay and transition"
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    return [dict create arcs $arcs points $points misses $misses]
}
