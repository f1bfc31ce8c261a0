source [file join [file dirname [info script]] setup.tcl]

set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]

# Times and levels of a PWL text, with hold and vdd given.
proc pwl_points {text hold vdd} {
    regexp {pwl\((.*)\)} $text -> inside
    set words [regexp -all -inline {\{[^\}]*\}|\S+} $inside]
    set values {}
    foreach word $words {
        set expression [string map [list hold $hold vdd $vdd] [string trim $word "{}"]]
        lappend values [expr $expression]
    }
    return $values
}

test ramp-1 {a 40 ps slew by 10 and 90% thresholds is a 50 ps ramp} -body {
    format %.6f [expr {[mercs::deck::ramp_time 40e-12 $header] * 1e12}]
} -result 50.000000

test ramp-2 {the ramp's 10 to 90% time equals the slew, by hand} -body {
    set ramp [mercs::deck::ramp_time 40e-12 $header]
    set text [mercs::deck::pwl 0 [list [list {1e-10 0} 0 1 $ramp]]]
    set points [pwl_points $text 0 0.7]
    set times [lmap {time level} $points {set time}]
    set levels [lmap {time level} $points {set level}]
    # 10% of 0.7 V at 100 + 5 ps, 90% at 100 + 45 ps
    set low [mercs::measure::crossing $times $levels 0.07 rise 0 1]
    set high [mercs::measure::crossing $times $levels 0.63 rise 0 1]
    list [format %.3f [expr {$low * 1e12}]] [format %.3f [expr {$high * 1e12}]] [format %.3f [expr {($high - $low) * 1e12}]]
} -result {105.000 145.000 40.000}

test ramp-3 {other thresholds and a derate change the ramp} -body {
    set other $header
    dict set other thresholds slew_lower_threshold_pct_rise 20
    dict set other thresholds slew_upper_threshold_pct_rise 80
    dict set other slew_derate 0.5
    # the 20 to 80% time is 40 / 0.5 = 80 ps, so the full ramp is 80 / 0.6
    format %.4f [expr {[mercs::deck::ramp_time 40e-12 $other] * 1e12}]
} -result 133.3333

test pwl-1 {an input that starts high rises with VDD, and hold times are expressions} -body {
    mercs::deck::pwl 1 [list [list {5e-10 2} 1 0 6.25e-12]]
} -result {pwl(0 0 2e-10 {vdd} {5e-10+2*hold} {vdd} {5.0625e-10+2*hold} 0)}

test timeline-1 {the clocked timeline in order, with a 100 ps hold} -body {
    set timeline [mercs::deck::clocked_timeline $header 40e-12 5e-12]
    lmap name {set_edge set_return first_data first first_return second_data second stop} {
        format %.2f [expr {[mercs::deck::at [dict get $timeline $name] 100e-12] * 1e12}]
    }
} -result {500.00 606.25 612.50 918.75 1068.75 1075.00 1381.25 1531.25}

test timeline-2 {data are settled 300 ps, or ten fast slews, before each measured edge} -body {
    set timeline [mercs::deck::clocked_timeline $header 320e-12 5e-12]
    set fast [dict get $timeline fast]
    list [format %.2f [expr {([mercs::deck::at [dict get $timeline first] 0] - [mercs::deck::at [dict get $timeline first_data] 0] - $fast) * 1e12}]] \
        [format %.2f [expr {([mercs::deck::at [dict get $timeline second] 0] - [mercs::deck::at [dict get $timeline second_data] 0] - $fast) * 1e12}]]
} -result {300.00 300.00}

