source [file join [file dirname [info script]] setup.tcl]

set pool_dir [file join $scratch pool]

# A run folder for the fake simulator.
proc fake_run {name stdout {stderr ""} {status 0}} {
    set dir [file join $::pool_dir $name]
    file delete -force $dir
    file mkdir $dir
    foreach {file text} [list fake_stdout.txt $stdout fake_stderr.txt $stderr fake_status.txt $status deck.sp "* fake\n"] {
        set channel [open [file join $dir $file] w]
        puts $channel $text
        close $channel
    }
    return $dir
}

proc with_fake {script} {
    set saved $mercs::pool::simulator
    set mercs::pool::simulator [file join $::cases fake_simulator.sh]
    try {
        uplevel 1 $script
    } finally {
        set mercs::pool::simulator $saved
    }
}

proc statuses {outcomes} {
    set result {}
    dict for {dir outcome} $outcomes {
        lappend result [file tail $dir] [dict get $outcome status] [dict get $outcome reason]
    }
    return $result
}

test pool-1 {a clean run with the model cards' warnings is ok} -body {
    with_fake {
        set dir [fake_run clean "Circuit: * fake\nmercs done" \
            "Warning: Model issue on line 99 :\nunrecognized parameter (version) - ignored"]
        statuses [mercs::pool::run [list $dir] 1]
    }
} -result {clean ok {}}

test pool-2 {a non-zero exit status is an error} -body {
    with_fake {
        statuses [mercs::pool::run [list [fake_run status "mercs done" "" 1]] 1]
    }
} -result {status error {exit status 1}}

test pool-3 {an aborted analysis with exit status 0 is an error} -body {
    with_fake {
        set dir [fake_run aborted "doAnalyses: TRAN:  Timestep too small; time = 5.2e-09\ntran simulation(s) aborted\nmercs done"]
        statuses [mercs::pool::run [list $dir] 1]
    }
} -match glob -result {aborted error {log: doAnalyses: TRAN:  Timestep too small*}}

test pool-4 {a measure that found nothing is an error} -body {
    with_fake {
        set dir [fake_run measure "Error: measure  rise_delay  trig(TARG) : out of interval\nmercs done"]
        statuses [mercs::pool::run [list $dir] 1]
    }
} -match glob -result {measure error {log: Error: measure*}}

test pool-5 {a log cut short, with no end marker, is an error} -body {
    with_fake {
        statuses [mercs::pool::run [list [fake_run cut "Circuit: * fake\nNo. of Data Rows : 1608"]] 1]
    }
} -result {cut error {log has no end marker}}

test pool-6 {five runs on two jobs all finish, each with its own status} -body {
    with_fake {
        set dirs {}
        foreach index {0 1 2 3 4} {
            lappend dirs [fake_run many_$index "mercs done" "" [expr {$index == 3}]]
        }
        set outcomes [mercs::pool::run $dirs 2]
        lmap dir $dirs {dict get $outcomes $dir status}
    }
} -result {ok ok ok error ok}

test pool-7 {a simulator that cannot start is an error} -body {
    set saved $mercs::pool::simulator
    set mercs::pool::simulator [file join $::cases no_such_simulator]
    try {
        set outcome [dict get [mercs::pool::run [list [fake_run nostart ""]] 1] [file join $::pool_dir nostart]]
    } finally {
        set mercs::pool::simulator $saved
    }
    dict get $outcome status
} -result error

test pool-8 {a real ngspice run reports its CPU time} -body {
    set dir [file join $::pool_dir ngspice]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir deck.sp] w]
    puts $channel "* rc\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 5n\necho \"mercs done\"\n.endc\n.end"
    close $channel
    set outcome [dict get [mercs::pool::run [list $dir] 1] $dir]
    list [dict get $outcome status] [string is double -strict [dict get $outcome cpu]]
} -result {ok 1}

# POINT LINES

