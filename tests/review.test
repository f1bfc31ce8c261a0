source [file join [file dirname [info script]] setup.tcl]

# Decks that failed during the design review, kept as cases, and the decks
# of the product that must run where they failed.

set review_dir [file join $scratch review]
file delete -force $review_dir

proc review_setup {} {
    mercs::reset_all
    foreach process {TT SS FF} {
        read_kit_header -name kit_[string tolower $process] \
            [file join $::fixtures asap7sc7p5t_SEQ_RVT_${process}_header.lib]
    }
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_corner ss_0p63v_m40c -process ss -voltage 0.63 -temperature -40 -header kit_ss
    define_corner ff_0p77v_0c -process ff -voltage 0.77 -temperature 0 -header kit_ff
    define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
    define_corner ff_0p77v_125c -process ff -voltage 0.77 -temperature 125 -header kit_ff
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    dict set mercs::netlists DFFHQNx1_ASAP7_75t_R \
        [mercs::kit::cell_netlist $mercs::kit_netlist DFFHQNx1_ASAP7_75t_R]
}

proc clocked_run {name corner slew loads} {
    set arc [mercs::char::arc_named DFFHQNx1_ASAP7_75t_R CLK-QN]
    lassign [mercs::char::arc_states DFFHQNx1_ASAP7_75t_R $arc] preset first second
    set run [mercs::deck::write_clocked [file join $::review_dir $name] $corner \
        DFFHQNx1_ASAP7_75t_R $arc $slew $loads $preset $first $second]
    return [dict merge $run [dict create arc $arc]]
}

proc edit_deck {run edits} {
    set filename [file join [dict get $run dir] deck.sp]
    set text [mercs::kit::read_file $filename]
    foreach {pattern replacement} $edits {
        if {![regsub -line -all $pattern $text $replacement text]} {
            error "deck edit '$pattern' matched nothing"
        }
    }
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
}

review_setup
set header_ss [dict get $mercs::headers kit_ss]
set header_ff [dict get $mercs::headers kit_ff]
set header_tt [dict get $mercs::headers kit_tt]

# DECKS
# The cold start: the product's deck at ss -40 C, and the review's form of
# it with a steady supply and no uic.
set runs [dict create]
dict set runs cold [clocked_run cold ss_0p63v_m40c 20e-12 {0.72e-15}]
dict set runs cold_no_uic [clocked_run cold_no_uic ss_0p63v_m40c 20e-12 {0.72e-15}]
edit_deck [dict get $runs cold_no_uic] {{^vvdd vdd 0 pwl.*$} {vvdd vdd 0 {vdd}} { uic$} {}}

# The 46.08 fF column at the fastest and the slowest corner of that column
# in the CI sample's tables, and the review's form: default tolerances at a
# 20 ps maximum step.
foreach corner {ff_0p77v_0c ss_0p63v_125c} {
    set index 0
    foreach slew {5 10 20 40 80 160 320} {
        dict set runs ${corner}_$index [clocked_run heavy_${corner}_$index $corner [expr {$slew * 1e-12}] {46.08e-15}]
        incr index
    }
}
dict set runs default_tolerances [clocked_run default_tolerances ss_0p63v_125c 10e-12 {46.08e-15}]
edit_deck [dict get $runs default_tolerances] {{^\.options .*$} {.options klu} {^let hold = .*$} {let hold = 2e-9}}

# The second review's case 1: DFFASRHQNx1's RESETN to QN with CLK low and
# with CLK high.
set side_netlist [mercs::kit::cell_netlist $mercs::kit_netlist DFFASRHQNx1_ASAP7_75t_R]
set template [mercs::kit::read_file [file join $cases resetn_side_state.sp]]
foreach level {low high} source {
    {pwl(0 0 500p 0 520p 0.7 800p 0.7 820p 0)}
    {pwl(0 0 500p 0 520p 0.7 800p 0.7 820p 0 1100p 0 1120p 0.7)}
} {
    set dir [file join $review_dir resetn_clk_$level]
    file mkdir $dir
    foreach {name text} [list cell.sp [dict get $side_netlist text] deck.sp [string map [list \
            @CLK_LEVEL@ $level @CLK_SOURCE@ $source \
            @MODELS@ [file join $mercs::pdk_root asap7 models ngspice 7nm_TT.pm]] $template]] {
        set channel [open [file join $dir $name] w]
        puts $channel $text
        close $channel
    }
    mercs::deck::write_spiceinit $dir
    dict set runs resetn_clk_$level [dict create dir $dir]
}

