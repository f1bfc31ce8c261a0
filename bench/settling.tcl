# Delay against the settling time after the setting edges, for the table
# deck's state run.
# Usage: bin/mercs bench/settling.tcl [REPORT.md]

source [file join [file dirname [info script]] .. chars setup.tcl]

set report [expr {[llength $argv] ? [lindex $argv 0] : "build/bench/settling.md"}]
set base build/bench/settling
set corner_name tt_0p70v_25c
set holds {deck 2e-9 5e-9 20e-9 100e-9 1e-6}
set tmax_share 50                       ;# the state run's maximum step: its hold over this

# CASES
# DHLx1's D to Q with CLK high, and DFFHQNx1's CLK to QN, each at its
# first load and at 5.76 fF.
set header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
mercs::char::load_netlists {DHLx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}
set latch DHLx1_ASAP7_75t_R
lassign [mercs::char::async_edges $latch \
    [mercs::char::item [mercs::char::arc_named $latch D-Q] fall {CLK 1}] \
    [mercs::char::item [mercs::char::arc_named $latch D-Q] rise {CLK 1}]] latch_fall latch_rise
set flop DFFHQNx1_ASAP7_75t_R
set flop_arc [mercs::char::arc_named $flop CLK-QN]
lassign [mercs::char::arc_states $flop $flop_arc] preset first second

file delete -force $base
set runs [dict create]
set kept [list $mercs::deck::state_hold $mercs::deck::state_tmax $mercs::deck::settle_min]
foreach hold $holds {
    lassign $kept mercs::deck::state_hold mercs::deck::state_tmax mercs::deck::settle_min
    if {$hold ne "deck"} {
        set mercs::deck::state_hold $hold
        set mercs::deck::settle_min $hold
        set mercs::deck::state_tmax [expr {max($hold / $tmax_share, $mercs::deck::state_tmax)}]
    }
    dict set runs [list $latch $hold] [mercs::deck::write_async [file join $base latch $hold] $corner_name $latch \
        $latch_fall $latch_rise 20e-12 {0.72e-15 5.76e-15}]
    dict set runs [list $flop $hold] [mercs::deck::write_clocked [file join $base flop $hold] $corner_name $flop \
        $flop_arc 40e-12 {0.72e-15 5.76e-15} $preset $first $second]
}
lassign $kept mercs::deck::state_hold mercs::deck::state_tmax mercs::deck::settle_min
set outcomes [mercs::pool::run [lmap run [dict values $runs] {dict get $run dir}] [mercs::pool::core_count]]

# FIGURES
set rows [dict create]
dict for {key run} $runs {
    set outcome [dict get $outcomes [dict get $run dir]]
    if {[dict get $outcome status] ne "ok"} {
        error "settling: [mercs::pool::relative [dict get $run dir]]: [dict get $outcome reason]"
    }
    dict set rows {*}$key [mercs::char::measure_clocked $run $header]
}

# REPORT
set commit [exec git rev-parse --short HEAD]
set lines [list \
    "# Delay against settling time" \
    "" \
    "Written by `bin/mercs bench/settling.tcl` at commit $commit (deck of the working tree), at $corner_name. Each row is the table deck with every hold of its state run and the data's settling before each measured edge set to the time given, so that each measured edge starts that long after the last input that moved before it; the deck's own are a 1 ns hold and 300 ps of settling. DHLx1 is D to Q with CLK high at 20 ps, DFFHQNx1 CLK to QN at 40 ps; delays in ps, and their change against the deck's own in percent." \
    "" \
    "| cell | load (fF) | hold and settling (s) | fall delay | change | rise delay | change |" \
    "|---|---|---|---|---|---|---|"]
foreach cell [list $latch $flop] {
    foreach load_index {0 1} load {0.72 5.76} {
        set reference [dict get $rows $cell deck]
        foreach hold $holds {
            set tables [dict get $rows $cell $hold]
            set row [list $cell $load [expr {$hold eq "deck" ? "deck" : [format %.3g $hold]}]]
            foreach edge {fall rise} {
                set delay [lindex [dict get $tables cell_$edge] $load_index]
                set base_delay [lindex [dict get $reference cell_$edge] $load_index]
                lappend row [format %.3f [expr {$delay * 1e12}]] \
                    [format %+.2f [expr {100.0 * ($delay - $base_delay) / $base_delay}]]
            }
            lappend lines "| [join $row " | "] |"
        }
    }
}
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
