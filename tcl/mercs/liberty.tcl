namespace eval mercs::liberty {}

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
    if {[dict exists $flags -ccs]} {
        mercs_error 602 "write_liberty: CCS tables are not built yet"
    }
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

    set text [liberty::library_header $library $corner_name $corner $header]
    foreach cell $names {
        append text [liberty::cell_group $cell $corner_name $header]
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

proc mercs::liberty::library_header {library corner_name corner header} {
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

proc mercs::liberty::cell_group {cell corner_name header} {
    set definition [dict get $mercs::cells $cell]
    set result [dict get $mercs::results $corner_name $cell]
    set time_scale [dict get $header time_scale]
    set load_scale [dict get $header load_scale]
    lassign [mercs::delay_template $header] slews loads template
    set area [mercs::kit::cell_area [dict get $definition lef] $cell]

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
    set ff [dict get $definition ff]
    if {$ff ne ""} {
        lappend lines \
            "    ff ([join [dict get $ff variables] ,]) \{" \
            "      clocked_on : \"[dict get $ff clocked_on]\";" \
            "      next_state : \"[dict get $ff next_state]\";" \
            "    \}"
    }
    foreach pin [dict get $definition pins] {
        lappend lines "    pin ($pin) \{"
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
                        || ![dict exists $result arcs [dict get $arc name]]} {
                    continue
                }
                set tables [dict get $result arcs [dict get $arc name]]
                lappend lines \
                    "      timing () \{" \
                    "        related_pin : \"[dict get $arc from]\";"
                if {[dict get $arc sense] ne ""} {
                    lappend lines "        timing_sense : [dict get $arc sense];"
                }
                lappend lines "        timing_type : [dict get $arc type];"
                if {[dict get $arc when] ne ""} {
                    lappend lines "        when : \"[dict get $arc when]\";"
                }
                foreach group {cell_rise rise_transition cell_fall fall_transition} {
                    if {[dict exists $tables $group]} {
                        lappend lines [table 8 $group $template $slews $loads [dict get $tables $group] $time_scale]
                    }
                }
                lappend lines "      \}"
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return "[join $lines \n]\n"
}