set point_line "mercs point 0 cload=7.2e-16 hold=2E-10 tries=1 window1=1e-10,2e-10 window2=5e-10,6e-10"

test points-1 {a garbled point line in a clocked deck's log is an error} -body {
    set results {}
    foreach line [list [string map {hold=2E-10 hold=x} $point_line] [string map {" tries=1" ""} $point_line]] {
        set dir [fake_run garbled "$line\nmercs done"]
        file copy -force [file join $dir fake_stdout.txt] [file join $dir stdout.log]
        lappend results [lindex [error_of {mercs::char::point_lines $dir 7.2e-16}] 0]
    }
    set results
} -result {MERCS-0720 MERCS-0721}

test points-2 {a load with no point line is an error} -body {
    set dir [fake_run noline "$point_line\nmercs done"]
    file copy -force [file join $dir fake_stdout.txt] [file join $dir stdout.log]
    error_of {mercs::char::point_lines $dir {7.2e-16 1.44e-15}}
} -match glob -result {MERCS-0722 no point line for load 1.44e-15*}

test points-3 {a point line without its waveform file is an error} -body {
    set dir [fake_run nodata "$point_line\nmercs done"]
    file copy -force [file join $dir fake_stdout.txt] [file join $dir stdout.log]
    error_of {mercs::char::measure_clocked [dict create dir $dir output QN \
        edges {{input CLK input_edge rise} {input CLK input_edge rise}} vdd 0.7 loads {7.2e-16} \
        files {fall point_%d rise point_%d} timelines {fall {} rise {}}] {}}
} -match glob -result {MERCS-0501 waveform file point_0 is missing}

test points-4 {a point run at another load than the deck's is an error} -body {
    set dir [fake_run wrongload "$point_line\nmercs done"]
    file copy -force [file join $dir fake_stdout.txt] [file join $dir stdout.log]
    list [lindex [error_of {mercs::char::point_lines $dir 7.21e-16}] 0] \
        [lindex [error_of {mercs::char::point_lines $dir 7.2000001e-16}] 0]
} -result {MERCS-0724 no}

# A clocked point written by hand: CLK rises at 100 and 500 ps, QN falls from
# 130 to 180 ps and rises from 530 to 580 ps into 1 fF, on a 1 ps grid.
proc hand_point {name windows} {
    set dir [fake_run $name "mercs point 0 cload=1e-15 hold=0 tries=1 $windows\nmercs done"]
    file copy -force [file join $dir fake_stdout.txt] [file join $dir stdout.log]
    set lines [list "time v(clk) v(qn) i(vload)"]
    for {set t 0} {$t <= 900} {incr t} {
        set clock [mercs::measure::value_at {0 100 112.5 400 412.5 500 512.5 900} {0 0 0.7 0.7 0 0 0.7 0.7} $t]
        set output [mercs::measure::value_at {0 130 180 530 580 900} {0.7 0.7 0 0 0.7 0.7} $t]
        set current [expr {$t > 130 && $t <= 180 ? -0.7e-15 / 50e-12 : ($t > 530 && $t <= 580 ? 0.7e-15 / 50e-12 : 0.0)}]
        lappend lines [format "%.6e %.6f %.6f %.6e" [expr {$t * 1e-12}] $clock $output $current]
    }
    set channel [open [file join $dir point_0] w]
    puts $channel [join $lines \n]
    close $channel
    set timeline [dict create fall_check {80e-12 0} first {100e-12 0} fall_end {400e-12 0} \
        rise_check {400e-12 0} second {500e-12 0} stop {900e-12 0}]
    return [dict create dir $dir output QN edges {{input CLK input_edge rise} {input CLK input_edge rise}} \
        files {fall point_%d rise point_%d} timelines [dict create fall $timeline rise $timeline] \
        vdd 0.7 loads 1e-15]
}

