source [file join [file dirname [info script]] setup.tcl]

# A characterised DFFHQN at one corner, with made-up tables whose entries
# all differ, written and read back.
proc liberty_setup {} {
    mercs::reset_all
    read_kit_header -name kit_ss [file join $::fixtures asap7sc7p5t_SEQ_RVT_SS_header.lib]
    define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    set tables [dict create]
    foreach group {cell_rise rise_transition cell_fall fall_transition} offset {0 1000 2000 3000} {
        set rows {}
        for {set slew 0} {$slew < 7} {incr slew} {
            lappend rows [lmap load {0 1 2 3 4 5 6} {expr {($offset + $slew * 10 + $load) * 1e-12}}]
        }
        dict set tables $group $rows
    }
    dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN $tables
    dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R pins CLK {rise 0.45e-15 fall 0.47e-15}
    dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R pins D {rise 0.53e-15 fall 0.52e-15}
}

proc written {args} {
    set filename [file join $::scratch liberty asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib]
    write_liberty -corner ss_0p63v_125c {*}$args $filename
    return [mercs::kit::read_file $filename]
}

# CCS data whose entries all differ: the vector of slew row r and load
# column c runs from (r + c) ps with currents (r * 10 + c) uA and
# (r * 10 + c + 0.5) uA, rise positive and fall negative; receiver
# capacitances are (pin, name, slew) coded in fF.
proc ccs_setup {} {
    liberty_setup
    set tables [dict get $mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN]
    foreach edge {rise fall} sign {1 -1} {
        set rows {}
        for {set slew 0} {$slew < 7} {incr slew} {
            set row {}
            for {set load 0} {$load < 7} {incr load} {
                set start [expr {($slew + $load) * 1e-12}]
                set current [expr {$sign * ($slew * 10 + $load) * 1e-6}]
                lappend row [dict create reference_time [expr {($slew + 0.25) * 1e-12}] \
                    times [list $start [expr {$start + 2e-12}]] \
                    currents [list $current [expr {$current + $sign * 0.5e-6}]]]
            }
            lappend rows $row
        }
        dict set tables output_current_$edge $rows
    }
    dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN $tables
    foreach pin {CLK D} code {1 2} {
        foreach name {c1_rise c1_fall c2_rise c2_fall} offset {0.1 0.2 0.3 0.4} {
            dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R pins $pin receiver $name \
                [lmap slew {0 1 2 3 4 5 6} {expr {($code + $offset + $slew * 0.01) * 1e-15}}]
        }
    }
}

# The vectors of one output_current group as {reference index_1 index_2
# index_3 values} in library units.
proc vectors {text group} {
    set library [mercs::liberty::read_library [file join $::scratch liberty asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib]]
    set cell [mercs::liberty::group [mercs::liberty::body $library] cell DFFHQNx1_ASAP7_75t_R]
    set pin [mercs::liberty::group [mercs::liberty::body $cell] pin QN]
    set timing [mercs::liberty::group [mercs::liberty::body $pin] timing]
    set current [mercs::liberty::group [mercs::liberty::body $timing] $group]
    lmap vector [mercs::liberty::groups [mercs::liberty::body $current] vector] {
        set body [mercs::liberty::body $vector]
        list [mercs::kit::attribute $body reference_time] {*}[lmap name {index_1 index_2 index_3 values} {
            lindex [mercs::liberty::numbers $body $name] 0
        }]
    }
}