# The side states of DFFASRHQNx1's RESETN to QN at the 5 ps row's load
# corners, CLK low and CLK high, each paired with a clear, as the product's
# side-state runs are; and SETN's fall and release with RESETN held low,
# which signoff does not simulate, in the product's deck and in a deck
# written by hand.
define_cell DFFASRHQNx1_ASAP7_75t_R -pins {CLK D RESETN SETN QN} -clock CLK \
    -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
    -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L
define_arc DFFASRHQNx1_ASAP7_75t_R -from RESETN -to QN -type preset -sense negative_unate
define_arc DFFASRHQNx1_ASAP7_75t_R -from SETN -to QN -type clear -sense positive_unate
define_arc DFFASRHQNx1_ASAP7_75t_R -from SETN -to QN -type preset -sense positive_unate
dict set mercs::netlists DFFASRHQNx1_ASAP7_75t_R $side_netlist

proc async_run {name fall rise slew loads {corner tt_0p70v_25c}} {
    set cell DFFASRHQNx1_ASAP7_75t_R
    lassign $fall fall_arc fall_state
    lassign $rise rise_arc rise_state
    set deck [dict create \
        fall [mercs::char::item [mercs::char::arc_named $cell $fall_arc] fall $fall_state] \
        rise [mercs::char::item [mercs::char::arc_named $cell $rise_arc] rise $rise_state]]
    return [mercs::char::write_pair [file join $::review_dir $name] $corner $cell $deck $slew $loads]
}

foreach level {0 1} name {asr_clk_low asr_clk_high} {
    dict set runs $name [async_run $name [list SETN-QN-clear [list CLK $level D 0 RESETN 1]] \
        [list RESETN-QN-preset [list CLK $level D 0 SETN 1]] 5e-12 {0.72e-15 1.44e-15 46.08e-15}]
}
lassign [mercs::char::async_edges DFFASRHQNx1_ASAP7_75t_R \
    [mercs::char::item [mercs::char::arc_named DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear] fall {CLK 0 D 0 RESETN 1}] \
    [mercs::char::item [mercs::char::arc_named DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset] rise {CLK 0 D 0 SETN 1}]] \
    fall_edge rise_edge
dict set runs asr_wrong_rail [mercs::deck::write_async [file join $review_dir asr_wrong_rail] tt_0p70v_25c \
    DFFASRHQNx1_ASAP7_75t_R [dict replace $fall_edge steps [list [dict replace [dict get $fall_edge levels] SETN 0] \
        [dict get $fall_edge levels]]] $rise_edge 5e-12 {0.72e-15}]
dict set runs asr_refine [async_run asr_refine {SETN-QN-clear {CLK 1 D 1 RESETN 0}} \
    {RESETN-QN-preset {CLK 1 D 0 SETN 1}} 5e-12 {0.72e-15} ff_0p77v_125c]
dict set runs asr_wrong_rail_preset [mercs::deck::write_async [file join $review_dir asr_wrong_rail_preset] \
    tt_0p70v_25c DFFASRHQNx1_ASAP7_75t_R $fall_edge [dict replace $rise_edge steps [list \
        [dict replace [dict get $rise_edge levels] RESETN 0] [dict get $rise_edge levels]]] 5e-12 {0.72e-15}]
# DHLx1's D to Q with CLK low: a CLK pulse stores D high, and D then falls
# and rises while the latch is closed.
define_cell DHLx1_ASAP7_75t_R -pins {CLK D Q} -clock CLK \
    -latch {IQ IQN} -enable CLK -data_in D -function {Q IQ}