test clocked-1 {a DFFHQN deck: D high for the first edge, low for the second, clock idle low} -setup {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    dict set mercs::netlists DFFHQNx1_ASAP7_75t_R [mercs::kit::cell_netlist $mercs::kit_netlist DFFHQNx1_ASAP7_75t_R]
} -body {
    set arc [lindex $mercs::arcs end]
    lassign [mercs::char::arc_states DFFHQNx1_ASAP7_75t_R $arc] preset first second
    set run [mercs::deck::write_clocked [file join $scratch clocked] tt_0p70v_25c \
        DFFHQNx1_ASAP7_75t_R $arc 20e-12 {0.72e-15 46.08e-15} $preset $first $second]
    set text [mercs::kit::read_file [file join $scratch clocked deck.sp]]
    set fall [mercs::kit::read_file [file join $scratch clocked fall.cir]]
    set rise [mercs::kit::read_file [file join $scratch clocked rise.cir]]
    regexp -line {^vd d 0 (.*)$} $text -> d_source
    set d [pwl_points $d_source 1e-10 0.7]
    list $preset $first $second [dict get $run loads] [lrange $d 0 1] [lrange $d end-1 end] \
        [regexp -line {^compose loads values 7.2e-16 4.608e-14 0$} $text] \
        [regexp -line {^xdut vss vdd clk d qn DFFHQNx1_ASAP7_75t_R$} $text] \
        [regexp {@[A-Z_]+@} $text$fall$rise] [regexp -line {^tran .* uic$} $text] \
        [regexp -line {^wrnodev fall.ic$} $text] [regexp -line {^wrnodev rise.ic$} $text] \
        [regexp -line {^source fall.cir$} $text] [regexp -line {^source rise.cir$} $text] \
        [regexp -line {^\.include "fall.ic"$} $fall] [regexp -line {^\.include "rise.ic"$} $rise] \
        [regexp -line {^vgridout gridout 0 pwl\(0 0 [0-9]} $fall] [regexp -line {^vgridin } $fall$rise] \
        [regexp -all -line {^\s*tran .* uic} $fall$rise] \
        [dict get $run files] [lsort [dict keys [dict get $run timelines fall]]] \
        [lsort [dict keys [dict get $run timelines rise]]]
} -result {{D 0} {D 1} {D 0} {7.2e-16 4.608e-14} {0 0} {1.05625e-9 0} 1 1 0 1 1 1 1 1 1 1 1 0 0 {fall fall_%d rise rise_%d} {fall_check fall_end first first_mid start} {rise_check second second_mid start stop}}

# SAVED STATES

test split-1 {edges before the window's start set the state; the points start at the levels there, times from the start half a hold later} -body {
    set stimulus [list \
        [list CLK 0 [list [list {5e-10 0} 0 1 6.25e-12] [list {5.0625e-10 1} 1 0 6.25e-12] [list {9e-10 1} 0 1 5e-11]]] \
        [list D 0 [list [list {5.125e-10 1} 0 1 6.25e-12]]] \
        [list SE 1 {}]]
    lassign [mercs::deck::split_stimulus $stimulus {8.8e-10 1}] state points
    list [lmap input $state {list [lindex $input 0] [lindex $input 1] [llength [lindex $input 2]]}] \
        [lmap input $points {
            list [lindex $input 0] [lindex $input 1] [lmap edge [lindex $input 2] {
                lassign $edge time from to ramp
                list [format %.4g [lindex $time 0]] [lindex $time 1] $from $to $ramp
            }]
        }]
} -result {{{CLK 0 2} {D 0 1} {SE 1 0}} {{CLK 0 {{2e-11 0.5 0 1 5e-11}}} {D 1 {}} {SE 1 {}}}}

test split-2 {an edge that ends past the start, or that lies before or after it only for some holds, is an error} -body {
    list [lindex [error_of {mercs::deck::split_stimulus [list [list CLK 0 [list [list {8.7e-10 1} 0 1 2e-11]]]] {8.8e-10 1}}] 0] \
        [lindex [error_of {mercs::deck::split_stimulus [list [list CLK 0 [list [list {5e-10 2} 0 1 1e-12]]]] {8.8e-10 1}}] 0] \
        [lindex [error_of {mercs::deck::split_stimulus [list [list CLK 0 [list [list {9e-10 0} 0 1 1e-12]]]] {8.8e-10 1}}] 0] \
        [lindex [error_of {mercs::deck::split_stimulus [list [list CLK 0 [list [list {8.59e-10 1} 0 1 2e-11]]]] {8.8e-10 1}}] 0]
} -result {MERCS-0414 MERCS-0414 MERCS-0414 no}

test shift-1 {every time of a timeline from its start, half a hold later; the ramp stays} -body {
    set shifted [mercs::deck::shift_timeline [dict create ramp 5e-11 start {8e-10 1} first {8.2e-10 1} stop {1.3e-9 3}]]
    list [dict get $shifted ramp] [dict get $shifted start] \
        [format "%.4g %s" {*}[dict get $shifted first]] [format "%.4g %s" {*}[dict get $shifted stop]]
} -result {5e-11 {0.0 0.5} {2e-11 0.5} {5e-10 2.5}}

test alter-1 {a PWL rewritten from the hold: a vector per corner, levels in volts, the start level first} -body {
    mercs::deck::stimulus_alters [list [list CLK 1 [list [list {2e-11 0.5} 1 0 5e-11]]] [list D 0 {}]] 0.7
} -result {{let corner_clk_0 = 2e-11 + 0.5 * hold} {let corner_clk_1 = 7e-11 + 0.5 * hold} {alter @vclk[pwl] = [ 0 0.7 $&corner_clk_0 0.7 $&corner_clk_1 0 ]} {alter @vd[pwl] = [ 0 0 ]}}

test sources-at-1 {the first netlist of an edge's circuit, in numbers at one hold, by hand} -body {
    mercs::deck::sources_at [list [list CLK 0 [list [list {2e-11 0.5} 0 1 5e-11]]] [list D 1 {}]] 1e-9 0.7
} -result "vclk clk 0 pwl(0 0 5.2e-10 0 5.7e-10 0.7)\nvd d 0 pwl(0 0.7)"

test edge-grids-1 {an edge's output grid: corners each side of the expected crossing, placed from the hold, delay and spacing; an input grid only for long ramps} -body {
    set timeline [dict create first_mid {4.5e-11 0.5}]
    set half $mercs::deck::output_half_count
    lassign [mercs::deck::edge_grids $timeline first fall 5e-11] lines input output
    lassign [mercs::deck::edge_grids $timeline first fall 4e-10] long_lines long_input long_output
    list [lindex $lines 0] [lindex $lines 1] [llength [regexp -all -inline {\$&grid_} [lindex $lines end]]] \
        [string match "pwl(0 0 *)" $output] $input [expr {[llength $long_lines] - [llength $lines]}] \
        [string match "vgridin gridin 0 pwl(0 0 *)\nrgridin gridin 0 1k" $long_input] \
        [lindex $long_lines end]
} -result [list {let mid = 4.5e-11 + 0.5 * hold} \
    "let grid_0 = mid + delay_fall + -$mercs::deck::output_half_count * spacing_fall" \
    [expr {2 * $mercs::deck::output_half_count + 1}] 1 {} [expr {2 * $mercs::deck::input_half_count + 2}] 1 \
    "alter @vgridin\[pwl\] = \[ 0 0 [join [lmap k [lsearch -all [lrepeat [expr {2 * $mercs::deck::input_half_count + 1}] x] x] {string cat \$&input_grid_$k " 0"}] " "] \]"]

test grid-1 {the output grid: corners each side of the expected crossing, in deck parameters} -body {
    set timeline [dict create first_mid {1e-9 1} second_mid {2e-9 2}]
    set corners [regexp -all -inline {\{[^\}]*\}} [mercs::deck::output_grid $timeline]]
    list [llength $corners] [lindex $corners 0] [lindex $corners $mercs::deck::output_half_count] [lindex $corners end]
} -result [list [expr {4 * $mercs::deck::output_half_count + 2}] \
    "{1e-09+1*hold+delay1-$mercs::deck::output_half_count*spacing1+gridshift}" \
    "{1e-09+1*hold+delay1+0*spacing1+gridshift}" \
    "{2e-09+2*hold+delay2+$mercs::deck::output_half_count*spacing2+gridshift}"]