# The same point with each edge in a file of its own, the rise's times
# counted from 400 ps.
proc hand_edges {name windows} {
    set run [hand_point $name $windows]
    set dir [dict get $run dir]
    set data [mercs::measure::read_data [file join $dir point_0]]
    foreach edge {fall rise} from {0 400e-12} to {400e-12 900e-12} {
        set lines [list "time v(clk) v(qn) i(vload)"]
        foreach time [dict get $data time] clock [dict get $data v(clk)] output [dict get $data v(qn)] \
                current [dict get $data i(vload)] {
            if {$time >= $from - 1e-15 && $time <= $to + 1e-15} {
                lappend lines [format "%.6e %.6f %.6f %.6e" [expr {$time - $from}] $clock $output $current]
            }
        }
        set channel [open [file join $dir ${edge}_0] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return [dict replace $run files {fall fall_%d rise rise_%d} timelines [dict create \
        fall [dict create fall_check {80e-12 0} first {100e-12 0} fall_end {400e-12 0}] \
        rise [dict create rise_check {0 0} second {100e-12 0} stop {500e-12 0}]]]
}

test points-5 {an output edge outside its step grid is an error, inside it is measured} -body {
    set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]
    set inside [hand_point inside "window1=1.34e-10,1.77e-10 window2=5.34e-10,5.77e-10"]
    set tables [mercs::char::measure_clocked $inside $header]
    set results [list [format %.2f [expr {[lindex [dict get $tables cell_fall] 0] * 1e12}]] \
        [format %.2f [expr {[lindex [dict get $tables fall_transition] 0] * 1e12}]]]
    foreach windows {
        "window1=1.36e-10,1.77e-10 window2=5.34e-10,5.77e-10"
        "window1=1.34e-10,1.74e-10 window2=5.34e-10,5.77e-10"
        "window1=1.34e-10,1.77e-10 window2=5.36e-10,5.77e-10"
    } {
        lappend results [lindex [error_of {mercs::char::measure_clocked [hand_point outside $windows] $header}] 0]
    }
    set results
} -result {48.75 40.00 MERCS-0723 MERCS-0723 MERCS-0723}

test points-8 {each edge in its own file on its own time axis measures as both in one file, 48.75 ps by hand; a missing rise file fails the rise only} -body {
    set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]
    set one [mercs::char::measure_clocked [hand_point one_file "window1=1.34e-10,1.77e-10 window2=5.34e-10,5.77e-10"] $header]
    set two [mercs::char::measure_clocked [hand_edges two_files "window1=1.34e-10,1.77e-10 window2=1.34e-10,1.77e-10"] $header]
    set missing [hand_edges no_rise "window1=1.34e-10,1.77e-10 window2=1.34e-10,1.77e-10"]
    file delete [file join [dict get $missing dir] rise_0]
    set measured [mercs::char::measure_edges $missing $header]
    list [expr {abs([dict get $one cell_fall] - [dict get $two cell_fall]) < 1e-18}] \
        [expr {abs([dict get $one cell_rise] - [dict get $two cell_rise]) < 1e-18}] \
        [expr {abs([dict get $one rise_transition] - [dict get $two rise_transition]) < 1e-18}] \
        [format %.2f [expr {[lindex [dict get $two cell_rise] 0] * 1e12}]] \
        [file tail [dict get [lindex [dict get $two recorded_rise] 0] file]] \
        [dict exists $measured tables cell_fall] [lindex [dict get $measured failures rise] 0]
} -result {1 1 1 48.75 rise_0 1 MERCS-0501}

test points-6 {one edge outside its step grid: its partner's tables stay, the failed edge is named with its code} -body {
    set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]
    set result [list]
    foreach windows {
        "window1=1.36e-10,1.77e-10 window2=5.34e-10,5.77e-10"
        "window1=1.34e-10,1.77e-10 window2=5.36e-10,5.77e-10"
    } {
        set measured [mercs::char::measure_edges [hand_point outside $windows] $header]
        lappend result [lsort [dict keys [dict get $measured tables]]] [dict keys [dict get $measured failures]] \
            [dict get $measured codes [lindex [dict keys [dict get $measured failures]] 0]]
    }
    set result
} -result {{cell_rise output_current_rise recorded_rise rise_transition} fall {MERCS 723} {cell_fall fall_transition output_current_fall recorded_fall} rise {MERCS 723}}