dict set mercs::netlists DHLx1_ASAP7_75t_R [mercs::kit::cell_netlist $mercs::kit_netlist DHLx1_ASAP7_75t_R]
dict set runs dhl_clk_low [mercs::deck::write_async [file join $review_dir dhl_clk_low] tt_0p70v_25c DHLx1_ASAP7_75t_R \
    {arc D-Q pin D output Q before 1 after 0 levels {CLK 0 D 1} steps {{CLK 1 D 1} {CLK 0 D 1}}} \
    {arc D-Q pin D output Q before 0 after 1 levels {CLK 0 D 0} steps {}} 20e-12 {0.72e-15}]
# ICGx2 with ENA and SE low: after a clock fall with the gate enabled, CLK
# rises again while the gate's latch holds a 0.
define_cell ICGx2_ASAP7_75t_R -pins {CLK ENA SE GCLK} -clock CLK \
    -latch {IQ IQN} -enable !CLK -data_in {(ENA + SE)} -function {GCLK {(CLK * IQ)}} \
    -clock_gate {type latch_posedge_precontrol clock CLK enable ENA test SE out GCLK}
define_arc ICGx2_ASAP7_75t_R -from CLK -to GCLK -type combinational -sense positive_unate
dict set mercs::netlists ICGx2_ASAP7_75t_R [mercs::kit::cell_netlist $mercs::kit_netlist ICGx2_ASAP7_75t_R]
set icg_fall [lindex [mercs::char::async_edges ICGx2_ASAP7_75t_R \
    [mercs::char::item [mercs::char::arc_named ICGx2_ASAP7_75t_R CLK-GCLK] fall {ENA 1 SE 0}] \
    [mercs::char::item [mercs::char::arc_named ICGx2_ASAP7_75t_R CLK-GCLK] rise {ENA 1 SE 0}]] 0]
dict set runs icg_disabled [mercs::deck::write_async [file join $review_dir icg_disabled] tt_0p70v_25c ICGx2_ASAP7_75t_R \
    $icg_fall {arc CLK-GCLK pin CLK output GCLK before 0 after 1 levels {CLK 0 ENA 0 SE 0} steps {}} \
    20e-12 {0.72e-15}]
dict set runs asr_release [async_run asr_release {SETN-QN-clear {CLK 1 D 0 RESETN 0}} \
    {SETN-QN-preset {CLK 1 D 0 RESETN 0}} 5e-12 {0.72e-15}]
set dir [file join $review_dir setn_release]
file mkdir $dir
foreach {name text} [list cell.sp [dict get $side_netlist text] deck.sp [string map [list \
        @RAMP@ [mercs::deck::number [mercs::deck::ramp_time 5e-12 [dict get $mercs::headers kit_tt]]] \
        @MODELS@ [file join $mercs::pdk_root asap7 models ngspice 7nm_TT.pm]] \
        [mercs::kit::read_file [file join $cases setn_release.sp]]]] {
    set channel [open [file join $dir $name] w]
    puts $channel $text
    close $channel
}
mercs::deck::write_spiceinit $dir
dict set runs setn_release [dict create dir $dir]

# The CCS cases: four lobes in the fall vector at the lightest load and the
# fastest slew, and the fall at 40 ps and 5.76 fF, whose load current first
# passes 1% of its peak in the Miller lobe.
dict set runs lobes_tt [clocked_run lobes_tt tt_0p70v_25c 5e-12 {0.72e-15}]
dict set runs lobes_ss [clocked_run lobes_ss ss_0p63v_125c 5e-12 {0.72e-15}]
dict set runs lobes_ff [clocked_run lobes_ff ff_0p77v_125c 5e-12 {0.72e-15}]
dict set runs middle_ss [clocked_run middle_ss ss_0p63v_125c 40e-12 {5.76e-15}]

set outcomes [mercs::pool::run [lmap run [dict values $runs] {dict get $run dir}] [mercs::pool::core_count] "review "]

proc outcome {name} {
    dict get $::outcomes [dict get $::runs $name dir]
}

proc measured {name header} {
    set run [dict get $::runs $name]
    set tables [mercs::char::measure_clocked $run $header]
    lmap group {cell_rise cell_fall rise_transition fall_transition} {
        format %.1f [expr {[lindex [dict get $tables $group] 0] * 1e12}]
    }
}