test grid-2 {the input grid: only for ramps from its threshold on, spaced by the ramp} -body {
    set timeline [dict create first_mid {1e-9 1} second_mid {2e-9 2}]
    set short [mercs::deck::input_grid $timeline [expr {$mercs::deck::input_grid_ramp * 0.999}]]
    set long [mercs::deck::input_grid $timeline 400e-12]
    set corners [regexp -all -inline {\{[^\}]*\}} $long]
    set spacing [expr {400e-12 / $mercs::deck::input_divisor * 1e12}]
    list $short [llength $corners] [lindex $corners 0] [lindex $corners end] \
        [string match "vgridin gridin 0 pwl(0 0 *)\nrgridin gridin 0 1k" $long]
} -result [list {} [expr {4 * $mercs::deck::input_half_count + 2}] \
    "{[mercs::deck::number [expr {1e-9 - $mercs::deck::input_half_count * 400e-12 / $mercs::deck::input_divisor}]]+1*hold+gridshift}" \
    "{[mercs::deck::number [expr {2e-9 + $mercs::deck::input_half_count * 400e-12 / $mercs::deck::input_divisor}]]+2*hold+gridshift}" 1]

test fill-1 {a template field without a value is an error} -body {
    error_of {mercs::deck::fill receiver.sp {@TITLE@ x}}
} -match glob -result {MERCS-0401 deck template receiver.sp has no value for @*@}

# ASYNCHRONOUS PAIR