proc group_values {text group} {
    set pattern [string map [list GROUP $group] {GROUP \(delay_template_7x7\) \{.*?values \((.*?)\);}]
    regexp $pattern $text -> values
    regexp -all -inline {[-0-9.e]+} $values
}

test liberty-1 {the header comes from the kit header and the corner} -setup liberty_setup -body {
    set text [written]
    list [regexp {library \(asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs\)} $text] \
        [regexp {time_unit : "1ps";} $text] [regexp {capacitive_load_unit \(1,ff\);} $text] \
        [regexp {voltage_map \(VDD, 0.63\);} $text] [regexp {nom_temperature : 125;} $text] \
        [regexp {operating_conditions \(PVT_0P63V_125C\)} $text] \
        [regexp {slew_upper_threshold_pct_rise : 90;} $text] \
        [regexp {index_2 \("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08"\)} $text] \
        [regexp {Written by mercs from its own ngspice runs} $text] \
        [regexp {normalized_driver_waveform|driver_waveform} $text]
} -result {1 1 1 1 1 1 1 1 1 0}

test liberty-2 {each table holds its own values, in ps, by slew rows and load columns} -setup liberty_setup -body {
    set text [written]
    lmap group {cell_rise rise_transition cell_fall fall_transition} {
        set values [group_values $text $group]
        list [lindex $values 0] [lindex $values 6] [lindex $values 42] [lindex $values 48] [llength $values]
    }
} -result {{0 6 60 66 49} {1000 1006 1060 1066 49} {2000 2006 2060 2066 49} {3000 3006 3060 3066 49}}

test liberty-3 {pins: area, directions, capacitance as the larger edge, function and ff} -setup liberty_setup -body {
    set text [written]
    list [regexp {area : 0.2916;} $text] \
        [regexp {pin \(CLK\) \{\s+direction : input;\s+clock : true;} $text] \
        [regexp {pin \(CLK\).*?capacitance : 0.47;\s+rise_capacitance : 0.45;\s+fall_capacitance : 0.47;} $text] \
        [regexp {pin \(D\).*?capacitance : 0.53;\s+rise_capacitance : 0.53;\s+fall_capacitance : 0.52;} $text] \
        [regexp {pin \(QN\) \{\s+direction : output;\s+function : "IQN";} $text] \
        [regexp {ff \(IQN,IQNN\) \{\s+clocked_on : "CLK";\s+next_state : "!D";} $text] \
        [regexp {related_pin : "CLK";\s+timing_sense : non_unate;\s+timing_type : rising_edge;} $text]
} -result {1 1 1 1 1 1 1}

test liberty-4 {the written library is whole Liberty syntax} -setup liberty_setup -body {
    set text [written]
    set tokens [mercs::kit::tokenize $text written]
    lassign [mercs::kit::parse_statements $tokens 0 written 0] statements index how
    list $how [llength $statements] [lindex $statements 0 1]
} -result {end 1 library}

test liberty-5 {CCS from results without it, an unknown corner and a corner with no results are errors} -setup liberty_setup -body {
    set results [list [lindex [error_of {write_liberty -corner ss_0p63v_125c -ccs x.lib}] 0]]
    ccs_setup
    define_corner tt_0p70v_25c -process tt -voltage 0.7 -temperature 25 -header kit_ss
    dict unset mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN output_current_fall
    lappend results [lindex [error_of {write_liberty -corner ss_0p63v_125c -ccs x.lib}] 0] \
        [lindex [error_of {write_liberty -corner nokit x.lib}] 0] \
        [lindex [error_of {write_liberty -corner tt_0p70v_25c x.lib}] 0]
} -result {MERCS-0605 MERCS-0605 MERCS-0601 MERCS-0603}

test liberty-7 {CCS: templates in the header, one vector per point, in ps and mA, each edge's own sign} -setup ccs_setup -body {
    set text [written -ccs]
    set rise [vectors $text output_current_rise]
    set fall [vectors $text output_current_fall]
    list [regexp {output_current_template \(ccs_template\) \{\s+variable_1 : input_net_transition;\s+variable_2 : total_output_net_capacitance;\s+variable_3 : time;\s+\}} $text] \
        [regexp {lu_table_template \(receiver_capacitance_template\) \{\s+variable_1 : input_net_transition;\s+index_1 \("5, 10, 20, 40, 80, 160, 320"\);} $text] \
        [llength $rise] [llength $fall] [lindex $rise 0] [lindex $rise 48] [lindex $fall 9]
} -result {1 1 49 49 {0.25 5 0.72 {0 2} {0 0.0005}} {6.25 320 46.08 {12 14} {0.066 0.0665}} {1.25 10 2.88 {3 5} {-0.012 -0.0125}}}

test liberty-8 {a sample keeps the vectors of the four grid corners only} -setup ccs_setup -body {
    set text [written -ccs -sample]
    lmap vector [vectors $text output_current_fall] {lrange $vector 1 2}
} -result {{5 0.72} {5 46.08} {320 0.72} {320 46.08}}

test liberty-9 {receiver capacitance: C1 and C2 of each edge by slew, in fF, on each input pin} -setup ccs_setup -body {
    written -ccs
    set library [mercs::liberty::read_library [file join $::scratch liberty asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib]]
    set cell [mercs::liberty::group [mercs::liberty::body $library] cell DFFHQNx1_ASAP7_75t_R]
    set pin [mercs::liberty::group [mercs::liberty::body $cell] pin D]
    set receiver [mercs::liberty::group [mercs::liberty::body $pin] receiver_capacitance]
    list [mercs::kit::attribute [mercs::liberty::body $pin] fall_capacitance] \
        {*}[lmap name {receiver_capacitance1_rise receiver_capacitance1_fall receiver_capacitance2_rise receiver_capacitance2_fall} {
            set table [mercs::liberty::group [mercs::liberty::body $receiver] $name]
            list [lindex $table 2] [lindex [mercs::liberty::numbers [mercs::liberty::body $table] index_1] 0 end] \
                [lindex [mercs::liberty::numbers [mercs::liberty::body $table] values] 0 0] \
                [lindex [mercs::liberty::numbers [mercs::liberty::body $table] values] 0 end]
        }]
} -result {0.52 {receiver_capacitance_template 320 2.1 2.16} {receiver_capacitance_template 320 2.2 2.26} {receiver_capacitance_template 320 2.3 2.36} {receiver_capacitance_template 320 2.4 2.46}}

test liberty-11 {CCS needs a current_unit mercs knows} -setup ccs_setup -body {
    set results {}
    foreach unit {1kA 1mA x ""} {
        dict set mercs::headers kit_ss current_unit $unit
        lappend results [lindex [error_of {written -ccs}] 0]
    }
    set results
} -result {MERCS-0604 no MERCS-0604 MERCS-0604}

test liberty-10 {without -ccs no CCS and no receiver capacitance is written} -setup ccs_setup -body {
    set text [written]
    list [regexp {output_current|receiver_capacitance|ccs_template} $text] [regexp {cell_rise} $text]
} -result {0 1}

test liberty-6 {an arc left out is not written} -setup liberty_setup -body {
    dict unset mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN
    set text [written]
    list [regexp {timing \(\)} $text] [regexp {pin \(QN\)} $text]
} -result {0 1}

test liberty-12 {a latch writes its latch group, and an arc's when groups follow it with their conditions} -setup liberty_setup -body {
    define_cell DHLx1_ASAP7_75t_R -pins {CLK D Q} -clock CLK \
        -latch {IQ IQN} -enable CLK -data_in D -function {Q IQ}
    define_arc DHLx1_ASAP7_75t_R -from D -to Q -type combinational -sense positive_unate
    set tables [dict get $mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN]
    set cell DHLx1_ASAP7_75t_R
    dict set mercs::results ss_0p63v_125c $cell arcs D-Q [dict merge $tables {when "" arc D-Q}]
    dict set mercs::results ss_0p63v_125c $cell arcs D-Q~1 [dict merge $tables {when CLK arc D-Q}]
    dict set mercs::results ss_0p63v_125c $cell pins CLK {rise 0.45e-15 fall 0.47e-15}
    dict set mercs::results ss_0p63v_125c $cell pins D {rise 0.53e-15 fall 0.52e-15}
    set text [written -cells DHLx1*]
    regexp {latch \(IQ,IQN\) \{([^\}]*)\}} $text -> latch
    list [string trim [regsub -all {\s+} $latch " "]] [regexp -all {timing \(\)} $text] \
        [regexp -all {when : "CLK";} $text] [regexp -all {timing_type : combinational;} $text]
} -result {{enable : "CLK"; data_in : "D";} 2 1 2}

test liberty-13 {a clock gate writes its kind, its latch and each pin's role} -setup liberty_setup -body {
    define_cell ICGx2_ASAP7_75t_R -pins {CLK ENA SE GCLK} -clock CLK \
        -latch {IQ IQN} -enable !CLK -data_in {(ENA + SE)} -function {GCLK {(CLK * IQ)}} \
        -clock_gate {type latch_posedge_precontrol clock CLK enable ENA test SE out GCLK}
    set cell ICGx2_ASAP7_75t_R
    foreach pin {CLK ENA SE} {
        dict set mercs::results ss_0p63v_125c $cell pins $pin {rise 0.45e-15 fall 0.47e-15}
    }
    dict set mercs::results ss_0p63v_125c $cell arcs {}
    set text [written -cells ICGx2*]
    list [regexp {clock_gating_integrated_cell : latch_posedge_precontrol;} $text] \
        [regexp {pin \(CLK\) \{\s+clock_gate_clock_pin : true;} $text] [regexp {pin \(ENA\) \{\s+clock_gate_enable_pin : true;} $text] \
        [regexp {pin \(SE\) \{\s+clock_gate_test_pin : true;} $text] [regexp {pin \(GCLK\) \{\s+clock_gate_out_pin : true;} $text] \
        [regexp {enable : "!CLK";\s+data_in : "\(ENA \+ SE\)";} $text] [regexp {function : "\(CLK \* IQ\)";} $text]
} -result {1 1 1 1 1 1 1}

test liberty-14 {each state is written in the header's unit with its when, and the cell's leakage is their mean} -setup liberty_setup -body {
    dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R leakage [list \
        {when {(!CLK * !D * !QN)} power 1.5e-10} {when {(CLK * D * QN)} power 2.5e-10}]
    set text [written]
    list [regexp -inline {cell_leakage_power : [0-9.]+;} $text] \
        [regsub -all {\s+} [lindex [regexp -inline {leakage_power \(\) \{[^\}]*\}} $text] 0] " "]
} -result {{{cell_leakage_power : 200;}} {leakage_power () { when : "(!CLK * !D * !QN)"; value : 150; }}}

# TABLES WITHOUT WHEN
# DFFHQNx1's CLK to QN written once without `when` and once per group, D
# and !D, whose delays cross: D's group is the slower at the first three
# slew rows and !D's at the last four. At row 3 !D's is 1.5 ps slower, inside
# the 2 ps floor. Each group's transitions and vectors are its own.

proc group_tables {offset slope} {
    set tables [dict get $::ccs_tables]
    foreach edge {rise fall} shift {0 0.5} {
        set delays {}
        set transitions {}
        set vectors {}
        for {set slew 0} {$slew < 7} {incr slew} {
            set delay_row {}
            set transition_row {}
            set vector_row {}
            for {set load 0} {$load < 7} {incr load} {
                set delay [expr {$offset + $shift + $slope * $slew + 10 * $load + 0.1 * $slew * $load}]
                lappend delay_row [expr {$delay * 1e-12}]
                lappend transition_row [expr {($delay + 100 + $offset) * 1e-12}]
                set vector [lindex [dict get $tables output_current_$edge] $slew $load]
                lappend vector_row [dict replace $vector reference_time [expr {($offset + $slew) * 1e-12}]]
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            lappend vectors $vector_row
        }
        dict set tables cell_$edge $delays
        dict set tables ${edge}_transition $transitions
        dict set tables output_current_$edge $vectors
    }
    return $tables
}

proc when_setup {} {
    ccs_setup
    set ::ccs_tables [dict get $mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN]
    set ::group_d [dict merge [group_tables 20 2] {when D arc CLK-QN}]
    set ::group_not_d [dict merge [group_tables 9.5 6] {when !D arc CLK-QN}]
    set base [dict create when "" arc CLK-QN]
    foreach edge {rise fall} {
        foreach name [list cell_$edge ${edge}_transition output_current_$edge] {
            dict set base $name [lmap row_d [dict get $::group_d $name] row_not_d [dict get $::group_not_d $name] \
                    delays_d [dict get $::group_d cell_$edge] delays_not_d [dict get $::group_not_d cell_$edge] {
                lmap value_d $row_d value_not_d $row_not_d delay_d $delays_d delay_not_d $delays_not_d {
                    expr {$delay_not_d > $delay_d ? $value_not_d : $value_d}
                }
            }]
        }
    }
    set ::when_base $base
    when_arcs $base $::group_d $::group_not_d
}

proc when_arcs {base first second} {
    dict unset mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs
    if {$base ne ""} {
        dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN $base
    }
    dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN~1 $first
    dict set mercs::results ss_0p63v_125c DFFHQNx1_ASAP7_75t_R arcs CLK-QN~2 $second
}

proc set_point {name slew load value} {
    set rows [dict get $::when_base $name]
    lset rows $slew $load $value
    dict set ::when_base $name $rows
}

proc checked {} {
    written -ccs
    mercs::liberty::check_unconditional [file join $::scratch liberty asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib]
}

test unconditional-1 {the largest group's tables at every point: no miss over both edges' 98 points} -setup when_setup -body {
    checked
} -result {arcs 1 points 98 misses {}}

test unconditional-2 {D's group everywhere: a miss at each point of the last three rows of both edges, none at row 3} -setup when_setup -body {
    when_arcs [dict replace $::group_d when ""] $::group_d $::group_not_d
    set result [checked]
    list [dict get $result points] [llength [dict get $result misses]] [lindex [dict get $result misses] 0] \
        [lsort -unique -dictionary [lmap miss [dict get $result misses] {lindex [regexp -inline {cell_\w+ at \d+} $miss] 0}]]
} -result {98 42 {DFFHQNx1_ASAP7_75t_R QN from CLK rising_edge non_unate cell_rise at 80 ps, 0.72 fF: 28 ps without `when` against 33.5 ps in "!D", bound 2 ps} {{cell_fall at 80} {cell_fall at 160} {cell_fall at 320} {cell_rise at 80} {cell_rise at 160} {cell_rise at 320}}}

test unconditional-3 {the groups in the other order give the same misses} -setup when_setup -body {
    set base [dict replace $::group_d when ""]
    when_arcs $base $::group_d $::group_not_d
    set first [checked]
    when_arcs $base $::group_not_d $::group_d
    set second [checked]
    list [expr {$first eq $second}] [llength [dict get $second misses]]
} -result {1 42}

test unconditional-4 {just past 5% and just past the 2 ps floor is a miss, just inside either is not, on either side of the largest} -setup when_setup -body {
    # row 6, load 6: !D's 109.1 ps, 5% is 5.455 ps; row 6, load 5: 98.5 ps
    set_point cell_rise 6 6 [expr {(109.1 - 5.5) * 1e-12}]
    set_point cell_rise 6 5 [expr {(98.5 - 4.9) * 1e-12}]
    # row 0, load 0: D's 20 ps, under the floor; row 1, load 0: D's 22 ps
    set_point cell_rise 0 0 [expr {(20 - 2.05) * 1e-12}]
    set_point cell_rise 1 0 [expr {(22 - 1.95) * 1e-12}]
    # above: row 2, load 0: D's 24 ps
    set_point cell_fall 2 0 [expr {(24.5 + 2.05) * 1e-12}]
    set_point cell_fall 2 1 [expr {(34.7 + 1.95) * 1e-12}]
    when_arcs $::when_base $::group_d $::group_not_d
    dict get [checked] misses
} -result {{DFFHQNx1_ASAP7_75t_R QN from CLK rising_edge non_unate cell_rise at 5 ps, 0.72 fF: 17.95 ps without `when` against 20 ps in "D", bound 2 ps} {DFFHQNx1_ASAP7_75t_R QN from CLK rising_edge non_unate cell_rise at 320 ps, 46.08 fF: 103.6 ps without `when` against 109.1 ps in "!D", bound 5.455 ps} {DFFHQNx1_ASAP7_75t_R QN from CLK rising_edge non_unate cell_fall at 20 ps, 0.72 fF: 26.55 ps without `when` against 24.5 ps in "D", bound 2 ps}}

test unconditional-5 {a delay taken from one group with the other's transition or vector is a miss} -setup when_setup -body {
    set_point rise_transition 5 3 [lindex [dict get $::group_d rise_transition] 5 3]
    set_point output_current_fall 0 6 [lindex [dict get $::group_not_d output_current_fall] 0 6]
    when_arcs $::when_base $::group_d $::group_not_d
    dict get [checked] misses
} -result {{DFFHQNx1_ASAP7_75t_R QN from CLK rising_edge non_unate cell_rise at 160 ps, 5.76 fF: the transition 181.5 ps without `when` is not that of a `when` group with the same delay} {DFFHQNx1_ASAP7_75t_R QN from CLK rising_edge non_unate cell_fall at 5 ps, 46.08 fF: the CCS vector without `when` is not that of a `when` group with the same delay and transition}}

test unconditional-6 {`when` groups with no table without `when` are a miss; an arc with no `when` group is not judged} -setup when_setup -body {
    when_arcs "" $::group_d $::group_not_d
    set missing [checked]
    ccs_setup
    list [dict get $missing misses] [checked]
} -result {{{DFFHQNx1_ASAP7_75t_R QN from CLK rising_edge non_unate: 0 timing groups without `when` beside 2 with one}} {arcs 0 points 0 misses {}}}

test unconditional-7 {a garbled entry, a short row, an unclosed library or a missing file fails} -setup when_setup -body {
    set filename [file join $::scratch liberty asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib]
    written -ccs
    set text [mercs::kit::read_file $filename]
    set garbled [file join $::scratch liberty garbled.lib]
    set result {}
    foreach {pattern replacement} {{"20, 30, 40, } {"20, x, 40, } {"20, 30, 40, 50, 60, 70, 80"} {"20, 30, 40, 50, 60, 70"}} {
        regsub $pattern $text $replacement edited
        set channel [open $garbled w]
        puts -nonewline $channel $edited
        close $channel
        lappend result [lindex [error_of {mercs::liberty::check_unconditional $garbled}] 0]
    }
    set channel [open $garbled w]
    puts -nonewline $channel [string range $text 0 end-3]
    close $channel
    lappend result [lindex [error_of {mercs::liberty::check_unconditional $garbled}] 0] \
        [expr {[error_of {mercs::liberty::check_unconditional [file join $::scratch liberty none.lib]}] ne "no error"}]
} -result {MERCS-0622 MERCS-0878 MERCS-0208 1}

test unconditional-release {the committed release samples of DFFASRHQNx1 at every corner: each table without `when` within 5% or 2 ps of its largest group at every grid point} -body {
    lmap corner {tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c} {
        set result [mercs::liberty::check_unconditional \
            [file join $::project lib samples release asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib]]
        list $corner [dict get $result arcs] [dict get $result points] \
            [llength [dict get $result misses]] [lindex [dict get $result misses] 0]
    }
} -result {{tt_0p70v_25c 3 147 0 {}} {ss_0p63v_100c 3 147 0 {}} {ff_0p77v_0c 3 147 0 {}} {ss_0p63v_125c 3 147 0 {}} {ff_0p77v_125c 3 147 0 {}}}

cleanupTests
