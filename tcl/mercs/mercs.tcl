package require Tcl 8.6

namespace eval mercs {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
    variable cmd_args [dict create]

    variable exit_code 0
    variable script ""

    namespace export read_kit_header define_corner define_template define_cell \
        define_arc characterize load_results write_liberty replay_ccs
}

# COMMAND ARGUMENTS
# Declared and parsed the way OpenSTA declares its commands: one spec per
# command, keys that take a value, flags that do not, and numbered errors.

proc mercs::define_cmd_args {cmd spec} {
    variable cmd_args
    dict set cmd_args $cmd $spec
}

proc mercs::cmd_usage {cmd} {
    variable cmd_args
    if {[dict exists $cmd_args $cmd]} {
        return "$cmd [dict get $cmd_args $cmd]"
    }
    return $cmd
}

proc mercs::mercs_error {id message} {
    return -code error -errorcode [list MERCS $id] [format "MERCS-%04d %s" $id $message]
}

# Prints each failure of a script's checks under its label and makes
# bin/mercs exit with status 1 if there is one; else says what passed.
proc mercs::finish_checks {label failures {passed ""}} {
    variable exit_code
    foreach failure $failures {
        puts "$label: $failure"
    }
    if {[llength $failures]} {
        set exit_code 1
    } else {
        puts "$label: [string trim "$passed passed"]"
    }
}

proc mercs::mercs_warn {id message} {
    puts stderr [format "Warning: MERCS-%04d %s" $id $message]
}

# Sets keys_var to a dict of key values and flags_var to a dict of flags, and
# leaves the positional arguments in args_var.
proc mercs::parse_key_args {cmd args_var keys_var keys {flags_var ""} {flags {}}} {
    upvar 1 $args_var arguments $keys_var key_values
    if {$flags_var ne ""} {
        upvar 1 $flags_var flag_values
        set flag_values [dict create]
    }
    set key_values [dict create]
    set positional [list]
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word in $keys} {
            incr i
            if {$i >= [llength $arguments]} {
                mercs_error 101 "$cmd: $word needs a value; usage: [cmd_usage $cmd]"
            }
            dict set key_values $word [lindex $arguments $i]
        } elseif {$word in $flags} {
            dict set flag_values $word 1
        } elseif {[string match -* $word] && ![string is double -strict $word]} {
            mercs_error 102 "$cmd: unknown option $word; usage: [cmd_usage $cmd]"
        } else {
            lappend positional $word
        }
    }
    set arguments $positional
}

proc mercs::check_argc {cmd arguments count} {
    if {[llength $arguments] != $count} {
        mercs_error 103 "$cmd: expected $count positional argument(s), got [llength $arguments]; usage: [cmd_usage $cmd]"
    }
}

proc mercs::require_keys {cmd key_values required} {
    foreach key $required {
        if {![dict exists $key_values $key]} {
            mercs_error 104 "$cmd: $key is required; usage: [cmd_usage $cmd]"
        }
    }
}

proc mercs::check_number {cmd key value {min ""} {max ""}} {
    if {![string is double -strict $value]} {
        mercs_error 105 "$cmd: $key must be a number, not '$value'"
    }
    if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
        mercs_error 106 "$cmd: $key $value lies outside \[$min, $max\]"
    }
    return $value
}

# Clears every definition and result; tests call it between setups.
proc mercs::reset_all {} {
    variable headers [dict create]
    variable corners [dict create]
    variable cells [dict create]
    variable arcs [list]
    variable results [dict create]
    variable left_out [list]
    variable netlists [dict create]
    variable devices [dict create]

    # The first call comes before playback.tcl is sourced, so its namespace
    # may not exist yet.
    if {[namespace exists ::mercs::playback]} {
        set ::mercs::playback::results [dict create]
        set ::mercs::playback::missed [dict create]
    }
    if {[namespace exists ::mercs::predict]} {
        set ::mercs::predict::results [dict create]
        set ::mercs::predict::missed [dict create]
        set ::mercs::predict::costs [dict create]
    }
    if {[namespace exists ::mercs::budget]} {
        set ::mercs::budget::results [dict create]
    }
    if {[namespace exists ::mercs::unseen]} {
        set ::mercs::unseen::results [dict create]
        set ::mercs::unseen::missed [dict create]
        set ::mercs::unseen::recorded [dict create]
    }
}
mercs::reset_all

foreach part {kit define deck pool measure ccs receiver liberty replay leakage characterize synth stage
        device device_sweep device_extract device_capacitance device_fit device_report playback errors predict budget unseen report path path_sim path_sta bench} {
    source [file join $mercs::home $part.tcl]
}
unset part

package provide mercs 0.1