test points-7 {measure_clocked still fails on either edge with the edge's own error} -body {
    set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]
    catch {mercs::char::measure_clocked [hand_point outside "window1=1.34e-10,1.77e-10 window2=5.36e-10,5.77e-10"] $header} message options
    list [lindex $message 0] [dict get $options -errorcode]
} -result {MERCS-0723 {MERCS 723}}

# FAILED PAIR DECKS
# The arcs a pair deck leaves out: a failed helper leaves out nothing, a
# failed real edge its own arc only.

proc pair_deck {fall_arc rise_arc {fall_helper 0} {rise_helper 0}} {
    set deck [dict create]
    foreach edge {fall rise} arc [list $fall_arc $rise_arc] helper [list $fall_helper $rise_helper] {
        set item [dict create arc $arc edge $edge state {CLK 0} key "$arc/$edge/CLK0"]
        if {$helper} {
            dict set item helper 1
        }
        dict set deck $edge $item
    }
    return $deck
}

test pairs-fail-1 {a failed helper edge leaves out neither the helper's arc nor its partner's} -body {
    list [mercs::char::failed_arcs [pair_deck SETN-QN-clear RESETN-QN-preset 0 1] rise] \
        [mercs::char::failed_arcs [pair_deck SETN-QN-clear RESETN-QN-preset 1 0] fall]
} -result {{} {}}

test pairs-fail-2 {a failed real edge beside a helper leaves out its own arc only} -body {
    list [mercs::char::failed_arcs [pair_deck SETN-QN-clear RESETN-QN-preset 0 1] fall] \
        [mercs::char::failed_arcs [pair_deck SETN-QN-clear RESETN-QN-preset 0 1] {fall rise}]
} -result {SETN-QN-clear SETN-QN-clear}

test pairs-fail-3 {two real arcs: the failed edge's arc alone, both where both failed, one arc named once} -body {
    list [mercs::char::failed_arcs [pair_deck SETN-QN-clear RESETN-QN-preset] rise] \
        [mercs::char::failed_arcs [pair_deck SETN-QN-clear RESETN-QN-preset] fall] \
        [mercs::char::failed_arcs [pair_deck SETN-QN-clear RESETN-QN-preset] {fall rise}] \
        [mercs::char::failed_arcs [pair_deck CLK-QN CLK-QN] {rise fall}]
} -result {RESETN-QN-preset SETN-QN-clear {SETN-QN-clear RESETN-QN-preset} CLK-QN}

test pairs-fail-4 {an edge that is neither, and a deck without the edge, each an error} -body {
    list [error_of {mercs::char::failed_arcs [pair_deck A B] up}] \
        [error_of {mercs::char::failed_arcs [dict create fall [dict create arc A]] rise}]
} -match glob -result {{MERCS-0725 *'up'*} {MERCS-0725 *no rise item}}

# CHARACTERIZE