test review-1 {at ss -40 C a steady supply without uic finds no operating point} -body {
    dict get [outcome cold_no_uic] status
} -result error

test review-2 {at ss -40 C the product's deck, from a supply ramp with uic, runs and measures} -body {
    list [dict get [outcome cold] status] [llength [measured cold $header_ss]]
} -result {ok 4}

test review-3 {the 46.08 fF column with default tolerances aborts and is an error} -body {
    dict get [outcome default_tolerances] status
} -result error

test review-4 {DFFASRHQNx1: QN rises after RESETN falls at least 10 ps sooner with CLK low than with CLK high} -body {
    set header_tt [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]
    set delays {}
    foreach level {low high} {
        set dir [dict get $runs resetn_clk_$level dir]
        set data [mercs::measure::read_data [file join $dir point]]
        set edge [mercs::measure::edge $data v(resetn) v(qn) fall rise 1000e-12 1500e-12 2806e-12 0.7 $header_tt]
        lappend delays [expr {[dict get $edge delay] * 1e12}]
    }
    lassign $delays low high
    puts "RESETN to QN at TT, 5 ps, 0.72 fF: CLK low [format %.1f $low] ps, CLK high [format %.1f $high] ps"
    list [dict get [outcome resetn_clk_low] status] [dict get [outcome resetn_clk_high] status] \
        [expr {$high - $low >= 10}]
} -result {ok ok 1}

test review-14 {DFFASRHQNx1 RESETN to QN at the 5 ps row: CLK high is the slowest state whichever comes first, and the two states stay apart} -body {
    set header_tt [dict get $mercs::headers kit_tt]
    set candidates [list]
    foreach name {asr_clk_low asr_clk_high} code {CLK0D0SETN1 CLK1D0SETN1} {
        set rise [dict get [mercs::char::measure_clocked [dict get $runs $name] $header_tt] cell_rise]
        lappend candidates $code [list [lindex $rise 0] [lindex $rise end]]
    }
    puts "RESETN to QN at TT, 5 ps, 0.72 and 46.08 fF: [join [lmap {code delays} $candidates {
        format "%s %s ps" $code [join [lmap delay $delays {format %.1f [expr {$delay * 1e12}]}] " and "]
    }] ", "]"
    list [mercs::measure::slowest_state $candidates] \
        [mercs::measure::slowest_state [concat [lrange $candidates 2 3] [lrange $candidates 0 1]]] \
        [mercs::measure::group_states $candidates]
} -result {CLK1D0SETN1 CLK1D0SETN1 {CLK1D0SETN1 CLK0D0SETN1}}

test review-15 {SETN's fall and release with RESETN low: the product's deck against a deck written by hand, within 2% or 1 ps} -body {
    set header_tt [dict get $mercs::headers kit_tt]
    set tables [mercs::char::measure_clocked [dict get $runs asr_release] $header_tt]
    set data [mercs::measure::read_data [file join [dict get $runs setn_release dir] point]]
    set hand_fall [mercs::measure::edge $data v(setn) v(qn) fall fall 900e-12 1000e-12 2000e-12 0.7 $header_tt]
    set hand_rise [mercs::measure::edge $data v(setn) v(qn) rise rise 1900e-12 2000e-12 3000e-12 0.7 $header_tt]
    set result [list [dict get [outcome setn_release] status]]
    foreach group {cell_fall fall_transition cell_rise rise_transition} \
            hand [list [dict get $hand_fall delay] [dict get $hand_fall transition] \
                      [dict get $hand_rise delay] [dict get $hand_rise transition]] {
        set product [lindex [dict get $tables $group] 0]
        puts [format "SETN with RESETN low, %s: product %.2f ps, by hand %.2f ps" $group \
            [expr {$product * 1e12}] [expr {$hand * 1e12}]]
        lappend result [expr {abs($product - $hand) <= max(0.02 * $hand, 1e-12)}]
    }
    set result
} -result {ok 1 1 1 1}

