source [file join [file dirname [info script]] setup.tcl]

set playback_dir [file join $scratch playback]
set cell DFFHQNx1_ASAP7_75t_R

# two decks at a time at most
set mercs::device::jobs 2

proc setup_corner {} {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $::fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
}
setup_corner

proc ps {value} {
    return [format %.6f [expr {$value * 1e12}]]
}

# GATE WAVEFORMS

# A stage as stage::find gives it, with a gate net shared by both sides.
set shared_stage [dict create \
    nmos [dict create devices {N1 N2} nfin 6 model nmos_rvt gates {N_a N_b} gate_node 10 drains {d1 d2} rail VSS \
        groups {{N_a 2} {N_b 4}}] \
    pmos [dict create devices {N3} nfin 3 model pmos_rvt gates {N_a} gate_node 10 drains {d3} rail VDD \
        groups {{N_a 3}}] \
    wiring_cap 1e-16 coupling [dict create 10 8e-17 9 2e-18] parasitic PM_X%QN]

test gate-1 {the window's ends are interpolated, off the samples and in the last interval} -body {
    set data [dict create time {0 1e-12 2e-12 3e-12} v(xdut.n_a) {0 0.2 0.6 0.7} V(XDUT.N_B) {0.7 0.5 0.1 0}]
    set waveforms [mercs::playback::gate_waveforms $data $shared_stage xdut 0.5e-12 2.75e-12]
    dict map {net waveform} $waveforms {
        lassign $waveform times volts
        list [lmap time $times {ps $time}] [lmap volt $volts {format %.4f $volt}]
    }
} -result {N_a {{0.500000 1.000000 2.000000 2.750000} {0.1000 0.2000 0.6000 0.6750}} N_b {{0.500000 1.000000 2.000000 2.750000} {0.6000 0.5000 0.1000 0.0250}}}

test gate-2 {a gate net missing from the record or a window outside it is an error} -body {
    set data [dict create time {0 1e-12 2e-12} v(xdut.n_a) {0 0.2 0.6}]
    set full [dict merge $data [dict create v(xdut.n_b) {0 0 0}]]
    list [error_of {mercs::playback::gate_waveforms $data $shared_stage xdut 0 2e-12}] \
        [error_of {mercs::playback::gate_waveforms $full $shared_stage xdut 0 2.1e-12}] \
        [error_of {mercs::playback::gate_waveforms $full $shared_stage xdut 1e-12 1e-12}] \
        [error_of {mercs::playback::gate_waveforms $full $shared_stage xdut 0 2e-12x}]
} -match glob -result {{MERCS-1086 *v(xdut.N_b)} {MERCS-1087 *} {MERCS-1087 *} {MERCS-1087 *}}

test gate-3 {a time written twice gives one sample} -body {
    set data [dict create time {0 1e-12 1e-12 2e-12 3e-12} v(xdut.n_a) {0 0.2 0.2 0.6 0.7} v(xdut.n_b) {0 0 0 0 0}]
    lindex [dict get [mercs::playback::gate_waveforms $data $shared_stage xdut 0 3e-12] N_a] 0
} -result {0 1e-12 2e-12 3e-12}

# DECK

set nmos_fit [dict create cgd 1.128e-17 cdb -4e-25 continuation {0.45 -12.5 3.25} params \
    {0.3510317 -1.15e-07 0.406299 1.08627 8.88464e-05 0.539259 0.587701}]
set pmos_fit [dict create cgd 1.2e-17 cdb 2e-19 continuation {0.4 -20 6} params \
    {0.3037942 -6.73e-08 0.811832 1.42292 7.70452e-05 0.646565 0.659443}]
set fits [dict create nmos $nmos_fit pmos $pmos_fit]

proc gate_levels {level_a level_b} {
    return [dict create N_a [list {1e-10 2e-10 3e-10} [list $level_a $level_a 0.7]] \
                N_b [list {1e-10 2e-10 3e-10} [list $level_b $level_b 0.7]]]
}

proc deck_text {dir} {
    return [mercs::kit::read_file [file join $dir deck.sp]]
}

