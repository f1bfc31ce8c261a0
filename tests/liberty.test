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

cleanupTests
