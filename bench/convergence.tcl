# Step and hold convergence of the clocked deck.
# Usage: bin/mercs bench/convergence.tcl [REPORT.md]

source [file join [file dirname [info script]] .. chars setup.tcl]

set report [expr {[llength $argv] ? [lindex $argv 0] : "build/bench/convergence.md"}]
set base build/bench/convergence
set cell DFFHQNx1_ASAP7_75t_R
set corner_names {ff_0p77v_0c ss_0p63v_125c}
set slew_indices {0 3 6}
set bound 0.2

# VARIANTS
# Each is a set of deck settings; `half_step` halves every step and grid
# spacing at the same grid widths, `half_lte_step` quarters trtol, which
# halves the steps that the truncation error sets at second order,
# `double_hold` doubles every hold and settling time, `default_abstol` takes
# ngspice's own abstol, and `power_up` is the deck that the saved states
# replaced, with its own settings.
set chosen [dict create]
foreach name {start abstol trtol tmax state_tmax slew_divisor output_half_count input_divisor input_half_count
              hold_factor hold_min settle_min state_hold} {
    dict set chosen $name [set mercs::deck::$name]
}
set variants [dict create chosen $chosen]
dict set variants half_step [dict merge $chosen [dict create \
    tmax [expr {[dict get $chosen tmax] / 2.0}] \
    state_tmax [expr {[dict get $chosen state_tmax] / 2.0}] \
    slew_divisor [expr {[dict get $chosen slew_divisor] * 2}] \
    output_half_count [expr {[dict get $chosen output_half_count] * 2}] \
    input_divisor [expr {[dict get $chosen input_divisor] * 2}] \
    input_half_count [expr {[dict get $chosen input_half_count] * 2}]]]
dict set variants half_lte_step [dict merge $chosen [dict create trtol [expr {[dict get $chosen trtol] / 4.0}]]]
dict set variants double_hold [dict merge $chosen [dict create \
    hold_factor [expr {[dict get $chosen hold_factor] * 2}] \
    hold_min [expr {[dict get $chosen hold_min] * 2}] \
    settle_min [expr {[dict get $chosen settle_min] * 2}] \
    state_hold [expr {[dict get $chosen state_hold] * 2}]]]
dict set variants default_abstol [dict merge $chosen [dict create abstol 1e-12]]
dict set variants power_up [dict merge $chosen [dict create \
    start power_up tmax 20e-12 output_half_count 20]]

# DECKS
file delete -force $base
mercs::char::load_netlists [list $cell]
set arc [lindex [lmap arc $mercs::arcs {expr {[dict get $arc cell] eq $cell ? $arc : [continue]}}] 0]
lassign [mercs::char::arc_states $cell $arc] preset first second
set runs [dict create]
dict for {variant settings} $variants {
    dict for {name value} $settings {
        set mercs::deck::$name $value
    }
    foreach corner_name $corner_names {
        set header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
        lassign [mercs::delay_template $header] slews loads
        set loads [lmap load $loads {expr {$load * [dict get $header load_scale]}}]
        foreach index $slew_indices {
            set slew [expr {[lindex $slews $index] * [dict get $header time_scale]}]
            set dir [file join $base $variant $corner_name slew_$index]
            dict set runs $dir [dict merge \
                [mercs::deck::write_clocked $dir $corner_name $cell $arc $slew $loads $preset $first $second] \
                [dict create arc $arc variant $variant corner $corner_name slew_index $index header $header]]
        }
    }
}
dict for {name value} $chosen {
    set mercs::deck::$name $value
}
set outcomes [mercs::pool::run [dict keys $runs] [mercs::pool::core_count]]

# FIGURES
# Delay, transition and CCS charge of both edges at the first and the last
# load, by variant, corner, slew index, load index and edge.
set figures [dict create]
set cost [dict create]
dict for {dir run} $runs {
    set outcome [dict get $outcomes $dir]
    if {[dict get $outcome status] ne "ok"} {
        error "[mercs::pool::relative $dir]: [dict get $outcome reason]"
    }
    set tables [mercs::char::measure_clocked $run [dict get $run header]]
    set key [list [dict get $run variant] [dict get $run corner] [dict get $run slew_index]]
    foreach load_index [list 0 [expr {[llength [dict get $run loads]] - 1}]] {
        foreach edge {rise fall} {
            set vector [lindex [dict get $tables output_current_$edge] $load_index]
            dict set figures {*}$key $load_index $edge [dict create \
                delay [lindex [dict get $tables cell_$edge] $load_index] \
                transition [lindex [dict get $tables ${edge}_transition] $load_index] \
                charge [dict get $vector charge] \
                load_charge [dict get $vector expected_charge]]
        }
    }
    dict lappend cost [dict get $run variant] \
        [expr {double([mercs::char::timepoints $dir]) / [llength [dict get $run loads]]}]
}

# CHANGES
proc change {figures variant corner_name index load_index edge name} {
    set reference [dict get $figures chosen $corner_name $index $load_index $edge $name]
    set value [dict get $figures $variant $corner_name $index $load_index $edge $name]
    return [expr {100.0 * abs($value - $reference) / abs($reference)}]
}

set commit [exec git rev-parse --short HEAD]
set lines [list \
    "# Step and hold convergence" \
    "" \
    "Written by `bin/mercs bench/convergence.tcl` at commit $commit (deck settings of the working tree), for $cell CLK to QN. Each figure is the largest change against the chosen settings, in percent, over both edges; the bound is $bound %. The CCS charge is the integral of the written vector, and C dV the load's charge between the vector's ends in the same run." \
    "" \
    "| corner | slew (ps) | load (fF) | variant | delay | transition | CCS charge | C dV | result |" \
    "|---|---|---|---|---|---|---|---|---|"]
set worst 0.0
foreach corner_name $corner_names {
    set header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
    lassign [mercs::delay_template $header] slews loads
    foreach index $slew_indices {
        foreach load_index [list 0 [expr {[llength $loads] - 1}]] {
            foreach variant {half_step half_lte_step double_hold default_abstol power_up} {
                set row [list]
                set largest 0.0
                foreach name {delay transition charge load_charge} {
                    set value [tcl::mathfunc::max {*}[lmap edge {rise fall} {
                        change $figures $variant $corner_name $index $load_index $edge $name}]]
                    set largest [expr {max($largest, $value)}]
                    lappend row [format %.3f $value]
                }
                set worst [expr {max($worst, $largest)}]
                lappend lines "| $corner_name | [lindex $slews $index] | [lindex $loads $load_index] | $variant | [join $row " | "] | [expr {$largest < $bound ? "met" : "MISSED"}] |"
            }
        }
    }
}
lappend lines "" "| variant | timepoints a load point, state or coarse run included, mean |" "|---|---|"
dict for {variant values} $cost {
    lappend lines "| $variant | [format %.0f [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]] |"
}
lappend lines "" "Chosen settings: [join [lmap {name value} $chosen {string cat $name " " $value}] ", "]."
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
if {$worst >= $bound} {
    puts stderr "convergence: a figure moved by [format %.3f $worst] %, not under $bound %"
    set mercs::exit_code 1
}
