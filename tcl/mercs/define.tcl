namespace eval mercs {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    variable kit_netlist [file join $pdk_root asap7 netlist asap7sc7p5t_28_R.sp]
    variable kit_lef [file join $flow_home platforms asap7 lef asap7sc7p5t_28_R_1x_220121a.lef]
    variable kit_osdi [file join $pdk_root asap7 models osdi bsimcmg.osdi]

    # timing_type: output edges it allows
    variable type_edges {
        rising_edge {rise fall}
        falling_edge {rise fall}
        combinational {rise fall}
        combinational_rise rise
        combinational_fall fall
        preset rise
        clear fall
    }
}

# CORNERS

mercs::define_cmd_args define_corner {corner_name -process process -voltage volts \
    -temperature celsius -header header_name [-models model_file]}

proc mercs::define_corner {args} {
    variable corners
    variable headers
    variable pdk_root
    parse_key_args define_corner args keys {-process -voltage -temperature -header -models}
    check_argc define_corner $args 1
    require_keys define_corner $keys {-process -voltage -temperature -header}
    set name [lindex $args 0]
    set process [string tolower [dict get $keys -process]]
    if {$process ni {tt ss ff}} {
        mercs_error 301 "define_corner: process '$process' is not tt, ss or ff"
    }
    set header [dict get $keys -header]
    if {![dict exists $headers $header]} {
        mercs_error 302 "define_corner: no header named '$header'; read it with read_kit_header"
    }
    if {[dict exists $keys -models]} {
        set models [dict get $keys -models]
    } else {
        set models [file join $pdk_root asap7 models ngspice 7nm_[string toupper $process].pm]
    }
    dict set corners $name [dict create \
        process $process \
        voltage [check_number define_corner -voltage [dict get $keys -voltage] 0.1 5] \
        temperature [check_number define_corner -temperature [dict get $keys -temperature] -273 300] \
        header $header models $models]
    return $name
}

# TEMPLATES
# A grid the kit names may only gain points; a new grid copies the variables
# of the one named by -like.

mercs::define_cmd_args define_template {template_name -header header_name \
    [-like template_name] [-index_1 points] [-index_2 points]}

proc mercs::define_template {args} {
    variable headers
    parse_key_args define_template args keys {-header -like -index_1 -index_2}
    check_argc define_template $args 1
    require_keys define_template $keys {-header}
    set name [lindex $args 0]
    set header_name [dict get $keys -header]
    if {![dict exists $headers $header_name]} {
        mercs_error 310 "define_template: no header named '$header_name'"
    }
    set templates [dict get $headers $header_name templates]
    if {[dict exists $templates $name]} {
        set template [dict get $templates $name]
    } elseif {[dict exists $keys -like] && [dict exists $templates [dict get $keys -like]]} {
        set template [dict get $templates [dict get $keys -like]]
        dict set template indices [lrepeat [llength [dict get $template indices]] {}]
    } else {
        mercs_error 311 "define_template: $name is not in the header; give -like with a template it holds"
    }
    set indices [dict get $template indices]
    foreach position {1 2} {
        if {![dict exists $keys -index_$position]} {
            continue
        }
        if {$position > [llength $indices]} {
            mercs_error 312 "define_template: $name has no index_$position"
        }
        set points [lindex $indices $position-1]
        foreach point [dict get $keys -index_$position] {
            check_number define_template -index_$position $point 0
            lappend points $point
        }
        lset indices $position-1 [lsort -real -unique $points]
    }
    dict set template indices $indices
    dict set headers $header_name templates $name $template
    return $name
}

# CELLS

mercs::define_cmd_args define_cell {cell_name -pins pins [-clock pin] \
    [-ff {state state_bar}] [-clocked_on expr] [-next_state expr] \
    -function {pin expr ...} [-pin_states {pin {pin value ...} ...}] \
    [-netlist file] [-lef file]}

proc mercs::define_cell {args} {
    variable cells
    variable kit_netlist
    variable kit_lef
    parse_key_args define_cell args keys {-pins -clock -ff -clocked_on -next_state \
        -function -pin_states -netlist -lef}
    check_argc define_cell $args 1
    require_keys define_cell $keys {-pins -function}
    set name [lindex $args 0]
    set pins [dict get $keys -pins]
    set function [dict get $keys -function]
    if {[llength $function] % 2} {
        mercs_error 320 "define_cell $name: -function needs pin and expression pairs"
    }
    set outputs [dict keys $function]
    foreach pin $outputs {
        if {$pin ni $pins} {
            mercs_error 321 "define_cell $name: function pin $pin is not in -pins"
        }
    }
    set inputs [list]
    foreach pin $pins {
        if {$pin ni $outputs} {
            lappend inputs $pin
        }
    }
    set clocks [list]
    if {[dict exists $keys -clock]} {
        set clocks [dict get $keys -clock]
        foreach pin $clocks {
            if {$pin ni $inputs} {
                mercs_error 322 "define_cell $name: clock $pin is not an input"
            }
        }
    }
    set ff ""
    if {[dict exists $keys -ff]} {
        require_keys define_cell $keys {-clocked_on -next_state}
        if {[llength [dict get $keys -ff]] != 2} {
            mercs_error 323 "define_cell $name: -ff needs the state and its complement"
        }
        set ff [dict create variables [dict get $keys -ff] \
            clocked_on [dict get $keys -clocked_on] next_state [dict get $keys -next_state]]
    }
    set pin_states [dict create]
    if {[dict exists $keys -pin_states]} {
        set pin_states [dict get $keys -pin_states]
    }
    foreach pin $inputs {
        set state [dict create]
        foreach other $inputs {
            if {$other ne $pin} {
                dict set state $other 0
            }
        }
        if {[dict exists $pin_states $pin]} {
            dict for {other value} [dict get $pin_states $pin] {
                if {$other ni $inputs || $other eq $pin || $value ni {0 1}} {
                    mercs_error 324 "define_cell $name: -pin_states of $pin sets $other to '$value'"
                }
                dict set state $other $value
            }
        }
        dict set pin_states $pin $state
    }
    dict set cells $name [dict create \
        pins $pins inputs $inputs outputs $outputs clocks $clocks \
        ff $ff function $function pin_states $pin_states \
        netlist [expr {[dict exists $keys -netlist] ? [dict get $keys -netlist] : $kit_netlist}] \
        lef [expr {[dict exists $keys -lef] ? [dict get $keys -lef] : $kit_lef}]]
    return $name
}

