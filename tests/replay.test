source [file join [file dirname [info script]] setup.tcl]

set replay_dir [file join $scratch replay]
file delete -force $replay_dir
file mkdir $replay_dir
set small [file join $cases ccs_small.lib]

# The hand-written library holds trapezoids of current into the load: 20 ps
# up, a flat top of 0.072576 mA (rise) or -0.09072 mA (fall), 20 ps down. Each
# charges C by C*VDD = C*0.63 V, so the flat top lasts T = C*VDD/I: 200 and
# 400 ps for rise, 160 and 320 ps for fall, at 23.04 and 46.08 fF. The
# thresholds lie on the flat top, where the output is a ramp that started
# 10 ps after the pulse, so the 50% crossing is 10 ps + T/2 after the pulse
# starts and the 10 to 90% time is 0.8*T. reference_time is the input's 50%
# crossing, 0.625 of the slew. The pulses start 20 and 40 ps (rise) or 10 and
# 30 ps (fall) after it at 160 and 320 ps slew.
set hand {
    160 23.04 rise 130 160   160 23.04 fall 100 128
    160 46.08 rise 230 320   160 46.08 fall 180 256
    320 23.04 rise 150 160   320 23.04 fall 120 128
    320 46.08 rise 250 320   320 46.08 fall 200 256
}

