source [file join [file dirname [info script]] setup.tcl]

# The table deck from its saved states against the deck it replaced, which
# sets the state from power-up in every run, at one point of the fastest and
# the slowest corner.

set saved_dir [file join $scratch saved_state]
file delete -force $saved_dir

mercs::reset_all
foreach process {SS FF} {
    read_kit_header -name kit_[string tolower $process] \
        [file join $fixtures asap7sc7p5t_SEQ_RVT_${process}_header.lib]
}
define_corner ff_0p77v_0c -process ff -voltage 0.77 -temperature 0 -header kit_ff
define_corner ss_0p63v_100c -process ss -voltage 0.63 -temperature 100 -header kit_ss
define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
    -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
dict set mercs::netlists DFFHQNx1_ASAP7_75t_R \
    [mercs::kit::cell_netlist $mercs::kit_netlist DFFHQNx1_ASAP7_75t_R]

# The settings of the power-up deck as it was characterised with.
set present {start power_up tmax 20e-12 output_half_count 20}

proc write_point {dir corner settings} {
    set kept [dict create]
    dict for {name value} $settings {
        dict set kept $name [set mercs::deck::$name]
        set mercs::deck::$name $value
    }
    set arc [mercs::char::arc_named DFFHQNx1_ASAP7_75t_R CLK-QN]
    lassign [mercs::char::arc_states DFFHQNx1_ASAP7_75t_R $arc] preset first second
    set run [mercs::deck::write_clocked $dir $corner DFFHQNx1_ASAP7_75t_R $arc 40e-12 {5.76e-15} \
        $preset $first $second]
    dict for {name value} $kept {
        set mercs::deck::$name $value
    }
    return $run
}

set runs [dict create]
foreach corner {ff_0p77v_0c ss_0p63v_100c} {
    dict set runs $corner saved [write_point [file join $saved_dir $corner saved] $corner {}]
    dict set runs $corner power_up [write_point [file join $saved_dir $corner power_up] $corner $present]
}
set outcomes [mercs::pool::run [concat {*}[lmap {corner pair} $runs {
    list [dict get $pair saved dir] [dict get $pair power_up dir]
}]] 2]

# The largest change of delay, transition and CCS charge over both edges,
# in percent of the power-up deck's.
proc largest_change {corner} {
    set header [dict get $mercs::headers [dict get $mercs::corners $corner header]]
    foreach start {saved power_up} {
        set tables($start) [mercs::char::measure_clocked [dict get $::runs $corner $start] $header]
    }
    set largest 0.0
    foreach edge {fall rise} {
        set figures [dict create]
        foreach start {saved power_up} {
            set vector [lindex [dict get $tables($start) output_current_$edge] 0]
            dict set figures $start [list [lindex [dict get $tables($start) cell_$edge] 0] \
                [lindex [dict get $tables($start) ${edge}_transition] 0] [dict get $vector charge]]
        }
        foreach saved [dict get $figures saved] power_up [dict get $figures power_up] name {delay transition charge} {
            set change [expr {100.0 * abs($saved - $power_up) / abs($power_up)}]
            puts [format "%s %s %s: saved %.6g, power-up %.6g, %.3f %%" $corner $edge $name $saved $power_up $change]
            set largest [expr {max($largest, $change)}]
        }
    }
    return $largest
}

test saved-state-1 {every run of both decks finished} -body {
    lsort -unique [lmap {dir outcome} $outcomes {dict get $outcome status}]
} -result ok

test saved-state-2 {at ff_0p77v_0c, 40 ps and 5.76 fF, delay, transition and CCS charge of both edges within 0.2% of the power-up deck} -body {
    expr {[largest_change ff_0p77v_0c] < 0.2}
} -result 1

test saved-state-3 {at ss_0p63v_100c, 40 ps and 5.76 fF, delay, transition and CCS charge of both edges within 0.2% of the power-up deck} -body {
    expr {[largest_change ss_0p63v_100c] < 0.2}
} -result 1

test saved-state-4 {a start that is neither saved nor power_up is an error} -body {
    lindex [error_of {write_point [file join $saved_dir wrong] ff_0p77v_0c {start cold}}] 0
} -result MERCS-0415

cleanupTests
