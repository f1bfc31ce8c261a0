source [file join [file dirname [info script]] setup.tcl]

# THE SLOWEST GROUP AT EACH POINT
# Two groups of a rise edge on a 2 by 3 grid whose delays cross: the first
# is slower at slew 0, the second at slew 1. Every entry differs, and each
# group's transition, vector and record name their group and point.

proc edge_group {label delays} {
    set group [dict create cell_rise $delays]
    foreach name {rise_transition output_current_rise recorded_rise} {
        dict set group $name [lmap row $delays slew {0 1} {
            lmap delay $row load {0 1 2} {list $name $label $slew $load}
        }]
    }
    return $group
}

set first [edge_group first {{40e-12 50e-12 60e-12} {70e-12 80e-12 95e-12}}]
set second [edge_group second {{35e-12 48e-12 59e-12} {72e-12 84e-12 90e-12}}]

test slowest-1 {each point takes the delay, transition, vector and record of the group slowest there} -body {
    set result [mercs::char::slowest_tables rise [list $first $second]]
    set tables [dict get $result tables]
    list [dict get $result taken] [dict get $tables cell_rise] [lindex [dict get $tables rise_transition] 1 0] \
        [lindex [dict get $tables output_current_rise] 1 2] [lindex [dict get $tables recorded_rise] 0 1]
} -result {{{0 0 0} {1 1 0}} {{40e-12 50e-12 60e-12} {72e-12 84e-12 95e-12}} {rise_transition second 1 0} {output_current_rise first 1 2} {recorded_rise first 0 1}}

test slowest-2 {the groups in the other order give the same tables} -body {
    set forward [mercs::char::slowest_tables rise [list $first $second]]
    set backward [mercs::char::slowest_tables rise [list $second $first]]
    list [expr {[dict get $forward tables] eq [dict get $backward tables]}] [dict get $backward taken]
} -result {1 {{1 1 1} {0 0 1}}}

test slowest-3 {a middle group slowest at one point only is taken there; an exact tie takes the first} -body {
    set middle [edge_group middle {{41e-12 50e-12 1e-12} {1e-12 1e-12 1e-12}}]
    list [dict get [mercs::char::slowest_tables rise [list $first $middle $second]] taken] \
        [dict get [mercs::char::slowest_tables rise [list $second $middle $first]] taken]
} -result {{{1 0 0} {2 2 0}} {{1 1 2} {0 0 2}}}

test slowest-4 {no group, a group without delays or with a table of another shape, and a garbled delay are errors} -body {
    set short [dict replace $second rise_transition {{a b c} {d e}}]
    set missing [dict remove $second output_current_rise]
    list [lindex [error_of {mercs::char::slowest_tables rise {}}] 0] \
        [lindex [error_of {mercs::char::slowest_tables fall [list $first $second]}] 0] \
        [lindex [error_of {mercs::char::slowest_tables rise [list $first $short]}] 0] \
        [lindex [error_of {mercs::char::slowest_tables rise [list $first $missing]}] 0] \
        {*}[lmap delay {x nan inf -1e-12 {}} {
            set garbled [dict replace $second cell_rise [list [list 35e-12 $delay 59e-12] {72e-12 84e-12 90e-12}]]
            lindex [error_of {mercs::char::slowest_tables rise [list $first $garbled]}] 0
        }]
} -result {MERCS-0716 MERCS-0716 MERCS-0716 MERCS-0716 MERCS-0717 MERCS-0717 MERCS-0717 MERCS-0717 MERCS-0717}

# ASSEMBLY
# DFFASRHQNx1's RESETN to QN on a 2 by 2 grid, with the release's delays at
# ff_0p77v_125c at 5 ps and 0.72 fF and at 320 ps and 46.08 fF (make lib at
# commit 5832af9) and made-up ones at the other two corners: CLK low is the
# slowest state by its mean and leads the first group, yet CLK high is
# slower at 5 ps.

proc assembly_setup {} {
    mercs::reset_all
    define_cell DFFASRHQNx1_ASAP7_75t_R -pins {CLK D RESETN SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L
    define_arc DFFASRHQNx1_ASAP7_75t_R -from RESETN -to QN -type preset -sense negative_unate
    set low {CLK 0 D 0 SETN 1}
    set high {CLK 1 D 0 SETN 1}
    set pick [dict create rise [dict create states [list $low $high] delays {} slowest $low \
        groups [list [list $low] [list $high]]]]
    set picks [dict create ff_0p77v_125c [dict create DFFASRHQNx1_ASAP7_75t_R [dict create RESETN-QN-preset $pick]]]
    set rows [dict create]
    foreach state {CLK0D0SETN1 CLK1D0SETN1} delays {{{39.19e-12 60.5e-12} {150.2e-12 225.98e-12}} {{49.16e-12 70.3e-12} {140.7e-12 210.17e-12}}} {
        foreach slew {0 1} row $delays {
            dict set rows ff_0p77v_125c DFFASRHQNx1_ASAP7_75t_R items RESETN-QN-preset/rise/$state $slew [dict create \
                cell_rise $row rise_transition [lmap delay $row {expr {$delay / 2}}] \
                output_current_rise [list "$state $slew 0" "$state $slew 1"] recorded_rise [list "run $state $slew 0" "run $state $slew 1"]]
        }
    }
    foreach slew {0 1} {
        foreach pin {CLK D RESETN SETN} {
            dict set rows ff_0p77v_125c DFFASRHQNx1_ASAP7_75t_R pins $slew $pin \
                {rise 0.5e-15 fall 0.6e-15 c1_rise 0.4e-15 c1_fall 0.5e-15 c2_rise 0.6e-15 c2_fall 0.7e-15}
        }
    }
    mercs::char::assemble ff_0p77v_125c DFFASRHQNx1_ASAP7_75t_R [dict create rows $rows] 0 $picks
    return [dict get $mercs::results ff_0p77v_125c DFFASRHQNx1_ASAP7_75t_R]
}

test assembly-1 {the arc without `when` takes CLK high's tables at 5 ps and CLK low's at 320 ps; each `when` group keeps its own} -body {
    set result [assembly_setup]
    set arcs [dict get $result arcs]
    list [lsort [dict keys $arcs]] [dict get $arcs RESETN-QN-preset cell_rise] [dict get $arcs RESETN-QN-preset rise_transition] \
        [dict get $arcs RESETN-QN-preset output_current_rise] [dict get $arcs RESETN-QN-preset recorded_rise] \
        [dict get $arcs RESETN-QN-preset~1 cell_rise] [dict get $arcs RESETN-QN-preset~2 when] \
        [dict get $result sides RESETN-QN-preset rise taken]
} -result {{RESETN-QN-preset RESETN-QN-preset~1 RESETN-QN-preset~2} {{49.16e-12 70.3e-12} {150.2e-12 225.98e-12}} {{2.458e-11 3.515e-11} {7.51e-11 1.1299e-10}} {{{CLK1D0SETN1 0 0} {CLK1D0SETN1 0 1}} {{CLK0D0SETN1 1 0} {CLK0D0SETN1 1 1}}} {{{run CLK1D0SETN1 0 0} {run CLK1D0SETN1 0 1}} {{run CLK0D0SETN1 1 0} {run CLK0D0SETN1 1 1}}} {{39.19e-12 60.5e-12} {150.2e-12 225.98e-12}} {(CLK * !D * SETN)} {{1 1} {0 0}}}

cleanupTests
