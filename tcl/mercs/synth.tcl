namespace eval mercs::synth {
    variable yosys_command yosys
    variable inverters [file join $mercs::flow_home platforms asap7 lib NLDM asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz]
}

# MAPPING
# Yosys maps designs/gated.v onto a written library: its bank of enabled
# flops must be clocked through the library's clock gate, its latch must be
# the library's latch, and its plain flop must take the clock itself.

proc mercs::synth::map {library dir} {
    variable yosys_command
    variable inverters
    if {![file readable $library]} {
        mercs::mercs_error 900 "yosys map: no library $library"
    }
    file delete -force $dir
    file mkdir $dir
    set netlist [file join $dir gated_mapped.v]
    set text [mercs::kit::read_file [file join $mercs::root synth map.ys]]
    set text [string map [list \
        @DESIGN@ [file join $mercs::root designs gated.v] \
        @LIBRARY@ [file normalize $library] \
        @INVERTERS@ $inverters \
        @NOT_MAP@ [file join $mercs::root synth not_map.v] \
        @NETLIST@ [file normalize $netlist]] $text]
    set script [file join $dir map.ys]
    set channel [open $script w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $dir yosys.log]
    if {[catch {exec $yosys_command -q -l $log -s $script >& [file join $dir yosys.out]} message options]} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with status [lindex $code 2]" : $message}]
        mercs::mercs_error 901 "yosys map: yosys $reason; see [mercs::pool::relative $dir]"
    }
    return [check [mercs::kit::read_file $netlist]]
}

# The instances of a netlist Yosys wrote: type, name and pin connections.
proc mercs::synth::instances {text} {
    set found [list]
    foreach {- type name body} [regexp -all -inline {\n\s*(\S+)\s+(\S+)\s*\(\s*\n([^;]*)\);} $text] {
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            dict set pins $pin [string trim $net]
        }
        lappend found [dict create type $type name $name pins $pins]
    }
    if {![llength $found]} {
        mercs::mercs_error 902 "yosys map: the netlist holds no instance"
    }
    return $found
}

# Checks the mapped netlist and returns the count of each cell type.
proc mercs::synth::check {text} {
    set instances [instances $text]
    set counts [dict create]
    foreach instance $instances {
        dict incr counts [dict get $instance type]
        if {[string match {\\$*} [dict get $instance type]] || [string match {$*} [dict get $instance type]]} {
            mercs::mercs_error 903 "yosys map: [dict get $instance type] [dict get $instance name] is left unmapped"
        }
    }

    # CLOCK GATE
    set gates [lmap instance $instances {expr {[string match ICG* [dict get $instance type]] ? $instance : [continue]}}]
    if {[llength $gates] != 1} {
        mercs::mercs_error 904 "yosys map: [llength $gates] clock gates, not one"
    }
    set gate [lindex $gates 0]
    if {[dict get $gate pins CLK] ne "clk" || [dict get $gate pins ENA] ne "en"} {
        mercs::mercs_error 904 "yosys map: the clock gate takes CLK [dict get $gate pins CLK] and ENA [dict get $gate pins ENA], not clk and en"
    }
    set gated [dict get $gate pins GCLK]
    set flops [lmap instance $instances {expr {[string match DFF* [dict get $instance type]] ? $instance : [continue]}}]
    set data [lsort [lmap flop $flops {expr {[dict get $flop pins CLK] eq $gated ? [dict get $flop pins D] : [continue]}}]]
    if {$data ne {{d[0]} {d[1]} {d[2]} {d[3]}}} {
        mercs::mercs_error 905 "yosys map: the gated clock reaches flops on data [join $data ", "], not d\[0\] to d\[3\]"
    }

    # LATCH
    set latches [lmap instance $instances {expr {[string match DHL* [dict get $instance type]] ? $instance : [continue]}}]
    if {[llength $latches] != 1} {
        mercs::mercs_error 906 "yosys map: [llength $latches] latches, not one"
    }
    set latch [lindex $latches 0]
    foreach {pin net} {CLK g D d[0] Q q_lat} {
        if {![dict exists $latch pins $pin] || [dict get $latch pins $pin] ne $net} {
            mercs::mercs_error 906 "yosys map: the latch's $pin is not on $net"
        }
    }

    # PLAIN FLOP
    set plain [lmap flop $flops {expr {[dict get $flop pins CLK] eq "clk" ? [dict get $flop pins D] : [continue]}}]
    if {[llength $plain] != 1 || [lindex $plain 0] ne "d\[1\]"} {
        mercs::mercs_error 907 "yosys map: the flops on clk itself take [join $plain ", "], not d\[1\] alone"
    }
    return $counts
}