proc setup_asr_deck {} {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $::fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_cell DFFASRHQNx1_ASAP7_75t_R -pins {CLK D RESETN SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L
    define_arc DFFASRHQNx1_ASAP7_75t_R -from RESETN -to QN -type preset -sense negative_unate
    define_arc DFFASRHQNx1_ASAP7_75t_R -from SETN -to QN -type clear -sense positive_unate
    define_arc DFFASRHQNx1_ASAP7_75t_R -from SETN -to QN -type preset -sense positive_unate
    dict set mercs::netlists DFFASRHQNx1_ASAP7_75t_R \
        [mercs::kit::cell_netlist $mercs::kit_netlist DFFASRHQNx1_ASAP7_75t_R]
}

proc asr_pair {fall_arc fall_state rise_arc rise_state} {
    set cell DFFASRHQNx1_ASAP7_75t_R
    return [dict create \
        fall [mercs::char::item [mercs::char::arc_named $cell $fall_arc] fall $fall_state] \
        rise [mercs::char::item [mercs::char::arc_named $cell $rise_arc] rise $rise_state]]
}

# The levels of each input in time order, from the deck's sources.
proc source_levels {text} {
    set levels [dict create]
    foreach pin {clk d resetn setn} {
        regexp -line "^v$pin $pin 0 (.*)\$" $text -> source
        set points [pwl_points $source 1e-10 0.7]
        set sequence [list]
        foreach {time level} $points {
            set level [expr {$level > 0.35}]
            if {[lindex $sequence end] ne $level} {
                lappend sequence $level
            }
        }
        dict set levels $pin $sequence
    }
    return $levels
}

test async-deck-1 {a clear with RESETN high then a preset with CLK high: RESETN low from power-up sets QN high and rises, SETN falls, all move to the second state with SETN low, SETN rises, RESETN falls; times by hand with a 100 ps hold} -setup {
    setup_asr_deck
} -body {
    set deck [asr_pair SETN-QN-clear {CLK 0 D 0 RESETN 1} RESETN-QN-preset {CLK 1 D 0 SETN 1}]
    set run [mercs::char::write_pair [file join $scratch async] tt_0p70v_25c DFFASRHQNx1_ASAP7_75t_R \
        $deck 20e-12 {0.72e-15 46.08e-15}]
    set text [mercs::kit::read_file [file join $scratch async deck.sp]]
    set timeline [dict get $run timeline]
    list [source_levels $text] [dict get $run edges] \
        [lmap name {step1_1 first change step2_1 second stop} {
            format %.2f [expr {[mercs::deck::at [dict get $timeline $name] 100e-12] * 1e12}]
        }] [regexp -line {^\s*meas tran rise_delay trig v\(resetn\) val=0.35 fall=1 td=\$&edge_time } $text] \
        [regexp -line {^\s*wrdata rise_\$&point v\(resetn\) v\(xdut\.n_m15_g\) v\(xdut\.n_m32_g\) v\(qn\) i\(vload\)$} $text] \
        [regexp -line {^\s*wrdata fall_\$&point v\(setn\) v\(xdut\.n_m15_g\) v\(xdut\.n_m32_g\) v\(qn\) i\(vload\)$} $text]
} -result {{clk {0 1} d 0 resetn {0 1 0} setn {0 1 0 1}} {{input SETN input_edge fall} {input RESETN input_edge fall}} {500.00 906.25 1031.25 1137.50 1543.75 1668.75} 1 1 1}

test async-deck-2 {SETN's fall and release with RESETN held low need no setting pulse} -setup {
    setup_asr_deck
} -body {
    set deck [asr_pair SETN-QN-clear {CLK 1 D 0 RESETN 0} SETN-QN-preset {CLK 1 D 0 RESETN 0}]
    mercs::char::write_pair [file join $scratch async] tt_0p70v_25c DFFASRHQNx1_ASAP7_75t_R \
        $deck 20e-12 {0.72e-15}
    source_levels [mercs::kit::read_file [file join $scratch async deck.sp]]
} -result {clk {0 1} d 0 resetn 0 setn {0 1 0 1}}

test async-deck-3 {an input without a level, setting steps that end elsewhere than the edge's levels, or a related pin off its starting level is an error} -setup {
    setup_asr_deck
} -body {
    set definition [dict get $mercs::cells DFFASRHQNx1_ASAP7_75t_R]
    set timeline [mercs::deck::async_timeline [dict get $mercs::headers kit_tt] 20e-12 5e-12 2 2]
    set fall [dict create pin SETN before 1 after 0 levels {CLK 0 D 0 RESETN 1 SETN 1} \
        steps {{CLK 0 D 0 RESETN 0 SETN 1} {CLK 0 D 0 RESETN 1 SETN 1}}]
    set rise [dict create pin RESETN before 1 after 0 levels {CLK 0 D 0 RESETN 1 SETN 1} \
        steps {{CLK 0 D 0 RESETN 1 SETN 0} {CLK 0 D 0 RESETN 1 SETN 1}}]
    list [lindex [mercs::deck::async_stimulus $definition $timeline $fall $rise] 0 0] \
        [lindex [error_of {mercs::deck::async_stimulus $definition $timeline \
            [dict replace $fall levels {CLK 0 D 0 RESETN 1}] $rise}] 0] \
        [lindex [error_of {mercs::deck::async_stimulus $definition $timeline \
            [dict replace $fall steps {{CLK 0 D 0 RESETN 0 SETN 1}}] $rise}] 0] \
        [lindex [error_of {mercs::deck::async_stimulus $definition $timeline \
            [dict replace $fall before 0] $rise}] 0]
} -result {CLK MERCS-0410 MERCS-0413 MERCS-0412}

cleanupTests
