namespace eval mercs::kit {
    variable netlist_cache [dict create]
    variable current_units {a 1 ma 1e-3 ua 1e-6 na 1e-9}
    variable power_units {w 1 mw 1e-3 uw 1e-6 nw 1e-9 pw 1e-12 fw 1e-15}
}

# LIBERTY HEADER

mercs::define_cmd_args read_kit_header {-name header_name filename}

proc mercs::read_kit_header {args} {
    variable headers
    parse_key_args read_kit_header args keys {-name}
    check_argc read_kit_header $args 1
    require_keys read_kit_header $keys {-name}
    set header [kit::parse_header [lindex $args 0]]
    dict set headers [dict get $keys -name] $header
    return [dict get $keys -name]
}

proc mercs::kit::read_file {filename} {
    if {![file readable $filename]} {
        mercs::mercs_error 201 "cannot read $filename"
    }
    set channel [open $filename r]
    set text [read $channel]
    close $channel
    return $text
}

# Keeps the text up to the first cell group; no table below it is read.
proc mercs::kit::header_text {filename} {
    set text [read_file $filename]
    if {[regexp -indices -lineanchor {^\s*cell\s*\(} $text found]} {
        return [list [string range $text 0 [lindex $found 0]-1] 1]
    }
    return [list $text 0]
}

proc mercs::kit::tokenize {text filename} {
    set text [string map [list "\\\r\n" " " "\\\n" " "] $text]
    set tokens [list]
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {[string is space $char]} {
            incr i
        } elseif {$char eq "/" && [string index $text $i+1] eq "*"} {
            set close [string first "*/" $text $i+2]
            if {$close < 0} {
                mercs::mercs_error 202 "$filename: comment not closed"
            }
            set i [expr {$close + 2}]
        } elseif {$char eq "\""} {
            set close [string first "\"" $text $i+1]
            if {$close < 0} {
                mercs::mercs_error 203 "$filename: string not closed"
            }
            lappend tokens [list string [string range $text $i+1 $close-1]]
            set i [expr {$close + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $char]
            incr i
        } else {
            regexp -start $i {[^\s()\{\}:;,"]+} $text word
            lappend tokens [list word $word]
            incr i [string length $word]
        }
    }
    return $tokens
}

# Parses statements into a list of {simple NAME VALUE}, {complex NAME ARGS}
# and {group NAME ARGS BODY}. Returns the list and the index after it.
proc mercs::kit::parse_statements {tokens index filename open_ok} {
    set statements [list]
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] kind name
        if {$kind eq "punct" && $name eq "\}"} {
            return [list $statements [expr {$index + 1}] closed]
        }
        if {$kind ne "word"} {
            mercs::mercs_error 204 "$filename: unexpected '$name' where a name belongs"
        }
        lassign [lindex $tokens $index+1] next_kind next
        if {$next eq ":"} {
            lassign [lindex $tokens $index+2] value_kind value
            lassign [lindex $tokens $index+3] end_kind end
            if {$value_kind ni {word string} || $end ne ";"} {
                mercs::mercs_error 205 "$filename: attribute $name is not closed by ';'"
            }
            lappend statements [list simple $name $value]
            incr index 4
        } elseif {$next eq "("} {
            set arguments [list]
            incr index 2
            while {1} {
                if {$index >= $count} {
                    mercs::mercs_error 206 "$filename: $name ( is not closed"
                }
                lassign [lindex $tokens $index] arg_kind arg
                incr index
                if {$arg_kind eq "punct" && $arg eq ")"} {
                    break
                } elseif {$arg_kind eq "punct" && $arg eq ","} {
                    continue
                } elseif {$arg_kind eq "punct"} {
                    mercs::mercs_error 207 "$filename: unexpected '$arg' in $name ( )"
                }
                lappend arguments $arg
            }
            lassign [lindex $tokens $index] after_kind after
            if {$after eq ";"} {
                lappend statements [list complex $name $arguments]
                incr index
            } elseif {$after eq "\{"} {
                lassign [parse_statements $tokens [expr {$index + 1}] $filename $open_ok] body index how
                if {$how ne "closed"} {
                    if {$open_ok && $name eq "library"} {
                        lappend statements [list group $name $arguments $body]
                        return [list $statements $index open]
                    }
                    mercs::mercs_error 208 "$filename: group $name ($arguments) is not closed"
                }
                lappend statements [list group $name $arguments $body]
            } elseif {$after eq ""} {
                mercs::mercs_error 209 "$filename: file ends after $name ($arguments)"
            } else {
                mercs::mercs_error 210 "$filename: unexpected '$after' after $name ($arguments)"
            }
        } else {
            mercs::mercs_error 211 "$filename: unexpected '$next' after $name"
        }
    }
    return [list $statements $index end]
}

proc mercs::kit::attribute {body name} {
    foreach statement $body {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

proc mercs::kit::unit_scale {filename name text table} {
    if {![regexp {^([0-9.]+)\s*([A-Za-z]+)$} $text -> number unit]
            || ![dict exists $table [string tolower $unit]]} {
        mercs::mercs_error 212 "$filename: $name '$text' is not a unit mercs knows"
    }
    return [expr {$number * [dict get $table [string tolower $unit]]}]
}

proc mercs::kit::parse_header {filename} {
    lassign [header_text $filename] text cut
    set tokens [tokenize $text $filename]
    lassign [parse_statements $tokens 0 $filename $cut] statements index how
    if {$how eq "open" && !$cut} {
        mercs::mercs_error 213 "$filename: library group is not closed"
    }
    set library ""
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq "library"} {
            set library $statement
        }
    }
    if {$library eq ""} {
        mercs::mercs_error 214 "$filename: no library group"
    }
    lassign $library - - library_args body

    set header [dict create file [file normalize $filename] library [lindex $library_args 0]]

    # UNITS
    set time_text [attribute $body time_unit]
    set voltage_text [attribute $body voltage_unit]
    dict set header time_unit $time_text
    dict set header time_scale [unit_scale $filename time_unit $time_text {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12}]
    dict set header voltage_unit $voltage_text
    dict set header voltage_scale [unit_scale $filename voltage_unit $voltage_text {v 1 mv 1e-3}]
    set load_unit ""
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "capacitive_load_unit"} {
            set load_unit [lindex $statement 2]
        }
    }
    if {[llength $load_unit] != 2} {
        mercs::mercs_error 215 "$filename: capacitive_load_unit is missing"
    }
    dict set header load_unit $load_unit
    dict set header load_scale [unit_scale $filename capacitive_load_unit [join $load_unit ""] {ff 1e-15 pf 1e-12}]
    foreach name {current_unit leakage_power_unit pulling_resistance_unit} {
        dict set header $name [attribute $body $name]
    }

    # THRESHOLDS
    set thresholds [dict create]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
                  output_threshold_pct_rise output_threshold_pct_fall
                  slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                  slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        set value [attribute $body $name]
        if {$value eq ""} {
            mercs::mercs_error 216 "$filename: $name is missing"
        }
        if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
            mercs::mercs_error 217 "$filename: $name '$value' is not a percentage between 0 and 100"
        }
        dict set thresholds $name $value
    }
    foreach edge {rise fall} {
        if {[dict get $thresholds slew_lower_threshold_pct_$edge] >= [dict get $thresholds slew_upper_threshold_pct_$edge]} {
            mercs::mercs_error 218 "$filename: slew thresholds for $edge are not lower below upper"
        }
    }
    dict set header thresholds $thresholds
    set derate [attribute $body slew_derate_from_library]
    if {$derate eq ""} {
        set derate 1.0
    } elseif {![string is double -strict $derate] || $derate <= 0 || $derate > 1} {
        mercs::mercs_error 219 "$filename: slew_derate_from_library '$derate' is not in (0, 1]"
    }
    dict set header slew_derate $derate

    # NOMINAL CONDITIONS
    foreach name {nom_process nom_temperature nom_voltage} {
        set value [attribute $body $name]
        if {![string is double -strict $value]} {
            mercs::mercs_error 220 "$filename: $name '$value' is not a number"
        }
        dict set header $name $value
    }

    # TEMPLATES
    set templates [dict create]
    foreach statement $body {
        lassign $statement kind name arguments group_body
        if {$kind ne "group" || $name ni {lu_table_template power_lut_template}} {
            continue
        }
        set template [dict create kind $name variables {} indices {}]
        foreach item $group_body {
            lassign $item item_kind item_name item_value
            if {$item_kind eq "simple" && [string match variable_* $item_name]} {
                dict lappend template variables $item_value
            } elseif {$item_kind eq "complex" && [string match index_* $item_name]} {
                set points [list]
                foreach point [split [join $item_value ,] ,] {
                    set point [string trim $point]
                    if {![string is double -strict $point]} {
                        mercs::mercs_error 221 "$filename: template [lindex $arguments 0] has index point '$point'"
                    }
                    lappend points $point
                }
                dict lappend template indices $points
            }
        }
        dict set templates [lindex $arguments 0] $template
    }
    if {![dict size [dict filter $templates script {name template} {
            expr {[dict get $template kind] eq "lu_table_template"}}]]} {
        mercs::mercs_error 222 "$filename: no lu_table_template"
    }
    dict set header templates $templates
    return $header
}