test review-16 {a clear whose setting pulse leaves QN low, or a preset whose pulse leaves it high, not at its starting rail, is an error} -body {
    list [dict get $fall_edge steps] [dict get $rise_edge steps] \
        [error_of {mercs::char::measure_clocked [dict get $runs asr_wrong_rail] [dict get $mercs::headers kit_tt]}] \
        [error_of {mercs::char::measure_clocked [dict get $runs asr_wrong_rail_preset] [dict get $mercs::headers kit_tt]}]
} -match glob -result {{{CLK 0 D 0 RESETN 0 SETN 1} {CLK 0 D 0 RESETN 1 SETN 1}} {{CLK 0 D 0 RESETN 1 SETN 0} {CLK 0 D 0 RESETN 1 SETN 1}} {MERCS-0522 output is at * V, not at its rail, when the input edge starts} {MERCS-0522 output is at * V, not at its rail, when the input edge starts}}

test review-17 {RESETN's preset at ff_0p77v_125c, 5 ps and 0.72 fF: the fewest points miss C dV by more than 1%, and the halved tolerance keeps more points within it} -body {
    set run [dict get $runs asr_refine]
    set saved $mercs::ccs::refine_count
    set mercs::ccs::refine_count 0
    set fewest [error_of {mercs::char::measure_clocked $run $header_ff}]
    set mercs::ccs::refine_count $saved
    set vector [lindex [dict get [mercs::char::measure_clocked $run $header_ff] output_current_rise] 0]
    set error [expr {100.0 * ([dict get $vector charge] / [dict get $vector expected_charge] - 1)}]
    puts [format "asr_refine: %d points, charge %+.2f %% of C dV" [llength [dict get $vector times]] $error]
    list [lindex $fewest 0] [expr {abs($error) <= 1.0}] [expr {[llength [dict get $vector times]] > 24}]
} -result {MERCS-0813 1 1}

test review-18 {DHLx1's D to Q with CLK low: Q does not move, and the measurement is an error, not a delay} -body {
    error_of {mercs::char::measure_clocked [dict get $runs dhl_clk_low] [dict get $mercs::headers kit_tt]}
} -match glob -result {MERCS-0523 output does not cross * V (fall) before * s}

test review-19 {ICGx2 disabled: GCLK stays low while CLK rises, and the measurement is an error, not a delay} -body {
    set run [dict get $runs icg_disabled]
    set data [mercs::measure::read_data [file join [dict get $run dir] [format [dict get $run files rise] 0]]]
    set hold [dict get [lindex [mercs::char::point_lines [dict get $run dir] [dict get $run loads]] 0] hold]
    set change [mercs::deck::at [dict get $run timelines rise start] $hold]
    set highest 0
    foreach value [dict get $data v(gclk)] time [dict get $data time] {
        if {$time > $change && $value > $highest} {
            set highest $value
        }
    }
    list [expr {$highest < 0.07}] \
        [error_of {mercs::char::measure_clocked [dict get $runs icg_disabled] [dict get $mercs::headers kit_tt]}]
} -match glob -result {1 {MERCS-0523 output does not cross * V (rise) before * s}}

test review-17b {the fall at tt, 5 ps and 0.72 fF with a 20% interpolation tolerance: the fewest points miss C dV by more than 1%, and three halvings keep it within} -body {
    set run [dict get $runs lobes_tt]
    set saved [list $mercs::ccs::point_fraction $mercs::ccs::refine_count]
    set mercs::ccs::point_fraction 0.2
    set mercs::ccs::refine_count 0
    set fewest [lindex [error_of {mercs::char::measure_clocked $run $header_tt}] 0]
    set mercs::ccs::refine_count 3
    set refined [catch {mercs::char::measure_clocked $run $header_tt} tables]
    lassign $saved mercs::ccs::point_fraction mercs::ccs::refine_count
    set vector [lindex [dict get $tables output_current_fall] 0]
    set error [expr {100.0 * ([dict get $vector charge] / [dict get $vector expected_charge] - 1)}]
    puts [format "lobes_tt at 20%%: %d points after halving, charge %+.2f %% of C dV" [llength [dict get $vector times]] $error]
    list $fewest $refined [expr {abs($error) <= 1.0}]
} -result {MERCS-0813 0 1}

