source [file join [file dirname [info script]] setup.tcl]

# HEADER

test header-1 {the kit header gives units, thresholds, derate and the 7x7 delay grid} -body {
    set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]
    lassign [mercs::delay_template $header] slews loads name
    list [dict get $header time_scale] [dict get $header load_scale] \
        [dict get $header thresholds slew_upper_threshold_pct_fall] \
        [dict get $header slew_derate] [dict get $header nom_voltage] $name $slews $loads
} -result {1e-12 1e-15 90 1 0.7 delay_template_7x7 {5 10 20 40 80 160 320} {0.72 1.44 2.88 5.76 11.52 23.04 46.08}}

test header-2 {reading stops at the first cell group} -body {
    set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_SS_header.lib]]
    list [dict get $header nom_temperature] [lsort [dict keys [dict get $header templates]]]
} -result {100 {constraint_template_7x7 delay_template_7x7 mpw_constraint_template_7x7 passive_power_template_7x1 power_template_7x7 waveform_template_name}}

test header-3 {a missing header file is an error} -body {
    error_of {read_kit_header -name missing [file join $cases no_such_header.lib]}
} -match glob -result {MERCS-0201 cannot read *no_such_header.lib}

test header-4 {a header cut inside a template is an error} -body {
    error_of {read_kit_header -name cut [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_truncated.lib]}
} -match glob -result {MERCS-020* *}

test header-5 {a garbled threshold is an error} -body {
    error_of {read_kit_header -name garbled [file join $cases garbled_threshold.lib]}
} -match glob -result {MERCS-0217 *slew_upper_threshold_pct_rise '9O' is not a percentage*}

test header-6 {a header with no lu_table_template is an error} -body {
    error_of {read_kit_header -name bare [file join $cases no_template.lib]}
} -match glob -result {MERCS-0222 *no lu_table_template}

test header-7 {read_kit_header needs -name} -body {
    error_of {read_kit_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]}
} -match glob -result {MERCS-0104 read_kit_header: -name is required*}

test header-8 {an unknown option is an error} -body {
    error_of {read_kit_header -name a -corner tt [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]}
} -match glob -result {MERCS-0102 read_kit_header: unknown option -corner*}

test header-9 {a threshold of 100 is past the limit, 99.9 is inside} -body {
    set text [mercs::kit::read_file [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]
    set results {}
    foreach value {99.9 100} {
        set filename [file join $scratch threshold_$value.lib]
        set channel [open $filename w]
        puts $channel [string map [list "slew_upper_threshold_pct_fall : 90;" "slew_upper_threshold_pct_fall : $value;"] $text]
        close $channel
        lappend results [lindex [error_of {mercs::kit::parse_header $filename}] 0]
    }
    set results
} -result {no MERCS-0217}

# NETLIST

test netlist-1 {a cell and its PM_ subcircuits are converted and nothing else} -body {
    set netlist [mercs::kit::cell_netlist [file join $cases small_netlist.sp] INVTEST]
    set text [dict get $netlist text]
    list [dict get $netlist ports] \
        [regexp -all -line {^\.subckt} $text] \
        [regexp -all -line {^N[0-9]} $text] [regexp -all -line {^M} $text] \
        [regexp -all -line {^[rc]} $text] \
        [string match {*$*} $text] [string match {*W=*} $text] [string match *OTHER* $text]
} -result {{VSS VDD A Y} 3 2 0 8 0 0 0}

test netlist-2 {device lines keep nodes, model, L and nfin} -body {
    set text [dict get [mercs::kit::cell_netlist [file join $cases small_netlist.sp] INVTEST] text]
    regexp -all -inline -line {^N.*$} $text
} -result {{N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3} {N1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3}}

test netlist-3 {continued parasitic lines are joined with their values} -body {
    set text [dict get [mercs::kit::cell_netlist [file join $cases small_netlist.sp] INVTEST] text]
    regexp -all -inline -line {^r[12] .*$} $text
} -result {{r1 3 1 12.5} {r2 1 2 5.0} {r1 4 1 8.0} {r2 1 2 2.0}}

test netlist-4 {a cell name the netlist lacks is an error} -body {
    error_of {mercs::kit::cell_netlist [file join $cases small_netlist.sp] DFFHQNx9_ASAP7_75t_R}
} -match glob -result {MERCS-0230 cell DFFHQNx9_ASAP7_75t_R is not in small_netlist.sp}

test netlist-5 {the kit's DFFHQNx1 keeps every device and parasitic element} -body {
    set netlist [mercs::kit::cell_netlist $mercs::kit_netlist DFFHQNx1_ASAP7_75t_R]
    set text [dict get $netlist text]
    set source [mercs::kit::netlist_lines $mercs::kit_netlist]
    set count(r) 0; set count(c) 0; set count(m) 0
    set inside 0
    foreach line $source {
        if {[regexp {^\.subckt (PM_DFFHQNx1_ASAP7_75t_R%\S+|DFFHQNx1_ASAP7_75t_R) } $line]} {
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            set inside 0
        } elseif {$inside && [regexp {^([rcM])} $line -> kind]} {
            incr count([string tolower $kind])
        }
    }
    set kept [regexp -all -line {^[rc]} $text]
    list [dict get $netlist ports] $count(m) [regexp -all -line {^N} $text] \
        [expr {$count(r) + $count(c) == $kept}] [expr {$kept > 700}]
} -result {{VSS VDD CLK D QN} 24 24 1 1}

# LEF

test lef-1 {the area of DFFHQNx1 is the product of its LEF SIZE} -body {
    near [mercs::kit::cell_area $mercs::kit_lef DFFHQNx1_ASAP7_75t_R] [expr {1.08 * 0.27}] 1e-9
} -result 1

test lef-2 {a cell the LEF lacks is an error} -body {
    error_of {mercs::kit::cell_area $mercs::kit_lef DFFHQNx9_ASAP7_75t_R}
} -match glob -result {MERCS-0232 *}

cleanupTests
