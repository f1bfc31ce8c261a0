namespace eval mercs::stage {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# SPICE VALUES

# A number with an optional scale suffix (0.0086f, 2e-08, 1.5meg). A farad
# or ohm unit after the scale is allowed, and anything else is an error
# because SPICE would quietly drop it.
proc mercs::stage::value {text where} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $pattern $text -> number suffix]} {
        mercs::mercs_error 1030 "$where: value '$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    foreach scale {meg mil t g k m u n p f a} {
        if {[string match $scale* $suffix] && [string range $suffix [string length $scale] end] in {"" f ohm}} {
            return [expr {$number * [dict get $scales $scale]}]
        }
    }
    if {$suffix eq "ohm"} {
        return [expr {double($number)}]
    }
    mercs::mercs_error 1030 "$where: value '$text' has an unknown suffix"
}

# NETLIST TEXT

# Returns a dict of subcircuit name to {pins LIST lines LIST}, one element a
# line with continuations joined and comments left out.
proc mercs::stage::subcircuits {text} {
    set lines [list]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }

    set result [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                mercs::mercs_error 1032 "subcircuit $name is not closed by .ends"
            }
            set name [lindex $words 1]
            set pins [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            set body [list]
        } elseif {$keyword eq ".ends" && $name ne ""} {
            dict set result $name [dict create pins $pins lines $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $words
        }
    }
    if {$name ne ""} {
        mercs::mercs_error 1032 "subcircuit $name is not closed by .ends"
    }
    return $result
}

# Nets compare without case, as in SPICE.
proc mercs::stage::net_key {net} {
    return [string tolower $net]
}

# The instances of subcircuits named like PM_CELL%*, as a list of
# {instance subcircuit nets}.
proc mercs::stage::parasitic_instances {body cell} {
    set instances [list]
    foreach words $body {
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set fields [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set subcircuit [lindex $fields end]
        if {[string match "PM_$cell%*" $subcircuit]} {
            lappend instances [list [lindex $words 0] $subcircuit [lrange $fields 0 end-1]]
        }
    }
    return $instances
}

# Groups of pins joined by the resistors of a parasitic subcircuit, as a
# dict of pin to group number.
proc mercs::stage::resistor_groups {name definition} {
    set group [dict create]
    set next 0
    foreach words [dict get $definition lines] {
        set element [lindex $words 0]
        switch -glob -nocase -- $element {
            r* {
                if {[llength $words] < 4} {
                    mercs::mercs_error 1031 "$name: element '[join $words]' is not understood"
                }
                lassign $words - a b text
                value $text "$name $element"
                foreach node [list $a $b] {
                    if {![dict exists $group [net_key $node]]} {
                        dict set group [net_key $node] [incr next]
                    }
                }
                set keep [dict get $group [net_key $a]]
                set drop [dict get $group [net_key $b]]
                if {$keep != $drop} {
                    dict for {node number} $group {
                        if {$number == $drop} {
                            dict set group $node $keep
                        }
                    }
                }
            }
            c* {}
            default {
                mercs::mercs_error 1031 "$name: element '[join $words]' is not understood"
            }
        }
    }
    return $group
}

# Counts every C element of the subcircuit, to its ground pin and between
# its internal nodes alike. Coupling to other nets sits in the cell, not here.
proc mercs::stage::capacitance {name definition} {
    set total 0.0
    foreach words [dict get $definition lines] {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            mercs::mercs_error 1031 "$name: element '[join $words]' is not understood"
        }
        set total [expr {$total + [value [lindex $words 3] "$name [lindex $words 0]"]}]
    }
    return $total
}

# The logical nodes of every net on a parasitic instance (the text after %),
# leaving out each instance's ground pin, as a dict of net to node list.
proc mercs::stage::node_map {instances} {
    set nodes [dict create]
    foreach instance $instances {
        lassign $instance - subcircuit nets
        set node [lindex [split $subcircuit %] end]
        foreach net [lrange $nets 1 end] {
            set key [net_key $net]
            if {![dict exists $nodes $key] || $node ni [dict get $nodes $key]} {
                dict lappend nodes $key $node
            }
        }
    }
    return $nodes
}