test characterize-1 {an arc whose runs fail is left out, listed with its run folder, and fails the script; a cell's leakage whose runs fail is left out and listed} -setup {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    set pending [file join $scratch pending]
    set channel [open $pending w]
    puts $channel "plan:ccs                                not built yet"
    close $channel
    set mercs::exit_code 0
} -body {
    with_fake {
        characterize -dir [file join $scratch characterize] -jobs 2 -pending $pending
    }
    set rows [split [string trim [mercs::kit::read_file $pending]] \n]
    set arc [lsearch -inline $rows arc:*]
    set leakage [lsearch -inline $rows leakage:*]
    list $mercs::exit_code [llength $rows] [lindex $rows 0 0] [lindex $arc 0] \
        [string match "*left out, 7 runs failed, first in *tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R/CLK-QN/slew_0: log has no end marker" $arc] \
        [dict exists $mercs::results tt_0p70v_25c DFFHQNx1_ASAP7_75t_R arcs CLK-QN] [lindex $leakage 0] \
        [string match "*left out, 8 states failed, first in *leakage/state_*/entry: log has no end marker" $leakage] \
        [dict exists $mercs::results tt_0p70v_25c DFFHQNx1_ASAP7_75t_R leakage]
} -cleanup {
    set mercs::exit_code 0
} -result {1 4 plan:ccs arc:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c/CLK-QN 1 0 leakage:DFFHQNx1_ASAP7_75t_R/tt_0p70v_25c 1 0}