# EXTRACTED NETLIST
# Takes a cell's subcircuit and its PM_ parasitic subcircuits from the kit's
# extracted netlist. M devices become N devices for the OSDI BSIM-CMG model,
# and W= and the $ tails go, because BSIM-CMG sizes by nfin. Every R and C
# stays.

proc mercs::kit::netlist_lines {filename} {
    variable netlist_cache
    if {[dict exists $netlist_cache $filename]} {
        return [dict get $netlist_cache $filename]
    }
    set lines [list]
    foreach line [split [read_file $filename] \n] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    dict set netlist_cache $filename $lines
    return $lines
}

proc mercs::kit::convert_line {line} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        return $line
    }
    set words [list]
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string index $word 0] eq "\$"} {
            continue
        }
        if {[string match -nocase w=* $word] && [string match -nocase m* $line]} {
            continue
        }
        lappend words $word
    }
    set line [join $words " "]
    if {[string match -nocase m* $line]} {
        set line "N[string range $line 1 end]"
    }
    return $line
}

# Returns a dict with the converted text and the cell's port order.
proc mercs::kit::cell_netlist {filename cell} {
    set output [list "* $cell from [file tail $filename], converted by mercs"]
    set ports ""
    set inside ""
    foreach line [netlist_lines $filename] {
        if {$inside eq ""} {
            if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
                if {$name eq $cell} {
                    set inside cell
                    set ports [regexp -all -inline {\S+} $rest]
                } elseif {[string match "PM_$cell%*" $name]} {
                    set inside parasitic
                }
                if {$inside ne ""} {
                    lappend output [convert_line $line]
                }
            }
            continue
        }
        lappend output [convert_line $line]
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside ""
            lappend output ""
        }
    }
    if {$ports eq ""} {
        mercs::mercs_error 230 "cell $cell is not in [file tail $filename]"
    }
    if {$inside ne ""} {
        mercs::mercs_error 231 "subcircuit in [file tail $filename] is not closed by .ends"
    }
    return [dict create text [join $output \n] ports $ports]
}

# LEF
proc mercs::kit::cell_area {filename cell} {
    set text [read_file $filename]
    set start [string first "MACRO $cell\n" $text]
    set end [string first "END $cell\n" $text $start]
    if {$start < 0 || $end < 0} {
        mercs::mercs_error 232 "cell $cell is not in [file tail $filename]"
    }
    set macro [string range $text $start $end]
    if {![regexp {\sSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]} {
        mercs::mercs_error 234 "cell $cell has no SIZE in [file tail $filename]"
    }
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        mercs::mercs_error 233 "cell $cell has a garbled SIZE in [file tail $filename]"
    }
    return [expr {$width * $height}]
}