# A net on no parasitic instance is its own node. A net on two different
# nodes fails here, when it is asked about, and not in node_map, because
# unrelated nets of the cell must not stop the stage.
proc mercs::stage::node_of {nodes net cell} {
    if {![dict exists $nodes [net_key $net]]} {
        return $net
    }
    set found [dict get $nodes [net_key $net]]
    if {[llength $found] != 1} {
        mercs::mercs_error 1033 "$cell net $net lies on nodes [join $found {, }], not one"
    }
    return [lindex $found 0]
}

# DEVICES

# One transistor line as a dict; nfin must be a whole number of fins.
proc mercs::stage::device {cell words} {
    set name [lindex $words 0]
    set fields [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    if {[llength $fields] != 5} {
        mercs::mercs_error 1031 "$cell $name: element '[join $words]' is not understood"
    }
    lassign $fields drain gate source bulk model
    set nfin ""
    foreach word [lsearch -all -inline -glob $words *=*] {
        lassign [split $word =] key text
        if {[string tolower $key] eq "nfin"} {
            set nfin $text
        }
    }
    if {$nfin eq ""} {
        mercs::mercs_error 1030 "$cell $name: no nfin"
    }
    if {![string is integer -strict $nfin] || $nfin < 1} {
        mercs::mercs_error 1030 "$cell $name: nfin '$nfin' is not a whole number of fins"
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk \
                model $model nfin [scan $nfin %d]]
}

# STAGE

# Returns, for the output stage driving PORT of CELL in the converted
# netlist TEXT:
#   nmos, pmos    devices, nfin (summed), model, gates (gate nets inside the
#                 cell), gate_node, drains, rail, groups ({net nfin} for
#                 each distinct gate net, fins summed, in device order)
#   wiring_cap    the C elements of PM_CELL%PORT, in F
#   coupling      cell-level C elements from the output's nets, in F by the
#                 logical node at their other end
#   parasitic     the name PM_CELL%PORT
proc mercs::stage::find {text cell port} {
    set definitions [subcircuits $text]
    if {![dict exists $definitions $cell]} {
        mercs::mercs_error 1020 "cell $cell has no subcircuit in the netlist"
    }
    set ports [dict get $definitions $cell pins]
    set body [dict get $definitions $cell lines]
    set parasitic "PM_$cell%$port"
    if {[net_key $port] ni [lmap pin $ports {net_key $pin}]} {
        mercs::mercs_error 1021 "cell $cell has no port $port"
    }
    if {![dict exists $definitions $parasitic]} {
        mercs::mercs_error 1021 "port $port of $cell has no subcircuit $parasitic"
    }
    set definition [dict get $definitions $parasitic]

    # OUTPUT INSTANCE
    set instances [parasitic_instances $body $cell]
    set output [lsearch -all -inline -index 1 -exact $instances $parasitic]
    if {[llength $output] != 1} {
        mercs::mercs_error 1022 "$cell instantiates $parasitic [llength $output] times, not once"
    }
    set nets [lindex $output 0 2]
    set pins [dict get $definition pins]
    if {[llength $nets] != [llength $pins]} {
        mercs::mercs_error 1022 "$parasitic has [llength $pins] pins but its instance in $cell has [llength $nets] nets"
    }
    set port_pins [lsearch -all -exact [lmap net $nets {net_key $net}] [net_key $port]]
    if {[llength $port_pins] != 1} {
        mercs::mercs_error 1022 "$port is on [llength $port_pins] pins of $parasitic in $cell, not one"
    }

    # PINS JOINED TO THE PORT
    # The first pin is the ground of the capacitors and the cell's own
    # ports are never a device's private net, so neither can admit a device.
    set groups [resistor_groups $parasitic $definition]
    set port_pin [net_key [lindex $pins [lindex $port_pins 0]]]
    set reaching [dict create]
    set cell_ports [lmap pin $ports {net_key $pin}]
    foreach net [lrange $nets 1 end] pin [lrange $pins 1 end] {
        set key [net_key $net]
        if {$key in $cell_ports || ![dict exists $groups [net_key $pin]] || ![dict exists $groups $port_pin]} {
            continue
        }
        if {[dict get $groups [net_key $pin]] == [dict get $groups $port_pin]} {
            dict set reaching $key 1
        }
    }

    # DEVICES ON THE OUTPUT
    set sides [dict create nmos {} pmos {}]
    foreach words $body {
        if {![regexp -nocase {^[mn]} [lindex $words 0]]} {
            continue
        }
        set device [device $cell $words]
        set name [dict get $device name]
        set on_drain [dict exists $reaching [net_key [dict get $device drain]]]
        set on_source [dict exists $reaching [net_key [dict get $device source]]]
        if {$on_drain && $on_source} {
            mercs::mercs_error 1029 "$cell $name has both drain and source on $port"
        }
        if {!$on_drain && !$on_source} {
            continue
        }

        # the extractor may name the output side the source
        if {$on_drain} {
            set drain [dict get $device drain]
            set rail [dict get $device source]
        } else {
            set drain [dict get $device source]
            set rail [dict get $device drain]
        }
        if {[net_key $rail] ne [net_key [dict get $device bulk]] || [net_key $rail] ni $cell_ports} {
            mercs::mercs_error 1026 "$cell $name drives $port from $rail, not from its rail [dict get $device bulk]"
        }
        set model [dict get $device model]
        if {![regexp -nocase {^(nmos|pmos)} $model -> side]} {
            mercs::mercs_error 1027 "$cell $name on $port has model $model, neither nmos nor pmos"
        }
        dict lappend sides [string tolower $side] [dict replace $device drain $drain source $rail]
    }
    if {![llength [dict get $sides nmos]] && ![llength [dict get $sides pmos]]} {
        mercs::mercs_error 1023 "no device of $cell reaches $port through $parasitic"
    }

    # ONE STAGE PER SIDE
    set nodes [node_map $instances]
    set result [dict create]
    foreach side {nmos pmos} {
        set devices [dict get $sides $side]
        if {![llength $devices]} {
            mercs::mercs_error 1024 "$cell has no $side device on $port"
        }
        set names {}
        set gates {}
        set drains {}
        set nfin 0
        set by_gate {}
        foreach device $devices {
            lappend names [dict get $device name]
            lappend gates [dict get $device gate]
            lappend drains [dict get $device drain]
            incr nfin [dict get $device nfin]

            # group by gate net, first spelling kept
            set gate [dict get $device gate]
            set index [lsearch -exact [lmap group $by_gate {net_key [lindex $group 0]}] [net_key $gate]]
            if {$index < 0} {
                lappend by_gate [list $gate [dict get $device nfin]]
            } else {
                lset by_gate $index 1 [expr {[lindex $by_gate $index 1] + [dict get $device nfin]}]
            }
        }
        foreach key {model source} label {models rails} {
            set values [lsort -unique [lmap device $devices {dict get $device $key}]]
            if {[llength $values] != 1} {
                mercs::mercs_error 1028 "$side devices $names of $cell on $port have $label [join $values {, }]"
            }
        }
        set gate_nodes [lsort -unique [lmap gate $gates {node_of $nodes $gate $cell}]]
        if {[llength $gate_nodes] != 1} {
            mercs::mercs_error 1025 "$side devices $names of $cell on $port have gates on nodes [join $gate_nodes {, }], not one stage"
        }
        dict set result $side [dict create devices $names nfin $nfin \
            model [dict get [lindex $devices 0] model] gates $gates gate_node [lindex $gate_nodes 0] \
            drains $drains rail [dict get [lindex $devices 0] source] groups $by_gate]
    }
    dict set result wiring_cap [capacitance $parasitic $definition]

    # COUPLING
    # Cell-level capacitors with one end on the output's nets, summed by
    # the node at their other end. A capacitor to the gate node adds to the
    # stage's Miller capacitance.
    set output_nets [lmap net [lrange $nets 1 end] {net_key $net}]
    set coupling [dict create]
    foreach words $body {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            mercs::mercs_error 1031 "$cell: element '[join $words]' is not understood"
        }
        lassign $words name a b text
        if {[net_key $a] in $output_nets && [net_key $b] ni $output_nets} {
            set other $b
        } elseif {[net_key $b] in $output_nets && [net_key $a] ni $output_nets} {
            set other $a
        } else {
            continue
        }
        set node [node_of $nodes $other $cell]
        set before [expr {[dict exists $coupling $node] ? [dict get $coupling $node] : 0.0}]
        dict set coupling $node [expr {$before + [value $text "$cell $name"]}]
    }
    dict set result coupling $coupling
    dict set result parasitic $parasitic
    return $result
}