# A copy of the hand-written library with edits, each {anchor old new}: the
# first `old` after the first `anchor` becomes `new`.
proc variant {name edits} {
    set text [mercs::kit::read_file $::small]
    foreach edit $edits {
        lassign $edit anchor old new
        set start [expr {$anchor eq "" ? 0 : [string first $anchor $text]}]
        set at [expr {$start < 0 ? -1 : [string first $old $text $start]}]
        if {$at < 0} {
            error "variant $name: '$old' after '$anchor' is not in the library"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set filename [file join $::replay_dir $name.lib]
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
    return $filename
}

proc mapped {name map} {
    set text [string map $map [mercs::kit::read_file $::small]]
    set filename [file join $::replay_dir $name.lib]
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
    return $filename
}

# 0 to 0.145152 mA at 220 ps and back to 0 at 320 ps charges 23.04 fF by
# 0.63 V. The output is half way at the peak, 120 ps after the reference, and
# at 10% and 90% sqrt(0.2) * 100 ps from each end: 110.557 ps apart.
proc triangle_library {} {
    variant triangle {
        {output_current_rise {"120, 140, 320, 340"} {"120, 220, 320"}}
        {output_current_rise {"0, 0.072576, 0.072576, 0"} {"0, 0.145152, 0"}}
        {cell_rise {"130, 230"} {"120, 230"}}
        {rise_transition {"160, 320",} {"110.557, 320",}}}
}

proc sign_library {} {
    mapped sign {
        {"0, 0.072576, 0.072576, 0"} {"0, -0.072576, -0.072576, 0"}
        {"0, -0.09072, -0.09072, 0"} {"0, 0.09072, 0.09072, 0"}}
}

# The library's four corners stand for the 7x7 grid's listed points.
proc corners_only {} {
    set ::saved_points $mercs::replay::points
    set mercs::replay::points {{0 0} {0 end} {end 0} {end end}}
}

proc all_points {} {
    set mercs::replay::points $::saved_points
}

# Replays a library into its own folder; returns the error, or "no error",
# and the lines of the report.
proc replay {name filename} {
    set dir [file join $::replay_dir $name]
    set message [error_of {replay_ccs -dir $dir -jobs 3 $filename}]
    set report [file join $dir replay.txt]
    set lines {}
    if {[file exists $report]} {
        set lines [lrange [split [string trim [mercs::kit::read_file $report]] \n] 1 end]
    }
    return [list $message $lines]
}

# slew, load, edge, replayed delay and transition and the result of each line
proc summary {lines} {
    lmap line $lines {
        list [lindex $line 2] [lindex $line 3] [lindex $line 4] [lindex $line 6] [lindex $line 9] [lindex $line 11]
    }
}

proc with_simulator {simulator script} {
    set saved $mercs::pool::simulator
    set mercs::pool::simulator $simulator
    try {
        uplevel 1 $script
    } finally {
        set mercs::pool::simulator $saved
    }
}

# BOUND

test replay-bound-1 {above 40 ps the bound is 5% of the library value, on either side} -body {
    lmap value {104.9 105.1 95.1 94.9} {mercs::replay::within 100e-12 [expr {$value * 1e-12}]}
} -result {1 0 1 0}

test replay-bound-2 {below 40 ps the bound is 2 ps, on either side} -body {
    lmap value {21.9 22.1 18.1 17.9} {mercs::replay::within 20e-12 [expr {$value * 1e-12}]}
} -result {1 0 1 0}

# REPLAY OF THE HAND-WRITTEN LIBRARY

test replay-hand-1 {every vector replays to the hand calculation, and the report file holds the printed lines} -setup corners_only -body {
    lassign [replay hand $small] message lines
    set worst 0.0
    foreach line $lines {slew load edge delay transition} $hand {
        if {[lrange $line 2 4] ne [list $slew $load $edge]} {
            error "line '$line' is not at $slew $load $edge"
        }
        set worst [expr {max($worst, abs([lindex $line 6] - $delay), abs([lindex $line 9] - $transition))}]
    }
    list $message [llength $lines] [expr {$worst <= 0.01}] [lsort -unique [lmap line $lines {lindex $line end}]] [lindex $lines end]
} -cleanup all_points -match glob -result {{no error} 8 1 pass {DFFHQNx1_ASAP7_75t_R   CLK-QN          320    46.08 fall    200.000    200.000   +0.000    256.000    256.000   +0.000 pass}} \
-output {*cell                   arc         slew_ps  load_fF edge  delay_lib  delay_rep    error  trans_lib  trans_rep    error result
DFFHQNx1_ASAP7_75t_R   CLK-QN          160    23.04 rise    130.000*
DFFHQNx1_ASAP7_75t_R   CLK-QN          320    46.08 fall    200.000    200.000   +0.000    256.000    256.000   +0.000 pass
}

test replay-hand-2 {a triangle, with every threshold on a curve, replays to the hand calculation} -setup corners_only -body {
    lassign [replay triangle [triangle_library]] message lines
    list $message [lrange [lindex [summary $lines] 0] 3 end]
} -cleanup all_points -result {{no error} {120.000 110.557 pass}}

test replay-step-1 {the replay is converged: half the maximum step moves no figure by 0.01 ps} -setup corners_only -body {
    set filename [triangle_library]
    set saved $mercs::replay::step_count
    try {
        lassign [replay step_full $filename] - full
        set mercs::replay::step_count [expr {2 * $saved}]
        lassign [replay step_half $filename] - half
    } finally {
        set mercs::replay::step_count $saved
    }
    set worst 0.0
    foreach one $full two $half {
        foreach column {6 9} {
            set worst [expr {max($worst, abs([lindex $one $column] - [lindex $two $column]))}]
        }
    }
    list [llength $full] [llength $half] [expr {$worst < 0.01}]
} -cleanup all_points -result {8 8 1}

# MISSES

test replay-miss-1 {a table entry 6% off misses, named with its point} -setup corners_only -body {
    lassign [replay six [variant six {{cell_rise {"130, 230"} {"137.8, 230"}}}]] message lines
    list $message [lindex [summary $lines] 0]
} -cleanup all_points -match glob -result {{MERCS-0875 replay_ccs: 1 of 8 points missed (*replay.txt): DFFHQNx1_ASAP7_75t_R CLK-QN slew 160 load 23.04 rise: delay off by -7.800 ps (bound 6.890 ps)} {160 23.04 rise 130.000 160.000 MISS}}

test replay-miss-2 {an entry just inside 5% passes and one just past it misses, above and below} -setup corners_only -body {
    # bounds: 5% of 136.8 is 6.84 and of 123.7 is 6.185
    set results {}
    foreach {name entry} {inside_high 136.8 outside_high 136.9 inside_low 123.9 outside_low 123.7} {
        lassign [replay $name [variant $name [list [list cell_rise {"130, 230"} "\"$entry, 230\""]]]] message lines
        lappend results [lindex [summary $lines] 0 end]
    }
    set results
} -cleanup all_points -result {pass MISS pass MISS}

test replay-miss-3 {output_current_rise and output_current_fall swapped miss at every point} -setup corners_only -body {
    lassign [replay swapped [mapped swapped {output_current_rise output_current_fall output_current_fall output_current_rise}]] message lines
    list [lindex $message 0] [lsort -unique [lmap line [summary $lines] {lindex $line end}]] \
        [regexp {the replayed output never crosses 0.315 V \(rise\)} $message] \
        [regexp {the replayed output never crosses 0.315 V \(fall\)} $message]
} -cleanup all_points -result {MERCS-0875 MISS 1 1}

test replay-miss-4 {the current's sign flipped misses at every point} -setup corners_only -body {
    lassign [replay sign [sign_library]] message lines
    list [lindex $message 0] [string match "*8 of 8 points missed*" $message] \
        [lsort -unique [lmap line [summary $lines] {lindex $line end}]]
} -cleanup all_points -result {MERCS-0875 1 MISS}

test replay-miss-5 {a vector missing for a listed point misses there and nowhere else} -setup corners_only -body {
    set text [mercs::kit::read_file $small]
    regexp {\n( *vector \(ccs_template\) \{\n *reference_time : 100;\n *index_1 \("160"\);\n *index_2 \("46.08"\);\n[^\}]*\})} $text -> block
    lassign [replay missing [variant missing [list [list output_current_rise $block ""]]]] message lines
    list $message [lmap line $lines {expr {[lindex $line end] eq "pass" ? "pass" : [lrange $line 2 end]}}]
} -cleanup all_points -match glob -result {{MERCS-0875 replay_ccs: 1 of 8 points missed*slew 160 load 46.08 rise: no output_current_rise vector} {pass pass {160 46.08 rise 230.000 - - 320.000 - - MISS no output_current_rise vector} pass pass pass pass pass}}

test replay-miss-6 {the 7x7 grid's middle point, missing from a 2x2 library, misses} -body {
    lassign [replay middle $small] message lines
    list [lindex $message 0] [string match "*2 of 10 points missed*" $message] [lrange [lindex $lines 8] 2 end]
} -result {MERCS-0875 1 {- - rise - - - - - - MISS the tables have no point (3, 3)}}

test replay-miss-7 {a missing table and a garbled vector miss at every point of their edge} -setup corners_only -body {
    set text [mercs::kit::read_file $small]
    regexp {\n( *cell_fall \(delay_template_2x2\) \{[^\}]*\})} $text -> block
    lassign [replay no_table [variant no_table [list [list "" $block ""]]]] no_table lines_no_table
    lassign [replay garbled [variant garbled {{output_current_fall {"0, -0.09072, -0.09072, 0"} {"0, -0.09072, 0"}}}]] garbled lines_garbled
    list [string match "*4 of 8 points missed*MERCS-0878 0 cell_fall tables where one belongs*" $no_table] \
        [string match "*4 of 8 points missed*MERCS-0876 output_current_fall vector at 160, 23.04 has 4 times and 3 values*" $garbled] \
        [lmap line [concat $lines_no_table $lines_garbled] {lindex $line 11}]
} -cleanup all_points -result {1 1 {pass MISS pass MISS pass MISS pass MISS pass MISS pass MISS pass MISS pass MISS}}

