source [file join [file dirname [info script]] setup.tcl]

proc setup_dff {} {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $::fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
}

# The release's cell definitions, on the kit header fixture.
proc source_setup {} {
    mercs::reset_all
    foreach process {tt ss ff} {
        read_kit_header -name kit_$process [file join $::fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    }
    set ::flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set text [mercs::kit::read_file [file join $::project chars setup.tcl]]
    eval [string range $text [string first "# CORNERS" $text] end]
}

# COMMAND ARGUMENTS

test args-1 {a key without its value is an error} -body {
    setup_dff
    error_of {define_corner x -process tt -voltage}
} -match glob -result {MERCS-0101 define_corner: -voltage needs a value*}

test args-2 {a negative number is a value, not an option} -body {
    setup_dff
    define_corner cold -process ss -voltage 0.63 -temperature -40 -header kit_tt
    dict get $mercs::corners cold temperature
} -result -40

test args-3 {a process the kit lacks is an error} -body {
    setup_dff
    error_of {define_corner x -process nokit -voltage 0.7 -temperature 25 -header kit_tt}
} -match glob -result {MERCS-0301 *}

test args-4 {a corner on a header never read is an error} -body {
    setup_dff
    error_of {define_corner x -process tt -voltage 0.7 -temperature 25 -header kit_nokit}
} -match glob -result {MERCS-0302 *}

test args-5 {a garbled voltage is an error} -body {
    setup_dff
    error_of {define_corner x -process tt -voltage 0,7 -temperature 25 -header kit_tt}
} -match glob -result {MERCS-0105 define_corner: -voltage must be a number*}

test args-6 {two positional arguments are an error} -body {
    setup_dff
    error_of {define_corner x y -process tt -voltage 0.7 -temperature 25 -header kit_tt}
} -match glob -result {MERCS-0103 *}

# TEMPLATES

test template-1 {a kit grid only gains points} -body {
    setup_dff
    define_template delay_template_7x7 -header kit_tt -index_1 {30 5} -index_2 {60}
    lrange [mercs::delay_template [dict get $mercs::headers kit_tt]] 0 1
} -result {{5 10 20 30 40 80 160 320} {0.72 1.44 2.88 5.76 11.52 23.04 46.08 60}}

test template-2 {a grid the header lacks needs -like} -body {
    setup_dff
    error_of {define_template wide -header kit_tt -index_1 {1 2}}
} -match glob -result {MERCS-0311 *}

# CELLS AND ARCS

test cell-1 {pins are split into inputs and outputs by the function} -body {
    setup_dff
    dict with mercs::cells DFFHQNx1_ASAP7_75t_R {}
    list $inputs $outputs $clocks [dict get $pin_states CLK] [dict get $pin_states D]
} -result {{CLK D} QN CLK {D 0} {CLK 0}}

test cell-2 {a function on a pin not in -pins is an error} -body {
    setup_dff
    error_of {define_cell X -pins {A Y} -function {Z A}}
} -match glob -result {MERCS-0321 *}

test arc-1 {an arc on an input that is not there is an error} -body {
    setup_dff
    error_of {define_arc DFFHQNx1_ASAP7_75t_R -from SE -to QN -type rising_edge}
} -match glob -result {MERCS-0331 *}

test arc-2 {edges follow from timing_type} -body {
    setup_dff
    define_cell LATCH -pins {CLK D R S Q} -function {Q IQ} -ff {IQ IQN} -clocked_on CLK -next_state D \
        -preset !S -clear !R -clear_preset_var1 L -clear_preset_var2 L
    set result {}
    foreach type {rising_edge combinational_rise combinational_fall combinational} {
        define_arc LATCH -from CLK -to Q -type $type
        lappend result [dict get [lindex $mercs::arcs end] edges]
    }
    define_arc LATCH -from S -to Q -type preset -sense negative_unate
    lappend result [dict get [lindex $mercs::arcs end] edges]
    define_arc LATCH -from R -to Q -type clear -sense positive_unate
    lappend result [dict get [lindex $mercs::arcs end] edges] [dict get [lindex $mercs::arcs end] name]
} -result {{rise fall} rise fall {rise fall} rise fall R-Q-clear}

test arc-3 {an unknown timing_type is an error} -body {
    setup_dff
    error_of {define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising}
} -match glob -result {MERCS-0333 *}

# FUNCTIONS

test function-1 {Liberty operators, with a space as and} -body {
    set values {A 1 B 0 C 1}
    lmap expression {!A A*B A+B A^C {A C} {A !B} (A+B)*!C A' {!(A*B)}} {
        mercs::evaluate $expression $values
    }
} -result {0 0 1 0 1 1 0 0 1}

test function-2 {a name without a value or a stray character is an error} -body {
    list [lindex [error_of {mercs::evaluate {A*Q} {A 1}}] 0] [lindex [error_of {mercs::evaluate {A%B} {A 1 B 0}}] 0]
} -result {MERCS-0341 MERCS-0340}

test states-1 {DFFHQN: D high sets QN low, D low sets it high} -body {
    setup_dff
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    mercs::edge_states DFFHQNx1_ASAP7_75t_R [lindex $mercs::arcs end]
} -result {0 {{D 1}} 1 {{D 0}}}

test states-2 {a scan flop has several side states per output value} -body {
    mercs::reset_all
    define_cell SDF -pins {CLK D SE SI QN} -clock CLK -ff {IQN IQNN} -clocked_on CLK \
        -next_state {!((D*!SE)+(SI*SE))} -function {QN IQN}
    define_arc SDF -from CLK -to QN -type rising_edge
    set states [mercs::edge_states SDF [lindex $mercs::arcs end]]
    list [llength [dict get $states 0]] [llength [dict get $states 1]]
} -result {4 4}

test states-3 {a when condition keeps only its states} -body {
    mercs::reset_all
    define_cell SDF -pins {CLK D SE SI QN} -clock CLK -ff {IQN IQNN} -clocked_on CLK \
        -next_state {!((D*!SE)+(SI*SE))} -function {QN IQN}
    define_arc SDF -from CLK -to QN -type rising_edge -when {!SE}
    mercs::edge_states SDF [lindex $mercs::arcs end]
} -result {0 {{D 1 SE 0 SI 0} {D 1 SE 0 SI 1}} 1 {{D 0 SE 0 SI 0} {D 0 SE 0 SI 1}}}

# WHEN CONDITIONS

# every assignment of pins on which the expression and the states disagree
proc when_misses {pins states expression} {
    set count [llength $pins]
    set given [lmap state $states {
        lmap pin $pins {dict get $state $pin}
    }]
    set misses [list]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set values [lindex $pins $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        set wanted [expr {[dict values $values] in $given}]
        set held [expr {$expression eq "" ? 1 : [mercs::evaluate $expression $values]}]
        if {$held != $wanted} {
            lappend misses $values
        }
    }
    return $misses
}

test when-1 {two states one pin apart merge into one term} -body {
    mercs::when_expression {CLK D SETN} {{CLK 1 D 0 SETN 1} {CLK 1 D 1 SETN 1}}
} -result {(CLK * SETN)}

test when-2 {one state names every pin} -body {
    mercs::when_expression {CLK D SETN} {{CLK 0 D 1 SETN 1}}
} -result {(!CLK * D * SETN)}

test when-3 {pins are written in the order given, whatever the order in the state} -body {
    list [mercs::when_expression {SETN D CLK} {{CLK 0 D 1 SETN 1}}] \
        [mercs::when_expression {CLK D SETN} {{SETN 1 D 1 CLK 0}}]
} -result {{(SETN * D * !CLK)} {(!CLK * D * SETN)}}

test when-4 {every assignment gives no condition} -body {
    set states {}
    foreach code {5 0 7 2 1 6 3 4} {
        lappend states [dict create A [expr {$code >> 2 & 1}] B [expr {$code >> 1 & 1}] C [expr {$code & 1}]]
    }
    list [mercs::when_expression {A B C} $states] [mercs::when_expression {A} {{A 1} {A 0}}]
} -result {{} {}}

test when-5 {a set that is no cube needs two terms, in either order} -body {
    list [mercs::when_expression {A B} {{A 1 B 0} {A 0 B 1}}] \
        [mercs::when_expression {A B} {{A 0 B 1} {A 1 B 0}}]
} -result {{(!A * B) + (A * !B)} {(!A * B) + (A * !B)}}

test when-6 {duplicate states count once} -body {
    list [mercs::when_expression {A B} {{A 1 B 0} {A 1 B 0}}] \
        [mercs::when_expression {A B} {{A 0 B 0} {A 0 B 0} {A 0 B 1} {A 1 B 0}}]
} -result {{(A * !B)} {(!A) + (!B)}}

test when-7 {a lone literal is written bare, as the kit writes it} -body {
    mercs::when_expression {SE SI} {{SE 0 SI 0} {SE 0 SI 1}}
} -result {!SE}

test when-8 {a cyclic set without essential terms is covered by three of its six primes} -body {
    mercs::when_expression {A B C} {{A 0 B 0 C 0} {A 0 B 0 C 1} {A 0 B 1 C 0} {A 1 B 0 C 1} {A 1 B 1 C 0} {A 1 B 1 C 1}}
} -result {(!A * !B) + (A * C) + (B * !C)}

test when-9 {the expression holds exactly on its states, for 1 to 4 pins} -body {
    mercs::reset_all
    define_cell SDFHx1 -pins {CLK D SE SI QN} -clock CLK -ff {IQN IQNN} -clocked_on CLK \
        -next_state {!((D*!SE)+(SI*SE))} -function {QN IQN}
    define_arc SDFHx1 -from CLK -to QN -type rising_edge
    set scan [mercs::edge_states SDFHx1 [lindex $mercs::arcs end]]
    set sets [list \
        {A} {{A 0}} \
        {D SE SI} [dict get $scan 0] \
        {D SE SI} [dict get $scan 1] \
        {A B C} {{A 0 B 0 C 0} {A 0 B 0 C 1} {A 0 B 1 C 0} {A 1 B 0 C 1} {A 1 B 1 C 0} {A 1 B 1 C 1}}]
    # parity of four pins, which merges nowhere
    set parity {}
    for {set code 0} {$code < 16} {incr code} {
        set values [dict create CLK [expr {$code >> 3 & 1}] D [expr {$code >> 2 & 1}] \
            SE [expr {$code >> 1 & 1}] SI [expr {$code & 1}]]
        if {([dict get $values CLK] + [dict get $values D] + [dict get $values SE] + [dict get $values SI]) % 2} {
            lappend parity $values
        }
    }
    lappend sets {CLK D SE SI} $parity
    # seeded sets of four pins
    expr {srand(7)}
    for {set draw 0} {$draw < 6} {incr draw} {
        set states {}
        for {set code 0} {$code < 16} {incr code} {
            if {rand() < 0.5} {
                lappend states [dict create CLK [expr {$code >> 3 & 1}] D [expr {$code >> 2 & 1}] \
                    SE [expr {$code >> 1 & 1}] SI [expr {$code & 1}]]
            }
        }
        lappend sets {CLK D SE SI} $states
    }
    set result [list]
    foreach {pins states} $sets {
        lappend result [llength $states] [llength [when_misses $pins $states [mercs::when_expression $pins $states]]]
    }

    # the check itself sees a wrong expression
    set wrong [list [when_misses {A} {{A 0}} A] [when_misses {A B} {{A 1 B 0} {A 0 B 1}} {(A * !B)}]]
    list [mercs::when_expression {CLK D SE SI} $parity] $result $wrong
} -result {{(!CLK * !D * !SE * SI) + (!CLK * !D * SE * !SI) + (!CLK * D * !SE * !SI) + (!CLK * D * SE * SI) + (CLK * !D * !SE * !SI) + (CLK * !D * SE * SI) + (CLK * D * !SE * SI) + (CLK * D * SE * !SI)} {1 0 4 0 4 0 6 0 8 0 5 0 5 0 9 0 10 0 6 0 9 0} {{{A 0} {A 1}} {{A 0 B 1}}}}

test when-10 {missing, stray or garbled pins and values are errors} -body {
    list [lindex [error_of {mercs::when_expression {A B} {}}] 0] \
        [lindex [error_of {mercs::when_expression {A B} {{A 1}}}] 0] \
        [lindex [error_of {mercs::when_expression {A B} {{A 1 B}}}] 0] \
        [lindex [error_of {mercs::when_expression {A B} {{A 1 B 0 C 1}}}] 0] \
        [lindex [error_of {mercs::when_expression {A B} {{A 1 A 0 B 0}}}] 0] \
        [lindex [error_of {mercs::when_expression {A B} {{A 1 B 2}}}] 0] \
        [lindex [error_of {mercs::when_expression {A B} {{A 1 B x}}}] 0] \
        [lindex [error_of {mercs::when_expression {} {{A 1}}}] 0] \
        [lindex [error_of {mercs::when_expression {A A} {{A 1}}}] 0]
} -result {MERCS-0355 MERCS-0356 MERCS-0356 MERCS-0357 MERCS-0357 MERCS-0358 MERCS-0358 MERCS-0359 MERCS-0359}

# ASYNCHRONOUS INPUTS

proc setup_asr {} {
    mercs::reset_all
    define_cell ASR -pins {CLK D RESETN SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L
    define_arc ASR -from CLK -to QN -type rising_edge
    define_arc ASR -from RESETN -to QN -type preset -sense negative_unate
    define_arc ASR -from SETN -to QN -type clear -sense positive_unate
    define_arc ASR -from SETN -to QN -type preset -sense positive_unate
}

proc arc_of {cell name} {
    return [mercs::char::arc_named $cell $name]
}

test async-1 {the clock moves QN only with RESETN and SETN high} -body {
    setup_asr
    mercs::edge_states ASR [arc_of ASR CLK-QN]
} -result {0 {{D 1 RESETN 1 SETN 1}} 1 {{D 0 RESETN 1 SETN 1}}}

test async-2 {RESETN falling raises QN only with SETN high; with both low clear_preset_var1 holds QN low} -body {
    setup_asr
    list [dict get [mercs::async_states ASR [arc_of ASR RESETN-QN-preset]] 1] \
        [dict get [mercs::async_states ASR [arc_of ASR RESETN-QN-preset]] 0]
} -result {{{CLK 0 D 0 SETN 1} {CLK 0 D 1 SETN 1} {CLK 1 D 0 SETN 1} {CLK 1 D 1 SETN 1}} {}}

test async-3 {SETN falling lowers QN at either RESETN; SETN rising raises it only with RESETN held low} -body {
    setup_asr
    set clear [dict get [mercs::async_states ASR [arc_of ASR SETN-QN-clear]] 0]
    set release [dict get [mercs::async_states ASR [arc_of ASR SETN-QN-preset]] 1]
    list [llength $clear] [lsort -unique [lmap state $clear {dict get $state RESETN}]] \
        [llength $release] [lsort -unique [lmap state $release {dict get $state RESETN}]]
} -result {8 {0 1} 4 0}

test async-4 {clear_preset_var1 H makes SETN's release move nothing and RESETN's fall move QN at either SETN} -body {
    mercs::reset_all
    define_cell ASRH -pins {CLK D RESETN SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -preset !RESETN -clear !SETN -clear_preset_var1 H -clear_preset_var2 L
    define_arc ASRH -from RESETN -to QN -type preset -sense negative_unate
    define_arc ASRH -from SETN -to QN -type preset -sense positive_unate
    list [llength [dict get [mercs::async_states ASRH [arc_of ASRH RESETN-QN-preset]] 1]] \
        [dict get [mercs::async_states ASRH [arc_of ASRH SETN-QN-preset]] 1]
} -result {8 {}}

test async-5 {a pulse of the other asynchronous input sets the starting rail; a held one needs none} -body {
    setup_asr
    list [mercs::setter ASR QN {CLK 0 D 0 RESETN 1 SETN 1} 1] \
        [mercs::setter ASR QN {CLK 1 D 1 RESETN 1 SETN 1} 0] \
        [mercs::setter ASR QN {CLK 0 D 0 RESETN 0 SETN 1} 1] \
        [mercs::setter ASR QN {CLK 0 D 0 RESETN 0 SETN 0} 0]
} -result {{RESETN 0} {SETN 0} {} {}}

test async-6 {a rail that preset and clear hold against the edge is an error} -body {
    setup_asr
    list [lindex [error_of {mercs::setter ASR QN {CLK 0 D 0 RESETN 0 SETN 1} 0}] 0] \
        [lindex [error_of {mercs::setter ASR QN {CLK 0 D 0 RESETN 0 SETN 0} 1}] 0]
} -result {MERCS-0360 MERCS-0360}

test async-7 {a preset or clear arc needs a unate sense and the ff group's preset or clear} -body {
    setup_asr
    define_cell NOCLEAR -pins {CLK D SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    list [lindex [error_of {define_arc ASR -from RESETN -to QN -type preset}] 0] \
        [lindex [error_of {define_arc ASR -from RESETN -to QN -type preset -sense non_unate}] 0] \
        [lindex [error_of {define_arc NOCLEAR -from SETN -to QN -type clear -sense positive_unate}] 0] \
        [lindex [error_of {define_cell X -pins {CLK R S Q} -ff {I IN} -clocked_on CLK -next_state R \
            -function {Q I} -preset !R -clear !S}] 0] \
        [lindex [error_of {define_cell X -pins {CLK R S Q} -ff {I IN} -clocked_on CLK -next_state R \
            -function {Q I} -preset !R -clear !S -clear_preset_var1 X -clear_preset_var2 L}] 0] \
        [lindex [error_of {define_cell X -pins {R Q} -function {Q R} -preset !R}] 0]
} -result {MERCS-0334 MERCS-0334 MERCS-0335 MERCS-0326 MERCS-0325 MERCS-0327}

# WHEN CONDITIONS OF THE RELEASE CELLS
# Each timing group's condition holds on the states of its groups and only
# on states in which its edge moves the output.

proc when_groups {cell arc_name groups} {
    set arc [arc_of $cell $arc_name]
    set lists [mercs::char::edge_state_lists $cell $arc]
    set pick [dict create]
    dict for {edge states} $lists {
        set chosen [list]
        foreach group [dict get $groups $edge] {
            lappend chosen [lmap state $states {
                expr {[apply [list state [list expr $group]] $state] ? $state : [continue]}
            }]
        }
        dict set pick $edge [dict create states $states slowest [lindex $chosen 0 0] groups $chosen]
    }
    set result [list]
    foreach timing [mercs::char::timings $cell $arc $pick] {
        set when [dict get $timing when]
        set wrong 0
        set pins [lmap pin [dict get $mercs::cells $cell inputs] {
            expr {$pin eq [dict get $arc from] ? [continue] : $pin}
        }]
        for {set code 0} {$code < (1 << [llength $pins])} {incr code} {
            set values [dict create]
            foreach pin $pins bit [lrange [split [format %08b $code] ""] end-[expr {[llength $pins] - 1}] end] {
                dict set values $pin $bit
            }
            if {$when ne "" && [mercs::evaluate $when $values]} {
                set moves 0
                dict for {edge states} $lists {
                    if {$values in $states} {
                        set moves 1
                    }
                }
                incr wrong [expr {!$moves}]
            }
        }
        lappend result [dict get $timing name] $when $wrong
    }
    return $result
}

test when-cells-1 {DFFASRHQNx1 RESETN to QN: one condition for CLK high and one for CLK low} -body {
    source_setup
    when_groups DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset \
        {rise {{[dict get $state CLK] == 1} {[dict get $state CLK] == 0}}}
} -result {RESETN-QN-preset {} 0 RESETN-QN-preset~1 {(CLK * SETN)} 0 RESETN-QN-preset~2 {(!CLK * SETN)} 0}

test when-cells-2 {DFFASRHQNx1 SETN to QN: clear by RESETN level, release only with RESETN low} -body {
    source_setup
    concat [when_groups DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear \
            {fall {{[dict get $state RESETN] == 1} {[dict get $state RESETN] == 0}}}] \
        [when_groups DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset \
            {rise {{[dict get $state CLK] == 1} {[dict get $state CLK] == 0}}}]
} -result {SETN-QN-clear {} 0 SETN-QN-clear~1 RESETN 0 SETN-QN-clear~2 !RESETN 0 SETN-QN-preset {} 0 SETN-QN-preset~1 {(CLK * !RESETN)} 0 SETN-QN-preset~2 {(!CLK * !RESETN)} 0}

test when-cells-3 {SDFHx1 CLK to QN: the data path and the scan path each give one condition over both edges} -body {
    source_setup
    when_groups SDFHx1_ASAP7_75t_R CLK-QN \
        {rise {{[dict get $state SE] == 1} {[dict get $state SE] == 0}} fall {{[dict get $state SE] == 1} {[dict get $state SE] == 0}}}
} -result {CLK-QN {} 0 CLK-QN~1 SE 0 CLK-QN~2 !SE 0}

# LATCH

proc setup_latch {} {
    mercs::reset_all
    define_cell DHL -pins {CLK D Q} -clock CLK -latch {IQ IQN} -enable CLK -data_in D -function {Q IQ}
    define_arc DHL -from CLK -to Q -type rising_edge
    define_arc DHL -from D -to Q -type combinational -sense positive_unate
}

test latch-1 {a latch opening stores D; D moves Q only while CLK is high, in either direction} -body {
    setup_latch
    list [mercs::char::edge_state_lists DHL [arc_of DHL CLK-Q]] [mercs::char::edge_state_lists DHL [arc_of DHL D-Q]] \
        [mercs::setter DHL Q {CLK 1 D 1} 1] [lindex [error_of {mercs::setter DHL Q {CLK 1 D 1} 0}] 0]
} -result {{rise {{D 1}} fall {{D 0}}} {rise {{CLK 1}} fall {{CLK 1}}} {} MERCS-0360}

test latch-2 {D to Q with CLK low moves nothing, so it has no state; a non-unate combinational arc has no edge} -body {
    setup_latch
    define_arc DHL -from D -to Q -type combinational -sense positive_unate -when !CLK
    define_arc DHL -from D -to Q -type combinational
    list [lindex [error_of {mercs::char::edge_state_lists DHL [lindex $mercs::arcs end-1]}] 0] \
        [lindex [error_of {mercs::char::edge_state_lists DHL [lindex $mercs::arcs end]}] 0]
} -result {MERCS-0711 MERCS-0362}

test latch-3 {-latch needs -enable and -data_in and excludes -ff; -enable alone is an error} -body {
    mercs::reset_all
    list [lindex [split [error_of {define_cell X -pins {CLK D Q} -latch {IQ IQN} -enable CLK -function {Q IQ}}]] 0] \
        [lindex [error_of {define_cell X -pins {CLK D Q} -latch {IQ IQN} -enable CLK -data_in D \
            -ff {IQ IQN} -clocked_on CLK -next_state D -function {Q IQ}}] 0] \
        [lindex [error_of {define_cell X -pins {CLK D Q} -enable CLK -function {Q D}}] 0]
} -result {MERCS-0104 MERCS-0328 MERCS-0329}

# CLOCK GATE

proc setup_icg {} {
    mercs::reset_all
    define_cell ICG -pins {CLK ENA SE GCLK} -clock CLK \
        -latch {IQ IQN} -enable !CLK -data_in {(ENA + SE)} -function {GCLK {(CLK * IQ)}} \
        -clock_gate {type latch_posedge_precontrol clock CLK enable ENA test SE out GCLK}
    define_arc ICG -from CLK -to GCLK -type combinational -sense positive_unate
}

test icg-1 {GCLK rises with CLK only while ENA or SE is high; it falls with CLK in every state, the enable dropped while CLK was high among them} -body {
    setup_icg
    mercs::char::edge_state_lists ICG [arc_of ICG CLK-GCLK]
} -result {rise {{ENA 0 SE 1} {ENA 1 SE 0} {ENA 1 SE 1}} fall {{ENA 0 SE 0} {ENA 0 SE 1} {ENA 1 SE 0} {ENA 1 SE 1}}}

test icg-2 {GCLK high with the enable dropped is set by opening the latch on SE, closing it, then dropping SE; low with CLK low needs no step} -body {
    setup_icg
    list [mercs::setting_steps ICG GCLK {CLK 1 ENA 0 SE 0} 1] [mercs::setting_steps ICG GCLK {CLK 1 ENA 1 SE 0} 1] \
        [mercs::setting_steps ICG GCLK {CLK 0 ENA 1 SE 0} 0] \
        [lindex [error_of {mercs::setting_steps ICG GCLK {CLK 0 ENA 1 SE 0} 1}] 0]
} -result {{{CLK 0 ENA 0 SE 1} {CLK 1 ENA 0 SE 1} {CLK 1 ENA 0 SE 0}} {{CLK 0 ENA 1 SE 0} {CLK 1 ENA 1 SE 0}} {} MERCS-0360}

test icg-3 {a clock-gate role needs a pin of the cell, and a kind} -body {
    mercs::reset_all
    list [lindex [error_of {define_cell X -pins {CLK E G} -function {G CLK} -clock_gate {clock CLK}}] 0] \
        [lindex [error_of {define_cell X -pins {CLK E G} -function {G CLK} -clock_gate {type t enable NOPE}}] 0] \
        [lindex [error_of {define_cell X -pins {CLK E G} -function {G CLK} -clock_gate {type t gate E}}] 0]
} -result {MERCS-0318 MERCS-0319 MERCS-0319}

test setting-1 {DFFHQN's QN is set by a clock edge on D, then D and the clock move to the state's levels} -body {
    setup_dff
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    list [mercs::setting_steps DFFHQNx1_ASAP7_75t_R QN {CLK 0 D 0} 0] [mercs::setting_steps DFFHQNx1_ASAP7_75t_R QN {CLK 1 D 1} 1]
} -result {{{CLK 0 D 1} {CLK 1 D 1} {CLK 1 D 0} {CLK 0 D 0}} {{CLK 0 D 0} {CLK 1 D 0} {CLK 1 D 1}}}

cleanupTests