test sides-1 {a failed or garbled side-state run leaves its arcs out with the reason, never a default; a missing outcome is an error} -setup {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    set cell DFFASRHQNx1_ASAP7_75t_R
    define_cell $cell -pins {CLK D RESETN SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L
    define_arc $cell -from CLK -to QN -type rising_edge
    define_arc $cell -from RESETN -to QN -type preset -sense negative_unate
    define_arc $cell -from SETN -to QN -type clear -sense positive_unate
    dict set mercs::netlists $cell [mercs::kit::cell_netlist $mercs::kit_netlist $cell]
} -body {
    set runs [mercs::char::plan_side_runs tt_0p70v_25c $cell [file join $scratch sides]]
    set outcomes [dict create]
    set first 1
    dict for {dir run} $runs {
        if {$first} {
            dict set outcomes $dir [dict create status error reason "log has no end marker" cpu 0.1]
            set first 0
            continue
        }
        set channel [open [file join $dir stdout.log] w]
        puts $channel "mercs point 0 cload=garbled hold=1e-10\nmercs done"
        close $channel
        dict set outcomes $dir [dict create status ok reason "" cpu 0.1]
    }
    set picks [mercs::char::pick_states tt_0p70v_25c $cell $runs $outcomes]
    set reasons [lmap item $mercs::left_out {
        list [lindex $item 0] [regexp {side-state run: (log has no end marker|MERCS-0720 garbled point line)} [lindex $item 1]]
    }]
    set mercs::left_out [list]
    list [dict size $runs] [dict keys [dict get $picks tt_0p70v_25c $cell]] $reasons \
        [lindex [error_of {mercs::char::pick_states tt_0p70v_25c $cell $runs [dict create]}] 0]
} -result {16 CLK-QN {{arc:DFFASRHQNx1_ASAP7_75t_R/tt_0p70v_25c/SETN-QN-clear 1} {arc:DFFASRHQNx1_ASAP7_75t_R/tt_0p70v_25c/RESETN-QN-preset 1}} MERCS-0715}

test pairs-1 {each fall takes the rise needing the fewest setting pulses, a half more for another related pin; rises left over pair with the cheapest fall, measured twice; a missing direction takes helpers, and a cell with none fails its items} -setup {
    mercs::reset_all
    set cell DFFASRHQNx1_ASAP7_75t_R
    define_cell $cell -pins {CLK D RESETN SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L
    define_arc $cell -from RESETN -to QN -type preset -sense negative_unate
    define_arc $cell -from SETN -to QN -type clear -sense positive_unate
    define_arc $cell -from SETN -to QN -type preset -sense positive_unate
} -body {
    set items [list]
    foreach arc [lrange $mercs::arcs 0 end] {
        dict for {edge states} [mercs::char::edge_state_lists $cell $arc] {
            foreach state [lrange $states 0 1] {
                lappend items [mercs::char::item $arc $edge $state]
            }
        }
    }
    set decks [mercs::char::pair_items $cell $items]
    set names [lmap deck [dict get $decks decks] {mercs::char::deck_name $deck}]
    set costs [lmap deck [dict get $decks decks] {mercs::char::pair_cost $cell [dict get $deck fall] [dict get $deck rise]}]
    set clears [lmap item $items {expr {[dict get $item edge] eq "fall" ? $item : [continue]}}]
    set helped [lmap deck [dict get [mercs::char::pair_items $cell $clears] decks] {mercs::char::deck_name $deck}]
    define_cell CLEARONLY -pins {CLK D SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} -clear !SETN
    define_arc CLEARONLY -from SETN -to QN -type clear -sense positive_unate
    set alone [mercs::char::item [mercs::char::arc_named CLEARONLY SETN-QN-clear] fall {CLK 0 D 0}]
    list $names $costs $helped [dict get [mercs::char::pair_items $cell $clears] failures] \
        [lindex [dict get [mercs::char::pair_items CLEARONLY [list $alone]] failures] 1 0]
} -result {{SETN-QN-clear.CLK0D0RESETN0+SETN-QN-preset.CLK0D0RESETN0 SETN-QN-clear.CLK0D0RESETN1+SETN-QN-preset.CLK0D1RESETN0 SETN-QN-clear.CLK0D0RESETN0+RESETN-QN-preset.CLK0D0SETN1 SETN-QN-clear.CLK0D0RESETN0+RESETN-QN-preset.CLK0D1SETN1} {0.0 1.0 1.5 1.5} {SETN-QN-clear.CLK0D0RESETN0+SETN-QN-preset.CLK0D0RESETN0 SETN-QN-clear.CLK0D0RESETN1+RESETN-QN-preset.CLK0D0SETN1} {} MERCS-0714}

test pairs-fail-5 {the helper items that pair_items adds to clears alone carry the helper mark, the clears themselves none} -setup {
    mercs::reset_all
    set cell DFFASRHQNx1_ASAP7_75t_R
    define_cell $cell -pins {CLK D RESETN SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L
    define_arc $cell -from RESETN -to QN -type preset -sense negative_unate
    define_arc $cell -from SETN -to QN -type clear -sense positive_unate
} -body {
    set clears [list]
    set arc [mercs::char::arc_named $cell SETN-QN-clear]
    foreach state [lrange [dict get [mercs::char::edge_state_lists $cell $arc] fall] 0 1] {
        lappend clears [mercs::char::item $arc fall $state]
    }
    set marks [list]
    foreach deck [dict get [mercs::char::pair_items $cell $clears] decks] {
        foreach edge {fall rise} {
            lappend marks [expr {[dict exists $deck $edge helper] ? "$edge helper" : "$edge own"}]
        }
    }
    lsort -unique $marks
} -result {{fall own} {rise helper}}

test results-1 {saved results read back; a missing, foreign or garbled results file is an error} -body {
    set dir [file join $pool_dir results]
    file delete -force $dir
    set mercs::results [dict create tt_0p70v_25c [dict create CELL [dict create pins {A {rise 1e-15 fall 2e-15}}]]]
    set mercs::left_out [list [list arc:CELL/tt_0p70v_25c/A-Y "left out" 1 1 "" reason]]
    mercs::char::save_results $dir
    set mercs::results [dict create]
    set mercs::left_out [list]
    set results [list [load_results -dir $dir] [dict get $mercs::results tt_0p70v_25c CELL pins A fall] \
        [lindex $mercs::left_out 0 0]]
    foreach text [list "" "mercs_results 2 results {} left_out {}" "mercs_results 1 results {}" "three odd words"] {
        set channel [open [file join $dir results.tcl] w]
        puts $channel $text
        close $channel
        lappend results [lindex [error_of {load_results -dir $dir}] 0]
    }
    file delete [file join $dir results.tcl]
    lappend results [lindex [error_of {load_results -dir $dir}] 0]
} -result {1 2e-15 arc:CELL/tt_0p70v_25c/A-Y MERCS-0740 MERCS-0740 MERCS-0740 MERCS-0740 MERCS-0201}

cleanupTests