test replay-miss-8 {vector times out of order miss} -setup corners_only -body {
    lassign [replay order [variant order {{output_current_rise {"120, 140, 320, 340"} {"120, 340, 320, 340"}}}]] message lines
    string match "*MERCS-0876 output_current_rise vector at 160, 23.04 has times out of order at 320*" $message
} -cleanup all_points -result 1

# FAILED RUNS

test replay-run-1 {a failing ngspice run is a miss at every point} -setup corners_only -body {
    with_simulator [file join $cases fake_simulator.sh] {
        lassign [replay fake $small] message lines
    }
    list [lindex $message 0] [string match "*8 of 8 points missed*ngspice failed in *: log has no end marker*" $message] \
        [lsort -unique [lmap line $lines {lindex $line 11}]]
} -cleanup all_points -result {MERCS-0875 1 MISS}

test replay-run-2 {a missing or garbled waveform and an output that never crosses are errors} -body {
    set item [dict create edge rise vector [dict create reference 0]]
    set library [dict create header [mercs::kit::parse_header $small] vdd 0.63]
    set dir [file join $replay_dir waveforms]
    file mkdir $dir
    file delete -force [file join $dir replay]
    set missing [error_of {mercs::replay::measure $dir $item $library}]
    set results [list [lindex $missing 0]]
    foreach text {"time v(out)\n0 0\n1e-12 x" "time v(out)\n0 0\n1e-10 0.3\n2e-10 0.5"} {
        set channel [open [file join $dir replay] w]
        puts $channel $text
        close $channel
        lappend results [error_of {mercs::replay::measure $dir $item $library}]
    }
    set results
} -match glob -result {MERCS-0501 {MERCS-0504 waveform file replay line 3 holds 'x'} {MERCS-0874 the replayed output never crosses 0.567 V (rise)}}