# The fall vector of a one-point run, and the charge of its main lobe alone:
# the stretch around the peak sample where the current keeps the peak's sign.
proc fall_vector {name header} {
    set run [dict get $::runs $name]
    set vector [lindex [dict get [mercs::char::measure_clocked $run $header] output_current_fall] 0]
    set data [mercs::measure::read_data [file join [dict get $run dir] [format [dict get $run files fall] 0]]]
    set times [dict get $data time]
    set currents [dict get $data i(vload)]
    set peak 0
    foreach time $times current $currents {
        if {$time >= [dict get $vector first] && $time <= [dict get $vector last] && abs($current) > abs($peak)} {
            set peak $current
            set peak_time $time
        }
    }
    set start [dict get $vector first]
    set end [dict get $vector last]
    foreach time $times current $currents {
        if {$time > $start && $time < $peak_time && $current * $peak <= 0} {
            set start $time
        }
        if {$time > $peak_time && $time < $end && $current * $peak <= 0} {
            set end $time
            break
        }
    }
    dict set vector main_charge [mercs::measure::integrate $times $currents $start $end]
    return $vector
}

proc sign_changes {values} {
    set changes 0
    foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] {
        if {$previous * $value < 0} {
            incr changes
        }
    }
    return $changes
}

test review-ccs-1 {four lobes at 5 ps and 0.72 fF: the vector keeps them, its charge is C dV, the main lobe alone is not} -body {
    set results {}
    foreach name {lobes_tt lobes_ss lobes_ff} header [list [dict get $mercs::headers kit_tt] $header_ss $header_ff] {
        if {[catch {fall_vector $name $header} vector]} {
            puts "$name: $vector"
            lappend results 0 0 0
            continue
        }
        set expected [dict get $vector expected_charge]
        set miss [expr {100.0 * ([dict get $vector charge] - $expected) / abs($expected)}]
        set main_miss [expr {100.0 * ([dict get $vector main_charge] - $expected) / abs($expected)}]
        puts "$name: [expr {[sign_changes [dict get $vector currents]] + 1}] lobes, vector charge [format %+.2f $miss] %, main lobe alone [format %+.2f $main_miss] % of C dV = [format %.3f [expr {$expected * 1e15}]] fC"
        lappend results [expr {[sign_changes [dict get $vector currents]] >= 3}] \
            [expr {abs($miss) <= 1.0}] [expr {abs($main_miss) > 1.0}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1}

test review-ccs-2 {the fall at 40 ps and 5.76 fF starts in the Miller lobe and carries C dV, not a sliver of it} -body {
    set vector [fall_vector middle_ss $header_ss]
    set expected [dict get $vector expected_charge]
    set full [expr {-5.76e-15 * 0.63}]
    puts "middle_ss: first current [format %.3g [expr {[lindex [dict get $vector currents] 0] * 1e6}]] uA, vector charge [format %.3f [expr {[dict get $vector charge] * 1e15}]] fC, C dV [format %.3f [expr {$expected * 1e15}]] fC, C VDD [format %.3f [expr {$full * 1e15}]] fC"
    list [expr {[lindex [dict get $vector currents] 0] > 0}] \
        [expr {abs([dict get $vector charge] - $expected) <= 0.01 * abs($expected)}] \
        [expr {abs([dict get $vector charge] - $full) <= 0.02 * abs($full)}]
} -result {1 1 1}

foreach corner {ff_0p77v_0c ss_0p63v_125c} header [list $header_ff $header_ss] {
    foreach index {0 1 2 3 4 5 6} {
        test review-heavy-$corner-$index "the 46.08 fF point at $corner, slew index $index, finishes and measures" -body {
            set outcome [outcome ${corner}_$index]
            set values [measured ${corner}_$index $header]
            list [dict get $outcome status] [expr {[tcl::mathfunc::min {*}$values] > 0}]
        } -result {ok 1}
    }
}

cleanupTests
