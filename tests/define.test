source [file join [file dirname [info script]] setup.tcl]

proc setup_dff {} {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $::fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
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
    define_cell LATCH -pins {CLK D Q} -function {Q D}
    set result {}
    foreach type {rising_edge preset clear combinational_rise combinational_fall combinational} {
        define_arc LATCH -from CLK -to Q -type $type
        lappend result [dict get [lindex $mercs::arcs end] edges]
    }
    set result
} -result {{rise fall} rise fall rise fall {rise fall}}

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

cleanupTests