# LIBRARY ERRORS

test replay-library-1 {no matching cell, no VDD and no current unit are errors} -body {
    list [lindex [error_of {replay_ccs -dir [file join $replay_dir none] -cells NOKIT* $small}] 0] \
        [lindex [error_of {replay_ccs -dir [file join $replay_dir none] [mapped no_vdd {{voltage_map (VDD, 0.63);} {}}]}] 0] \
        [lindex [error_of {replay_ccs -dir [file join $replay_dir none] [mapped no_current {{current_unit : "1mA";} {}}]}] 0] \
        [lindex [error_of {replay_ccs -dir [file join $replay_dir none] [mapped amps {{current_unit : "1mA";} {current_unit : "1kA";}}]}] 0]
} -result {MERCS-0870 MERCS-0871 MERCS-0872 MERCS-0212}

test replay-library-2 {an empty or garbled list of table points is an error} -body {
    set saved $mercs::replay::points
    set results {}
    foreach points {{} {{0 0} {0}}} {
        set mercs::replay::points $points
        lappend results [lindex [error_of {replay_ccs -dir [file join $replay_dir none] $small}] 0]
    }
    set mercs::replay::points $saved
    set results
} -result {MERCS-0889 MERCS-0889}

# OPENSTA POINT

proc sta_setup {} {
    mercs::reset_all
    read_kit_header -name kit_ss [file join $::fixtures asap7sc7p5t_SEQ_RVT_SS_header.lib]
    define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -pin_states {CLK {D 0} D {CLK 0}}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
}

proc with_sta {command script} {
    set saved $mercs::replay::sta_command
    set mercs::replay::sta_command $command
    try {
        uplevel 1 $script
    } finally {
        set mercs::replay::sta_command $saved
    }
}

# Arrivals in ps at 4 decimals, by calculator and edge.
proc in_ps {arrivals} {
    set result {}
    dict for {calculator edges} $arrivals {
        dict for {edge arrival} $edges {
            lappend result $calculator $edge [format %.4f [expr {$arrival * 1e12}]]
        }
    }
    return $result
}

set sta_text [mercs::kit::read_file [file join $cases sta_report.txt]]