# ARCS

mercs::define_cmd_args define_arc {cell_name -from pin -to pin -type timing_type \
    [-sense timing_sense] [-when expr] [-optional]}

proc mercs::define_arc {args} {
    variable cells
    variable arcs
    variable type_edges
    parse_key_args define_arc args keys {-from -to -type -sense -when} flags {-optional}
    check_argc define_arc $args 1
    require_keys define_arc $keys {-from -to -type}
    set cell [lindex $args 0]
    if {![dict exists $cells $cell]} {
        mercs_error 330 "define_arc: no cell named $cell; define it with define_cell"
    }
    set from [dict get $keys -from]
    set to [dict get $keys -to]
    set type [dict get $keys -type]
    if {$from ni [dict get $cells $cell inputs]} {
        mercs_error 331 "define_arc $cell: -from $from is not an input"
    }
    if {$to ni [dict get $cells $cell outputs]} {
        mercs_error 332 "define_arc $cell: -to $to is not an output"
    }
    if {![dict exists $type_edges $type]} {
        mercs_error 333 "define_arc $cell: timing_type $type is not one of [dict keys $type_edges]"
    }
    set sense [expr {[dict exists $keys -sense] ? [dict get $keys -sense] : ""}]
    if {$sense eq "" && $type in {rising_edge falling_edge}} {
        set sense non_unate
    }
    set when [expr {[dict exists $keys -when] ? [dict get $keys -when] : ""}]
    set arc [dict create cell $cell from $from to $to type $type sense $sense when $when \
        edges [dict get $type_edges $type] required [expr {![dict exists $flags -optional]}]]
    dict set arc name "$from-$to[expr {$when eq "" ? "" : "-[string map {! n " " "" * _ & _ ( "" ) ""} $when]"}]"
    lappend arcs $arc
    return [dict get $arc name]
}

# BOOLEAN FUNCTIONS
# Liberty expressions over 0 and 1: ! and ' negate, * & and a space are and,
# + | are or, ^ is xor.

proc mercs::evaluate {expression values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'*&+|^()]} $expression]
    set stripped [regsub -all {[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'*&+|^()\s]} $expression ""]
    if {$stripped ne ""} {
        mercs_error 340 "function '$expression' holds '$stripped'"
    }
    set output ""
    set previous operator
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                mercs_error 341 "function '$expression' names $token, which has no value"
            }
            set token [dict get $values $token]
        }
        switch -- $token {
            ! { set item "!"; set kind prefix }
            ' { set output "(!($output))"; set previous operand; continue }
            * - & { set item "&"; set kind operator }
            + - | { set item "|"; set kind operator }
            ^ { set item "^"; set kind operator }
            ( { set item "("; set kind prefix }
            ) { set item ")"; set kind operand }
            default { set item $token; set kind operand }
        }
        if {$previous eq "operand" && $kind in {prefix operand} && $item ne ")"} {
            append output "&"
        }
        if {$token eq "'" } {
            continue
        }
        append output $item
        set previous [expr {$kind eq "prefix" ? "operator" : $kind}]
    }
    if {[catch {expr "$output"} value]} {
        mercs_error 342 "function '$expression' cannot be evaluated"
    }
    return [expr {$value ? 1 : 0}]
}

# Returns the input assignments (of inputs other than the related pin) that
# leave the output at each value after an active edge, filtered by `when`.
proc mercs::edge_states {cell arc} {
    variable cells
    set definition [dict get $cells $cell]
    set ff [dict get $definition ff]
    if {$ff eq ""} {
        mercs_error 350 "$cell has no -ff group for a [dict get $arc type] arc"
    }
    lassign [dict get $ff variables] state state_bar
    set others [list]
    foreach pin [dict get $definition inputs] {
        if {$pin ne [dict get $arc from]} {
            lappend others $pin
        }
    }
    set states [dict create 0 {} 1 {}]
    set count [llength $others]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set values [lindex $others $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        set next [evaluate [dict get $ff next_state] $values]
        set full [dict merge $values [dict create $state $next $state_bar [expr {!$next}] [dict get $arc from] 0]]
        set output [evaluate [dict get $definition function [dict get $arc to]] $full]
        if {[dict get $arc when] ne "" && ![evaluate [dict get $arc when] $full]} {
            continue
        }
        dict lappend states $output $values
    }
    return $states
}