proc deck_lines {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

test deck-1 {one source per gate net, one device per gate net with that net's fins} -body {
    set dir [file join $::playback_dir deck]
    mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage [gate_levels 0 0] 5.76e-15 $fits 0.7
    set text [deck_text $dir]
    list [llength [deck_lines $text {^vgate}]] [deck_lines $text {^nstage}] [deck_lines $text {^b}]
} -match glob -result {2 {{nstage_nmos_1 outa g_n_a vss vss nmos_rvt L=2e-08 nfin=2} {nstage_nmos_2 outa g_n_b vss vss nmos_rvt L=2e-08 nfin=4} {nstage_pmos_1 outa g_n_a vdd vdd pmos_rvt L=2e-08 nfin=3}} {{bstage_nmos_1 outb vss *} {bstage_nmos_2 outb vss *} {bstage_pmos_1 vdd outb *}}}

test deck-2 {C_M per gate net, Cdb below zero as none, the networks and loads of both copies, the gate node's coupling split over its nets} -body {
    set dir [file join $::playback_dir deck]
    mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage [gate_levels 0 0] 5.76e-15 $fits 0.7
    set text [deck_text $dir]
    # C_M: 2 and 4 x 11.28 aF on the nmos nets, 3 x 12 aF; Cdb: 3 x 0.2 aF from the pmos alone
    list [deck_lines $text {^c(miller|drain)}] [deck_lines $text {^(c(wire|couple|load)|vload)a}] \
        [llength [deck_lines $text {^(c(wire|couple|load)|vload)b}]]
} -result {{{cmiller_nmos_1 g_n_a outb 2.256e-17} {cmiller_nmos_2 g_n_b outb 4.512e-17} {cmiller_pmos_1 g_n_a outb 3.6e-17} {cdrain outb 0 6e-19}} {{cwirea outa 0 1e-16} {ccouplea1 outa g_n_a 4e-17} {ccouplea2 outa g_n_b 4e-17} {ccouplea3 outa 0 2e-18} {cloada outa loada 5.76e-15} {vloada loada 0 0}} 6}

test deck-3 {the law's numbers: Vt0 with the narrow-width term of each net's fins, the continuation below VGS1, and source and drain exchanged past the rail} -body {
    set dir [file join $::playback_dir deck]
    mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage [gate_levels 0 0] 5.76e-15 $fits 0.7
    set text [deck_text $dir]
    set nmos [lindex [deck_lines $text {^bstage_nmos_2}] 0]
    set pmos [lindex [deck_lines $text {^bstage_pmos_1}] 0]
    # nmos on N_b, 4 fins: Vt0 0.3510317 - 1.15e-7 / 4 = 0.351031671 V, and
    # from VGS1 0.45 V an overdrive of 0.098968329 V, so IDsat(VGS1) =
    # 4 x 8.88464e-05 x 0.098968329^1.08627 = 2.8810e-05 A, its log slope
    # 1.08627 / 0.098968329 = 10.9759 /V, VDsat(VGS1) = 0.587701 x
    # 0.098968329^0.539259 = 0.168837 V and its log slope 5.44880 /V.
    set overdrive [expr {0.45 - (0.3510317 - 1.15e-07 / 4)}]
    set expected [list \
        [format %.9g [expr {4 * 8.88464e-05 * pow($overdrive, 1.08627)}]] \
        [format %.9g [expr {1.08627 / $overdrive}]] \
        [format %.9g [expr {0.587701 * pow($overdrive, 0.539259)}]] \
        [format %.9g [expr {0.539259 / $overdrive}]]]
    list [regexp {^bstage_nmos_2 outb vss i=\(v\(outb\)>=v\(vss\)\) \? \(\(\(\(v\(g_n_b\)-v\(vss\)\)>=0\.45\) \? \(4\*8\.88464e-05\*pow\(max\(\(v\(g_n_b\)-v\(vss\)\)-0\.351031671,1e-12\),1\.08627\)\) : \(([0-9.e-]+)\*exp\(([0-9.e-]+)\*\(\(v\(g_n_b\)-v\(vss\)\)-0\.45\)\+-12\.5\*} $nmos -> id1 slope] \
        [expr {[info exists id1] ? [list $id1 $slope] : {}}] [lrange $expected 0 1] \
        [regexp {\(0\.168837[0-9]*\*exp\(5\.4488[0-9]*\*\(\(v\(g_n_b\)-v\(vss\)\)-0\.45\)\+3\.25\*} $nmos] \
        [regexp {^bstage_pmos_1 vdd outb i=\(v\(outb\)<=v\(vdd\)\) \? \(\(\(\(v\(vdd\)-v\(g_n_a\)\)>=0\.4\) \? \(3\*7\.70452e-05\*pow\(max\(\(v\(vdd\)-v\(g_n_a\)\)-0\.303794178,} $pmos] \
        [regexp {: -\(\(\(\(v\(g_n_b\)-v\(outb\)\)>=0\.45\) \? \(4\*8\.88464e-05\*} $nmos] \
        [regexp {: -\(\(\(\(v\(outb\)-v\(g_n_a\)\)>=0\.4\) \? \(3\*7\.70452e-05\*} $pmos]
} -result {1 {2.88096196e-05 10.9759356} {2.88096196e-05 10.9759356} 1 1 1 1}

test deck-4 {outputs start at the rail the gates' first level selects, none when held} -body {
    set dir [file join $::playback_dir deck]
    set lines [list]
    foreach levels {{0.34 0.34} {0.34 0.3599} {0.34 0.3601}} start {0.7 0.7 0} {
        mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage [gate_levels {*}$levels] 5.76e-15 $fits $start
        set initial [lindex [deck_lines [deck_text $dir] {^\.ic}] 0]
        lappend lines [regexp -all -inline {v\((?:outa|outb|g_n_a|g_n_b)\)=\S+} $initial]
    }
    mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage [gate_levels 0 0] 5.76e-15 $fits "" 0.3
    set text [deck_text $dir]
    lappend lines [regexp -all -inline {v\((?:outa|outb|g_n_a)\)=\S+} [lindex [deck_lines $text {^\.ic}] 0]] \
        [deck_lines $text {^vhold}]
} -result {{v(outa)=0.7 v(outb)=0.7} {v(outa)=0.7 v(outb)=0.7} {v(outa)=0 v(outb)=0} {} {{vholda outa 0 0.3} {vholdb outb 0 0.3}}}

test deck-10 {the recorded output's first level within 10% of VDD of the selected rail passes, past it or garbled fails} -body {
    set dir [file join $::playback_dir deck]
    set result [list]
    # the gates start low, so the output must start at 0.7 V: 0.07 V is the margin
    foreach start {0.6301 0.6299 0.7699 0.7701 0 x} {
        lappend result [lindex [error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage \
            [gate_levels 0 0] 5.76e-15 $fits $start}] 0]
    }
    # the gates start high, so the output must start at 0 V
    foreach start {0.0699 0.0701 -0.0699 -0.0701 0.7} {
        lappend result [lindex [error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage \
            [gate_levels 0.7 0.7] 5.76e-15 $fits $start}] 0]
    }
    set result
} -result {no MERCS-1090 no MERCS-1090 MERCS-1090 MERCS-1090 no MERCS-1090 no MERCS-1090 MERCS-1090}

test deck-9 {the run starts 50 ps before the waveforms and moves its time axis back} -body {
    set dir [file join $::playback_dir deck]
    mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage [gate_levels 0 0] 5.76e-15 $fits 0.7
    set text [deck_text $dir]
    # waveforms from 100 to 300 ps: the deck runs to 250 ps and stores from
    # 50 ps, at most 0.2 ps a step
    list [lindex [deck_lines $text {^vgate1}] 0] [lindex [split $text \n] [expr {[lsearch [split $text \n] vgate1*] + 1}]] \
        [deck_lines $text {^(tran|let time)}]
} -result {{vgate1 g_n_a 0 pwl(} {+ 5e-11 0 1.5e-10 0 2.5e-10 0.7} {{tran 1e-13 2.5e-10 5e-11 2e-13 uic} {let time = time + 5e-11}}}

test deck-5 {a missing, extra or doubled gate waveform is an error} -body {
    set dir [file join $::playback_dir deck]
    set levels [gate_levels 0 0]
    set missing [dict remove $levels N_b]
    set extra [dict merge $levels [dict create N_c [dict get $levels N_a]]]
    set doubled [dict merge $levels [dict create n_b [dict get $levels N_a]]]
    lmap waveforms [list $missing $extra $doubled] {
        error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $waveforms 1e-15 $fits 0.7}
    }
} -match glob -result {{MERCS-1077 0 waveforms for gate net N_b*} {MERCS-1077 waveform for 'N_c'*} {MERCS-1077 2 waveforms for gate net N_b*}}

test deck-6 {garbled waveforms and spans that differ are errors} -body {
    set dir [file join $::playback_dir deck]
    set a [list {1e-10 2e-10} {0 0.7}]
    lmap b [list {1e-10 2e-10 3e-10} [list {1e-10 2e-10} {0}] [list {1e-10 2e-10} {0 x}] \
                [list {2e-10 1e-10} {0 0.7}] [list {1e-10 1e-10} {0 0.7}] [list {1e-10} {0}] \
                [list {1e-10 2.01e-10} {0 0.7}]] {
        error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage \
                      [dict create N_a $a N_b $b] 1e-15 $fits 0.7}
    }
} -match glob -result {{MERCS-1078 *not a pair*} {MERCS-1078 *1 volts} {MERCS-1078 *holds*x*} {MERCS-1078 *does not move forward*} {MERCS-1078 *does not move forward*} {MERCS-1078 *1 times and 1 volts} {MERCS-1079 *}}

test deck-7 {load and hold just past their limits} -body {
    set dir [file join $::playback_dir deck]
    set levels [gate_levels 0 0]
    list [error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $levels 0 $fits 0.7}] \
        [error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $levels -1e-15 $fits 0.7}] \
        [error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $levels 1fF $fits 0.7}] \
        [dict get [mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $levels 1e-18 $fits 0.7] load] \
        [dict get [mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $levels 1e-15 $fits "" 0.7] load] \
        [error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $levels 1e-15 $fits "" 0.701}] \
        [error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $levels 1e-15 $fits "" -0.001}]
} -match glob -result {{MERCS-1080 *} {MERCS-1080 *} {MERCS-1080 *} 1e-18 1e-15 {MERCS-1080 *} {MERCS-1080 *}}

test deck-8 {missing or garbled device parameters, a garbled stage and an unknown corner are errors} -body {
    set dir [file join $::playback_dir deck]
    set levels [gate_levels 0 0]
    set no_pmos [dict remove $fits pmos]
    set six [dict replace $fits nmos [dict replace $nmos_fit params [lrange [dict get $nmos_fit params] 0 5]]]
    set no_cgd [dict replace $fits pmos [dict remove $pmos_fit cgd]]
    set zero_cgd [dict replace $fits pmos [dict replace $pmos_fit cgd 0]]
    set bad_cdb [dict replace $fits pmos [dict replace $pmos_fit cdb nan]]
    set no_continuation [dict replace $fits pmos [dict remove $pmos_fit continuation]]
    set short_continuation [dict replace $fits pmos [dict replace $pmos_fit continuation {0.4 -20}]]
    set low_continuation [dict replace $fits nmos [dict replace $nmos_fit continuation {0.35 -20 6}]]
    set no_wiring [dict remove $shared_stage wiring_cap]
    set no_fins [dict replace $shared_stage nmos [dict replace [dict get $shared_stage nmos] nfin 0]]
    set no_groups [dict replace $shared_stage nmos [dict remove [dict get $shared_stage nmos] groups]]
    set short_groups [dict replace $shared_stage nmos [dict replace [dict get $shared_stage nmos] groups {{N_a 2} {N_b 3}}]]
    set stray_group [dict replace $shared_stage pmos [dict replace [dict get $shared_stage pmos] groups {{N_c 3}}]]
    set negative [dict replace $shared_stage coupling [dict create 10 -1e-17]]
    set result [lmap params [list $no_pmos $six $no_cgd $zero_cgd $bad_cdb $no_continuation $short_continuation $low_continuation] {
        error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $shared_stage $levels 1e-15 $params 0.7}
    }]
    foreach stage [list $no_wiring $no_fins $no_groups $short_groups $stray_group $negative] {
        lappend result [error_of {mercs::playback::write_deck $dir tt_0p70v_25c X $stage $levels 1e-15 $fits 0.7}]
    }
    lappend result [error_of {mercs::playback::write_deck $dir nokit_0p70v_25c X $shared_stage $levels 1e-15 $fits 0.7}]
} -match glob -result {{MERCS-1081 *no pmos params} {MERCS-1061 *} {MERCS-1081 *no pmos cgd} {MERCS-1081 *} {MERCS-1081 *} {MERCS-1081 *no pmos continuation} {MERCS-1100 *not the three of VGS1 a b} {MERCS-1081 *at or below Vt0*} {MERCS-1076 *wiring_cap} {MERCS-1076 *nfin '0'*} {MERCS-1076 *no nmos groups} {MERCS-1076 *5 fins, not the side's 6} {MERCS-1076 *N_c is none of its gates} {MERCS-1076 *} {MERCS-1041 *}}

# COMPARISON

# Triangular load-current pulses of 200 ps half-width on a 1 ps grid from 0
# to 420 ps, so that the least-squares parabola over the span at 90% of
# each peak has its vertex on the apex; the outputs ramp at 1 mV/ps
# through VDD/2 = 0.35 V at 200 ps (falling where direction is -1), copy
# B's offset by a voltage.
proc pulses {peak_a time_a peak_b time_b {offset 0} {direction 1}} {
    set times [list]
    set columns [dict create i(vloada) {} i(vloadb) {} v(outa) {} v(outb) {}]
    for {set t 0} {$t <= 420} {incr t} {
        lappend times [expr {$t * 1e-12}]
        dict lappend columns i(vloada) [expr {$peak_a * max(0.0, 1 - abs($t - $time_a) / 200.0)}]
        dict lappend columns i(vloadb) [expr {$peak_b * max(0.0, 1 - abs($t - $time_b) / 200.0)}]
        dict lappend columns v(outa) [expr {0.35 + $direction * 0.001 * ($t - 200)}]
        dict lappend columns v(outb) [expr {0.35 + $direction * 0.001 * ($t - 200) + $offset}]
    }
    return [dict merge [dict create time $times] $columns]
}

proc summary {result} {
    return [list [format %.3f [dict get $result current_error]] [format %.3f [dict get $result time_error]] \
        [format %.3f [dict get $result voltage_error]] [dict get $result current_pass] \
        [dict get $result time_pass] [dict get $result voltage_pass] [dict get $result pass]]
}

test compare-1 {errors of B against A by hand, and the values of each copy} -body {
    # B 3% low in current, 2 ps late and 2 mV high: voltage error
    # (2 + 2) mV of 0.7 V, and B's output crosses 0.35 V 2 ps early
    set result [mercs::playback::compare [pulses 1e-4 200 0.97e-4 202 0.002] 0.7 rise 100e-12]
    list [summary $result] [ps [dict get $result a time]] [format %.4f [dict get $result a voltage]] \
        [ps [dict get $result b time]] [format %.4f [dict get $result b voltage]] \
        [format %.3f [dict get $result waveform_error]] [format %.3f [dict get $result crossing_error]] \
        [ps [dict get $result a crossing]] [dict get $result crossing_pass]
} -result {{-3.000 2.000 0.571 1 1 1 1} 200.000000 0.3500 202.000000 0.3540 0.286 -2.000 200.000000 1}

test compare-2 {current errors just inside and just past 5%, B high and B low} -body {
    lmap peak_b {1.0499e-4 1.0501e-4 0.9501e-4 0.9499e-4} {
        lrange [summary [mercs::playback::compare [pulses 1e-4 200 $peak_b 200] 0.7 rise 100e-12]] 0 3
    }
} -result {{4.990 0.000 0.000 1} {5.010 0.000 0.000 0} {-4.990 0.000 0.000 1} {-5.010 0.000 0.000 0}}

test compare-3 {time errors: 5% of 100 ps from the reference, or 2 ps where that is less} -body {
    set result [list]
    foreach {time_b reference} {204.99 100e-12 205.01 100e-12 195.01 100e-12 194.99 100e-12
                                201.99 180e-12 202.01 180e-12} {
        set compared [mercs::playback::compare [pulses 1e-4 200 1e-4 $time_b] 0.7 rise $reference]
        lappend result [list [format %.2f [dict get $compared time_error]] [dict get $compared time_pass]]
    }
    set result
} -result {{4.99 1} {5.01 0} {-4.99 1} {-5.01 0} {1.99 1} {2.01 0}}

test compare-4 {voltage errors just inside and just past 5% of VDD, both signs} -body {
    lmap offset {0.03499 0.03501 -0.03499 -0.03501} {
        lindex [summary [mercs::playback::compare [pulses 1e-4 200 1e-4 200 $offset] 0.7 rise 100e-12]] 5
    }
} -result {1 0 1 0}

test compare-5 {a falling edge takes negative peaks; a swapped edge is an error} -body {
    set falling [pulses -1e-4 200 -0.97e-4 202 0 -1]
    list [lrange [summary [mercs::playback::compare $falling 0.7 fall 100e-12]] 0 1] \
        [error_of {mercs::playback::compare $falling 0.7 rise 100e-12}] \
        [error_of {mercs::playback::compare [pulses 1e-4 200 -1e-4 200] 0.7 rise 100e-12}]
} -match glob -result {{-3.000 2.000} {MERCS-1083 *copy A*rise} {MERCS-1083 *copy B*rise}}

test compare-6 {a missing vector, a garbled VDD, edge or reference is an error} -body {
    set data [pulses 1e-4 200 1e-4 200]
    list [error_of {mercs::playback::compare [dict remove $data i(vloadb)] 0.7 rise 100e-12}] \
        [error_of {mercs::playback::compare [dict remove $data v(outa)] 0.7 rise 100e-12}] \
        [error_of {mercs::playback::compare $data 0 rise 100e-12}] \
        [error_of {mercs::playback::compare $data 0.7V rise 100e-12}] \
        [error_of {mercs::playback::compare $data 0.7 up 100e-12}] \
        [error_of {mercs::playback::compare $data 0.7 rise {}}]
} -match glob -result {{MERCS-1084 *i(vloadb)} {MERCS-1084 *v(outa)} {MERCS-1082 *} {MERCS-1082 *} {MERCS-1082 *} {MERCS-1082 *}}

test compare-7 {the voltage at a peak time off the samples is interpolated} -body {
    # B 3.5 ps late on a 1 mV/ps ramp: 3.5 mV of 0.7 V
    set result [mercs::playback::compare [pulses 1e-4 200 1e-4 203.5] 0.7 rise 100e-12]
    list [format %.4f [dict get $result voltage_error]] [format %.5f [dict get $result b voltage]]
} -result {0.5000 0.35350}

test compare-8 {a vector shorter than the time axis is an error} -body {
    set data [pulses 1e-4 200 1e-4 200]
    dict set data v(outb) [lrange [dict get $data v(outb)] 0 end-1]
    error_of {mercs::playback::compare $data 0.7 rise 100e-12}
} -match glob -result {MERCS-1084 *420 samples of v(outb) for 421 times}

test compare-9 {50% crossing errors: 5% of 100 ps from the reference, or 2 ps where that is less, B late and B early} -body {
    # B's output offset by -v crosses 0.35 V v / (1 mV/ps) later
    set result [list]
    foreach {offset reference} {-0.00499 100e-12 -0.00501 100e-12 0.00499 100e-12 0.00501 100e-12
                                -0.00199 180e-12 -0.00201 180e-12 0.00199 180e-12 0.00201 180e-12} {
        set compared [mercs::playback::compare [pulses 1e-4 200 1e-4 200 $offset] 0.7 rise $reference]
        lappend result [list [format %.2f [dict get $compared crossing_error]] [dict get $compared crossing_pass] \
            [dict get $compared pass]]
    }
    set result
} -result {{4.99 1 1} {5.01 0 0} {-4.99 1 1} {-5.01 0 0} {1.99 1 1} {2.01 0 0} {-1.99 1 1} {-2.01 0 0}}

test compare-10 {a falling crossing of a falling edge; an output that does not cross VDD/2 is an error} -body {
    set falling [pulses -1e-4 200 -1e-4 200 -0.003 -1]
    set flat [pulses 1e-4 200 1e-4 200]
    dict set flat v(outb) [lrepeat 421 0.2]
    list [format %.2f [dict get [mercs::playback::compare $falling 0.7 fall 100e-12] crossing_error]] \
        [error_of {mercs::playback::compare $flat 0.7 rise 100e-12}]
} -match glob -result {-3.00 {MERCS-1091 *copy B*}}

# DEVICE FITS AT TT
# From VGS1 0.45 V (nmos) and 0.40 V (pmos), run once for the tests below.

proc tt_fits {} {
    global playback_dir
    if {![info exists ::tt_fits]} {
        set ::tt_fits [dict create \
            nmos [mercs::device::fit tt_0p70v_25c nmos 0.45 [file join $playback_dir fit_nmos]] \
            pmos [mercs::device::fit tt_0p70v_25c pmos 0.40 [file join $playback_dir fit_pmos]]]
    }
    return $::tt_fits
}

# The law written out, for the hand check, continued below VGS1 where a
# continuation {vgs1 a b} is given; returns {id vdsat}.
proc law {params nfin vgs vds {continuation ""}} {
    lassign $params vt0w f lambda n b m k
    set vt0 [expr {$vt0w + double($f) / $nfin}]
    if {$continuation ne "" && $vgs < [lindex $continuation 0]} {
        lassign $continuation vgs1 curve_id curve_vdsat
        set x [expr {$vgs - $vgs1}]
        set overdrive [expr {$vgs1 - $vt0}]
        set idsat [expr {$nfin * $b * pow($overdrive, $n) * exp($n / $overdrive * $x + $curve_id * $x * $x)}]
        set vdsat [expr {$k * pow($overdrive, $m) * exp($m / $overdrive * $x + $curve_vdsat * $x * $x)}]
    } elseif {$vgs <= $vt0} {
        return {0.0 0.0}
    } else {
        set idsat [expr {$nfin * $b * pow($vgs - $vt0, $n)}]
        set vdsat [expr {$k * pow($vgs - $vt0, $m)}]
    }
    set idsat [expr {$idsat * (1 + $lambda * $vds)}]
    if {$vds >= $vdsat} {
        return [list $idsat $vdsat]
    }
    return [list [expr {$idsat * (2 - $vds / $vdsat) * $vds / $vdsat}] $vdsat]
}

test bias-1 {copy B's held current at four gate levels against the fitted law continued below VGS1 and by hand, within 0.1%} -body {
    set fits [tt_fits]
    mercs::device::require_mercsnum
    set stage [mercs::stage::find [dict get [mercs::kit::cell_netlist $mercs::kit_netlist $cell] text] $cell QN]
    set result [list]

    # The output is held at 0.1 V; the held source takes the nmos current
    # out of the node and the pmos current in. With the continuation
    # neither side is ever cut off, so both sides count at every level:
    # the nmos above VGS1 (0.45 V) at a gate of 0.6 V, the pmos above its
    # VGS1 (0.40 V) at 0.1 V, and both below it at 0.40 and 0.34 V.
    foreach gate {0.6 0.1 0.40 0.34} {
        set dir [file join $playback_dir bias_$gate]
        set levels [dict create]
        foreach net [mercs::playback::gate_nets $stage] {
            dict set levels $net [list {0 100e-12} [list $gate $gate]]
        }
        set hold 0.1
        mercs::playback::write_deck $dir tt_0p70v_25c $cell $stage $levels 1e-15 $fits "" $hold
        set outcome [dict get [mercs::pool::run [list $dir] 1 "playback bias "] $dir]
        if {[dict get $outcome status] ne "ok"} {
            error "bias run at $gate V: [dict get $outcome reason]"
        }
        set data [mercs::measure::read_data [file join $dir playback]]
        set held [lindex [dict get $data i(vholdb)] end]

        set expected 0.0
        set by_hand 0.0
        set regions [list]
        foreach side {nmos pmos} vgs [list $gate [expr {0.7 - $gate}]] vds [list $hold [expr {0.7 - $hold}]] sign {-1 1} {
            set params [dict get $fits $side params]
            set continuation [dict get $fits $side continuation]
            set nfin [dict get $stage $side nfin]
            set expected [expr {$expected + $sign * [mercsnum::nthpower $params $nfin $vgs $vds $continuation]}]
            lassign [law $params $nfin $vgs $vds $continuation] current vdsat
            set by_hand [expr {$by_hand + $sign * $current}]
            lappend regions [expr {$vgs < [lindex $continuation 0] ? "below" : "above"}] \
                [expr {$vds < $vdsat ? "linear" : "saturation"}]
        }
        puts [format "bias at %.2f V: copy B %.6g A, law %.6g A, by hand %.6g A, copy A %.6g A (nmos and pmos: %s)" \
            $gate $held $expected $by_hand [lindex [dict get $data i(vholda)] end] $regions]
        lappend result $regions [expr {abs($held - $expected) <= 1e-3 * abs($expected)}] \
            [expr {abs($by_hand - $expected) <= 1e-9 * abs($expected)}]
    }
    set result
} -result {{above linear below saturation} 1 1 {below linear above saturation} 1 1 {below linear below saturation} 1 1 {below linear below saturation} 1 1}

# ONE REAL POINT
# DFFHQNx1's whole cell at 5.76 fF records the gates of its output stage;
# each edge is then played back and copy A is held to the cell's own peak
# load current within 1%, its time within 1 ps and the output voltage then
# within 1% of VDD, so that the transistor copy is a fair reference.

proc record_cell {dir load} {
    global cell
    set corner [dict get $mercs::corners tt_0p70v_25c]
    set netlist [mercs::kit::cell_netlist $mercs::kit_netlist $cell]
    set stage [mercs::stage::find [dict get $netlist text] $cell QN]
    file mkdir $dir
    mercs::deck::write_spiceinit $dir
    set channel [open [file join $dir cell.sp] w]
    puts $channel [dict get $netlist text]
    close $channel
    set gates [lmap net [mercs::playback::gate_nets $stage] {format "v(xdut.%s)" [string tolower $net]}]
    set text [string map [list @MODELS@ [dict get $corner models] @TEMP@ [dict get $corner temperature] \
        @VDD@ [dict get $corner voltage] @LOAD@ $load @GATES@ [join $gates]] \
        [mercs::kit::read_file [file join $::cases playback_cell.sp]]]
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set outcome [dict get [mercs::pool::run [list $dir] 1 "playback cell "] $dir]
    if {[dict get $outcome status] ne "ok"} {
        error "cell run: [dict get $outcome reason]"
    }
    return [list $stage [mercs::measure::read_data [file join $dir cell]] [dict get $outcome cpu]]
}

proc window {times values from to} {
    set kept_times [list]
    set kept_values [list]
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    return [list $kept_times $kept_values]
}

test real-1 {DFFHQNx1 at tt_0p70v_25c, 5.76 fF: both edges played back, copy A against the cell} -body {
    set fits [tt_fits]
    set load 5.76e-15
    lassign [record_cell [file join $playback_dir cell] $load] stage data cell_cpu
    set times [dict get $data time]
    set result [list]
    foreach {edge from to} {fall 1180e-12 1650e-12 rise 2180e-12 2650e-12} {
        set reference [mercs::measure::crossing $times [dict get $data v(clk)] 0.35 rise $from $to]
        set waveforms [mercs::playback::gate_waveforms $data $stage xdut $from $to]
        set output_start [mercs::measure::value_at $times [dict get $data v(qn)] $from]
        set compared [mercs::playback::run_point [file join $playback_dir point_$edge] tt_0p70v_25c $cell \
            $stage $waveforms $load $fits $output_start $edge $reference]
        set cell_peak [mercs::measure::peak {*}[window $times [dict get $data i(vload)] $from $to]]
        set a_peak [dict get $compared a peak]
        puts [format "real %s: cell %.4g uA at %.2f ps; A %.4g uA at %.2f ps, %.4f V; B %.4g uA at %.2f ps, %.4f V" \
            $edge [expr {[dict get $cell_peak peak] * 1e6}] [expr {([dict get $cell_peak time] - $reference) * 1e12}] \
            [expr {$a_peak * 1e6}] [expr {([dict get $compared a time] - $reference) * 1e12}] [dict get $compared a voltage] \
            [expr {[dict get $compared b peak] * 1e6}] [expr {([dict get $compared b time] - $reference) * 1e12}] \
            [dict get $compared b voltage]]
        puts [format "real %s: B against A: current %+.2f%%, time %+.2f ps (bound %.2f ps), voltage %+.2f%% of VDD, 50%% crossing %+.2f ps (bound %.2f ps), largest output gap %.2f%% of VDD, 99%% widths %.2f and %.2f ps, pass %s; CPU %.2f s (cell run %.2f s)" \
            $edge [dict get $compared current_error] [dict get $compared time_error] \
            [expr {[dict get $compared time_bound] * 1e12}] [dict get $compared voltage_error] \
            [dict get $compared crossing_error] [expr {[dict get $compared crossing_bound] * 1e12}] \
            [dict get $compared waveform_error] [expr {[dict get $compared a width] * 1e12}] \
            [expr {[dict get $compared b width] * 1e12}] [dict get $compared pass] [dict get $compared cpu] $cell_cpu]
        set cell_voltage [mercs::measure::value_at $times [dict get $data v(qn)] [dict get $cell_peak time]]
        lappend result [expr {[dict exists $compared pass] && [dict exists $compared b peak]}] \
            [expr {abs($a_peak - [dict get $cell_peak peak]) <= 0.01 * abs([dict get $cell_peak peak])}] \
            [expr {abs([dict get $compared a time] - [dict get $cell_peak time]) <= 1e-12}] \
            [expr {abs([dict get $compared a voltage] - $cell_voltage) <= 0.01 * 0.7}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

# TABLE POINT

test point-1 {a recorded point's reference is its input's 50% crossing in the window, by hand; an input that does not cross, an output off its first rail or a missing output are errors} -body {
    # IN rises linearly from 0 at 1 ps to 0.7 V at 3 ps: 0.35 V at 2 ps.
    # The gates start high, so OUT must start low.
    set data [dict create time {0 1e-12 3e-12 4e-12} v(in) {0 0 0.7 0.7} v(out) {0 0 0.7 0.7} \
        v(xdut.n_a) {0.7 0.7 0.1 0} v(xdut.n_b) {0.7 0.7 0.1 0}]
    set point [dict create file recorded from 0 to 4e-12 load 5.76e-15 input IN input_edge rise]
    set dir [file join $::playback_dir point]
    set reference [mercs::playback::write_point $dir tt_0p70v_25c X $shared_stage OUT $data $point $fits]
    set high [dict replace $data v(out) {0.7 0.7 0 0}]
    set no_output [dict remove $data v(out)]
    dict set data v(in) {0 0 0.3 0.3}
    list [format %.4g $reference] [file exists [file join $dir deck.sp]] \
        [lindex [error_of {mercs::playback::write_point $dir tt_0p70v_25c X $shared_stage OUT $data $point $fits}] 0] \
        [lindex [error_of {mercs::playback::write_point $dir tt_0p70v_25c X $shared_stage OUT $high $point $fits}] 0] \
        [lindex [error_of {mercs::playback::write_point $dir tt_0p70v_25c X $shared_stage OUT $no_output $point $fits}] 0]
} -result {2e-12 1 MERCS-1089 MERCS-1090 MERCS-1084}

# TABLE SUMMARY

# A compared point: errors in %, ps and % of VDD, its time bound in s and
# the 99% widths of both copies in s.
proc compared {slew load current time voltage pass {crossing 0.0} {time_bound 5e-12} {widths {1e-12 2e-12}}} {
    return [dict create slew $slew load $load current_error $current time_error $time \
        voltage_error $voltage crossing_error $crossing time_bound $time_bound pass $pass \
        a [dict create width [lindex $widths 0]] b [dict create width [lindex $widths 1]]]
}

test summary-1 {a class's worst errors by magnitude with their points and widths, either order, and its pass count} -body {
    set first [compared 0 1 -4.0 1.5 2.0 1 -2.5 5e-12 {3e-12 4e-12}]
    set second [compared 3 6 2.0 -3.0 -6.0 0 1.0 5e-12 {5e-12 6e-12}]
    set results {}
    foreach points [list [list $first $second] [list $second $first]] {
        set summary [mercs::playback::summary $points]
        lappend results [list [dict get $summary current] [dict get $summary time] [dict get $summary voltage] \
            [dict get $summary crossing] [dict get $summary passed] [dict get $summary pass]]
    }
    set results
} -result [lrepeat 2 {{error -4.0 point {0 1} widths {3e-12 4e-12}} {error -3.0 point {3 6} widths {5e-12 6e-12}} {error -6.0 point {3 6} widths {5e-12 6e-12}} {error -2.5 point {0 1} widths {3e-12 4e-12}} 1 0}]

test summary-2 {a point whose run failed fails its class; every point passing passes it} -body {
    set good [compared 0 0 1.0 0.5 1.0 1]
    list [dict get [mercs::playback::summary [list $good $good]] pass] \
        [dict get [mercs::playback::summary [list $good {slew 1 load 1 error {run failed: exit status 1}}]] pass] \
        [dict get [mercs::playback::summary [list $good {slew 1 load 1 error {run failed: exit status 1}}]] failed_runs]
} -result {1 0 1}

test summary-3 {the pending text of a class gives its count and each worst figure with its point} -body {
    set points [list [compared 0 1 -4.0 1.5 2.0 1 -2.5] [compared 3 6 6.25 -3.0 -6.0 0 1.0]]
    mercs::playback::miss_text [mercs::playback::summary $points]
} -result {1 of 2 points within the bounds; current +6.25% (slew 3, load 6); time -3.00 ps (slew 3, load 6); voltage -6.00% of VDD (slew 3, load 6); 50% crossing -2.50 ps (slew 0, load 1)}

# VGS1 SCORE
# The worst of |current| / 5%, |time| / its bound and |voltage| / 5% of VDD.

test score-1 {the worst ratio over points and figures, whichever point or figure carries it} -body {
    # 4.0 / 5 = 0.8 and 6 / 5 = 1.2 against a time of 3 ps over a 2.5 ps
    # bound, 1.2; 4.5 ps over 5 ps is 0.9
    set current [compared 0 0 -4.0 1.0 1.0 1]
    set voltage [compared 0 1 1.0 1.0 -6.0 0]
    set time [compared 0 2 1.0 -3.0 1.0 0 0.0 2.5e-12]
    set late [compared 0 3 1.0 4.5 1.0 1]
    list [format %.4f [mercs::playback::score [list $current $voltage]]] \
        [format %.4f [mercs::playback::score [list $voltage $current]]] \
        [format %.4f [mercs::playback::score [list $current $late]]] \
        [format %.4f [mercs::playback::score [list $late $current]]] \
        [format %.4f [mercs::playback::score [list $time $current]]] \
        [format %.4f [mercs::playback::score [list $current $time]]]
} -result {1.2000 1.2000 0.9000 0.9000 1.2000 1.2000}

test score-2 {a figure just inside and just past its bound scores just under and over 1} -body {
    lmap point [list [compared 0 0 4.99 0 0 1] [compared 0 0 5.01 0 0 0] [compared 0 0 0 4.99 0 1] \
                     [compared 0 0 0 5.01 0 0] [compared 0 0 0 0 -4.99 1] [compared 0 0 0 0 -5.01 0]] {
        format %.4f [mercs::playback::score [list $point]]
    }
} -result {0.9980 1.0020 0.9980 1.0020 0.9980 1.0020}

test score-3 {no points, a failed point, a missing or garbled figure and a zero bound are errors} -body {
    set good [compared 0 0 1.0 1.0 1.0 1]
    list [error_of {mercs::playback::score {}}] \
        [error_of {mercs::playback::score [list $good {slew 0 load 1 error {run failed}}]}] \
        [error_of {mercs::playback::score [list [dict remove $good voltage_error]]}] \
        [error_of {mercs::playback::score [list [dict replace $good time_error nan]]}] \
        [error_of {mercs::playback::score [list [dict replace $good time_bound 0]]}]
} -match glob -result {{MERCS-1092 *no compared points} {MERCS-1092 *failed: run failed} {MERCS-1092 *voltage_error} {MERCS-1092 *time_error} {MERCS-1092 *not positive}}

test score-4 {the recorded DFFHQNx1 point played back on both edges and scored, against its own comparisons by hand} -body {
    set fits [tt_fits]
    set load 5.76e-15
    set dir [file join $playback_dir cell]
    if {![file exists [file join $dir cell]]} {
        record_cell $dir $load
    }
    set stage [mercs::stage::find [dict get [mercs::kit::cell_netlist $mercs::kit_netlist $cell] text] $cell QN]
    set recorded [list]
    foreach {edge from to} {fall 1180e-12 1650e-12 rise 2180e-12 2650e-12} {
        lappend recorded [dict create point [dict create file [file join $dir cell] from $from to $to load $load \
            input CLK input_edge rise] cell $cell output QN stage $stage edge $edge folder $edge label [dict create edge $edge]]
    }
    set points [dict values [mercs::playback::run_recorded [file join $playback_dir score] tt_0p70v_25c $recorded $fits 2]]
    set by_hand 0.0
    foreach point $points {
        set by_hand [expr {max($by_hand, abs([dict get $point current_error]) / 5.0,
            abs([dict get $point time_error]) / ([dict get $point time_bound] * 1e12),
            abs([dict get $point voltage_error]) / 5.0)}]
    }
    set score [mercs::playback::score $points]
    puts [format "score of the DFFHQNx1 point at 5.76 fF: %.4f" $score]
    list [lsort [lmap point $points {dict get $point edge}]] [expr {abs($score - $by_hand) < 1e-12}] [expr {$score > 0}]
} -result {{fall rise} 1 1}

test table-1 {a table playback without the corner's device fits, or the recorded points of a corner without results, is an error} -body {
    set saved $mercs::devices
    set mercs::devices [dict create]
    set message [error_of {mercs::playback::table nokit_corner [file join $::scratch table] 1}]
    set mercs::devices $saved
    list [lindex $message 0] [lindex [error_of {mercs::playback::recorded nokit_corner}] 0]
} -result {MERCS-1088 MERCS-1088}

cleanupTests