# Replaces the first `old` after the first `anchor` in the captured report.
proc report_variant {edits} {
    set text $::sta_text
    foreach {anchor old new} $edits {
        set start [expr {$anchor eq "" ? 0 : [string first $anchor $text]}]
        set at [string first $old $text $start]
        if {$start < 0 || $at < 0} {
            error "report edit: '$old' after '$anchor' is not in the report"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $text
}

test replay-sta-parse-1 {the arrivals of a real report_checks output, by calculator and edge} -body {
    set text [report_variant {"mercs report dmp_ceff_elmore rise" " 193.1597  193.1597 ^ flop/QN" " 193.1597  193.9999 ^ flop/QN"}]
    mercs::replay::parse_sta $text DFFHQNx1_ASAP7_75t_R
} -result {ccs_ceff {rise 193.1597 fall 152.7778} dmp_ceff_elmore {rise 193.9999 fall 152.7778}}

test replay-sta-parse-2 {no ccs_dcalc line for an edge means OpenSTA used NLDM, an error} -body {
    set no_fall [string map {"ccs_dcalc: DFFHQNx1_ASAP7_75t_R v" "ccs_dcalc: other"} $sta_text]
    set none [regsub -all -line {^ccs_dcalc:.*$} $sta_text ""]
    list [error_of {mercs::replay::parse_sta $no_fall DFFHQNx1_ASAP7_75t_R}] \
        [lindex [error_of {mercs::replay::parse_sta $none DFFHQNx1_ASAP7_75t_R}] 0]
} -result {{MERCS-0883 ccs_ceff printed no ccs_dcalc line for DFFHQNx1_ASAP7_75t_R v, so OpenSTA timed the fall edge on the NLDM tables} MERCS-0883}

test replay-sta-parse-3 {a garbled arrival, a wrong edge, a doubled or missing section and a cut output are errors} -body {
    list [error_of {mercs::replay::parse_sta [report_variant {"mercs report ccs_ceff fall" " 152.7778  152.7778 v flop/QN" " 152.7778  nan v flop/QN"}] DFFHQNx1_ASAP7_75t_R}] \
        [error_of {mercs::replay::parse_sta [report_variant {"mercs report ccs_ceff fall" "152.7778 v flop/QN" "152.7778 ^ flop/QN"}] DFFHQNx1_ASAP7_75t_R}] \
        [error_of {mercs::replay::parse_sta [report_variant {"" "mercs report dmp_ceff_elmore fall" "mercs report dmp_ceff_elmore rise"}] DFFHQNx1_ASAP7_75t_R}] \
        [error_of {mercs::replay::parse_sta [string replace $sta_text [string first "mercs report dmp_ceff_elmore fall" $sta_text] [string first "mercs done" $sta_text]-1] DFFHQNx1_ASAP7_75t_R}] \
        [error_of {mercs::replay::parse_sta [report_variant {"mercs report ccs_ceff rise" "0.0000  193.1597 ^ qn (out)" "0.0000  193.1597 ^ flop/QN (out)"}] DFFHQNx1_ASAP7_75t_R}] \
        [error_of {mercs::replay::parse_sta [report_variant {"" "mercs done" ""}] DFFHQNx1_ASAP7_75t_R}]
} -result {{MERCS-0884 the sta ccs_ceff fall report gives the arrival at QN as 'nan'} {MERCS-0884 the sta ccs_ceff fall report shows QN with edge '^', not 'v'} {MERCS-0884 the sta output has two dmp_ceff_elmore rise reports} {MERCS-0884 the sta output has no dmp_ceff_elmore fall report} {MERCS-0884 the sta ccs_ceff rise report has 2 lines for flop/QN, not one} {MERCS-0882 the sta output has no end marker}}

test replay-sta-1 {OpenSTA's ccs_ceff on the hand-written library gives the hand calculation off the grid} -body {
    # At 250 ps and 35 fF the times interpolate bilinearly: the pulse starts
    # 20 + 20 * 90/160 ps (rise) or 10 + 20 * 90/160 ps (fall) after the
    # reference, and T/2 is 35 fF * 0.63 V / 2 over 0.072576 or 0.09072 mA:
    # 31.25 + 151.9097 = 193.1597 ps and 21.25 + 121.5278 = 152.7778 ps.
    in_ps [mercs::replay::run_sta $small 250e-12 35e-15 [file join $replay_dir sta_hand]]
} -result {ccs_ceff rise 193.1597 ccs_ceff fall 152.7778 dmp_ceff_elmore rise 193.1597 dmp_ceff_elmore fall 152.7778}

test replay-sta-2 {the current's sign flipped moves both ccs_ceff arrivals past the bound} -body {
    set arrivals [mercs::replay::run_sta [sign_library] 250e-12 35e-15 [file join $replay_dir sta_sign]]
    list [mercs::replay::within 193.1597e-12 [dict get $arrivals ccs_ceff rise]] \
        [mercs::replay::within 152.7778e-12 [dict get $arrivals ccs_ceff fall]] \
        [mercs::replay::within 193.1597e-12 [dict get $arrivals dmp_ceff_elmore rise]]
} -result {0 0 1}

test replay-sta-3 {a library without CCS tables, and a slew off the CCS axis, fall back to NLDM and fail the check} -body {
    set text [mercs::kit::read_file $small]
    set stripped [string range $text 0 [string first "        output_current_rise" $text]-1]
    append stripped "      \}\n    \}\n  \}\n\}\n"
    set filename [file join $replay_dir no_ccs.lib]
    set channel [open $filename w]
    puts -nonewline $channel $stripped
    close $channel
    list [lindex [error_of {mercs::replay::run_sta $filename 250e-12 35e-15 [file join $replay_dir sta_no_ccs]}] 0] \
        [lindex [error_of {mercs::replay::run_sta $small 400e-12 35e-15 [file join $replay_dir sta_slow]}] 0]
} -result {MERCS-0883 MERCS-0883}

test replay-sta-4 {sta that exits non-zero, crashes or prints a garbled report fails the check} -body {
    set results {}
    foreach fake {fake_sta_exit.sh fake_sta_crash.sh fake_sta_garbled.sh} {
        with_sta [file join $cases $fake] {
            lappend results [error_of {mercs::replay::run_sta $small 250e-12 35e-15 [file join $replay_dir $fake]}]
        }
    }
    set results
} -match glob -result {{MERCS-0881 sta exited with status 1; see *sta.log} {MERCS-0881 sta was killed by SIGSEGV; see *sta.log} {MERCS-0884 the sta ccs_ceff rise report gives the arrival at QN as '\*\*\*\*\*\*'}}

test replay-sta-point-1 {the point fails cleanly on a failing sta or ngspice, and on a bad corner, slew, load or threshold} -setup sta_setup -body {
    set dir [file join $replay_dir sta_point_fake]
    with_sta [file join $cases fake_sta_exit.sh] {
        set sta_failed [error_of {mercs::replay::sta_point $small ss_0p63v_125c 250e-12 35e-15 $dir}]
    }
    set ran [file exists [file join $dir ngspice]]
    with_simulator [file join $cases fake_simulator.sh] {
        set ngspice_failed [error_of {mercs::replay::sta_point $small ss_0p63v_125c 250e-12 35e-15 $dir}]
    }
    list [lindex $sta_failed 0] $ran $ngspice_failed \
        [lindex [error_of {mercs::replay::sta_point $small nokit_corner}] 0] \
        [lindex [error_of {mercs::replay::sta_point $small ss_0p63v_125c -250e-12}] 0] \
        [lindex [error_of {mercs::replay::sta_point $small ss_0p63v_125c 250e-12 0.5e-18 $dir}] 0] \
        [error_of {mercs::replay::sta_point [mapped threshold {{output_threshold_pct_fall : 50;} {output_threshold_pct_fall : 40;}}]}]
} -match glob -result {MERCS-0881 0 {MERCS-0885 sta_point: ngspice failed in *sta_point_fake/ngspice: log has no end marker} MERCS-0880 MERCS-0888 MERCS-0888 {MERCS-0888 sta_point: threshold.lib has output_threshold_pct_fall 40, the kit header of ss_0p63v_125c 50}}

test replay-sta-point-2 {the hand-written library is not the cell: the point runs ngspice and misses on both edges} -setup sta_setup -body {
    set dir [file join $replay_dir sta_point_real]
    set message [error_of {mercs::replay::sta_point $small ss_0p63v_125c 250e-12 35e-15 $dir}]
    set lines [split [string trim [mercs::kit::read_file [file join $dir sta_point.txt]]] \n]
    # The cell's own delays at 250 ps and 35 fF lie between the sample
    # library's entries at 160 ps, 23.04 fF and 320 ps, 46.08 fF.
    set rise [lindex $lines 2]
    set fall [lindex $lines 3]
    list [lindex $message 0] [string match "*rise ccs_ceff 193.160 ps against ngspice*fall ccs_ceff 152.778 ps against ngspice*" $message] \
        [lindex $rise 0] [expr {[lindex $rise 1] > 274.046 && [lindex $rise 1] < 453.714}] [lindex $rise 2] [lindex $rise end] \
        [lindex $fall 0] [expr {[lindex $fall 1] > 253.949 && [lindex $fall 1] < 400.37}] [lindex $fall 2] [lindex $fall end]
} -result {MERCS-0887 1 rise 1 193.160 MISS fall 1 152.778 MISS}

# RESETN BOUNDS

set bounds_text [mercs::kit::read_file [file join $cases bounds_report.txt]]

proc bounds_setup {} {
    mercs::reset_all
    read_kit_header -name kit_ss [file join $::fixtures asap7sc7p5t_SEQ_RVT_SS_header.lib]
    define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
    set mercs::results [dict create ss_0p63v_125c [dict create DFFASRHQNx1_ASAP7_75t_R [dict create \
        sides [dict create RESETN-QN-preset [dict create rise [dict create \
            groups {{{CLK 1 D 0 SETN 1}} {{CLK 0 D 0 SETN 1}}}]]]]]]
}

proc with_d_capacitance {} {
    set pin "pin (D) \{\n      direction : input;"
    mapped d_capacitance [list $pin "$pin\n      rise_capacitance : 0.6;"]
}

test replay-bounds-parse-1 {the RESETN to QN delays of a real OpenSTA min and max report} -body {
    mercs::replay::parse_bounds $bounds_text
} -result {min 76.0128 max 91.8021}

test replay-bounds-parse-2 {a garbled delay, a falling QN, a doubled or missing report and a cut output are errors} -body {
    set max_at [string first "mercs report max" $bounds_text]
    list [error_of {mercs::replay::parse_bounds [string map {"91.8021   91.8021 ^" "nan   91.8021 ^"} $bounds_text]}] \
        [error_of {mercs::replay::parse_bounds [string map {"76.0128   76.0128 ^" "76.0128   76.0128 v"} $bounds_text]}] \
        [lindex [error_of {mercs::replay::parse_bounds [string map {"mercs report max" "mercs report min"} $bounds_text]}] 0] \
        [error_of {mercs::replay::parse_bounds [string replace $bounds_text $max_at [string first "mercs done" $bounds_text]-1]}] \
        [error_of {mercs::replay::parse_bounds [string map {"mercs done" ""} $bounds_text]}] \
        [error_of {mercs::replay::parse_bounds [string map {"^ launch/QN" "^ other/QN"} $bounds_text]}]
} -result {{MERCS-0895 the sta max report gives QN's delay as 'nan'} {MERCS-0895 the sta min report shows QN with edge 'v', not '^'} MERCS-0894 {MERCS-0894 the sta output has no max report} {MERCS-0893 the sta output has no end marker} {MERCS-0895 the sta min report has 0 lines for launch/QN, not one}}

test replay-bounds-1 {the bounds fail cleanly without results or with one group, on a bad slew or load, a library without D's capacitance, a failing sta, and an early arrival not below the late one} -setup bounds_setup -body {
    set library [with_d_capacitance]
    set dir [file join $replay_dir bounds]
    set one_group $mercs::results
    dict set one_group ss_0p63v_125c DFFASRHQNx1_ASAP7_75t_R sides RESETN-QN-preset rise groups {{{CLK 1 D 0 SETN 1}}}
    set results [list [lindex [error_of {mercs::replay::async_bounds $library ss_0p63v_125c -10e-12 5.76e-15 $dir}] 0] \
        [lindex [error_of {mercs::replay::async_bounds $library tt_0p70v_25c 10e-12 5.76e-15 $dir}] 0] \
        [lindex [error_of {mercs::replay::async_bounds $small ss_0p63v_125c 10e-12 5.76e-15 $dir}] 0] \
        [lindex [error_of {mercs::replay::async_bounds $library ss_0p63v_125c 10e-12 0.5e-15 $dir}] 0]]
    with_sta [file join $cases fake_sta_exit.sh] {
        lappend results [lindex [error_of {mercs::replay::async_bounds $library ss_0p63v_125c 10e-12 5.76e-15 $dir}] 0]
    }
    with_sta [file join $cases fake_sta_bounds_swapped.sh] {
        lappend results [error_of {mercs::replay::async_bounds $library ss_0p63v_125c 10e-12 5.76e-15 $dir}]
    }
    set saved $mercs::results
    set mercs::results $one_group
    lappend results [lindex [error_of {mercs::replay::async_bounds $library ss_0p63v_125c 10e-12 5.76e-15 $dir}] 0]
    set mercs::results $saved
    set results
} -result {MERCS-0896 MERCS-0890 MERCS-0891 MERCS-0896 MERCS-0892 {MERCS-0897 async_bounds: OpenSTA's early arrival 91.8021 ps is not below its late one 76.0128 ps, so one table serves both} MERCS-0890}

cleanupTests
