source [file join [file dirname [info script]] setup.tcl]

set receiver_dir [file join $scratch receiver]
set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]

# Capacitor and junction cells at the TT corner.
proc setup_cells {} {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $::fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    foreach {cell file} {CAPCELL capacitor_cell.sp VARCELL varactor_cell.sp} {
        define_cell $cell -pins {A B Y} -function {Y A} -netlist [file join $::cases $file]
        dict set mercs::netlists $cell [mercs::kit::cell_netlist [file join $::cases $file] $cell]
    }
}

proc run_receiver {name cell slew} {
    set run [mercs::deck::write_receiver [file join $::receiver_dir $name] tt_0p70v_25c $cell $slew]
    set outcome [dict get [mercs::pool::run [list [dict get $run dir]] 1] [dict get $run dir]]
    if {[dict get $outcome status] ne "ok"} {
        error "ngspice failed in $name: [dict get $outcome reason]"
    }
    return [mercs::receiver::measure $run [dict get $mercs::headers kit_tt]]
}

proc femto {values} {
    dict map {name value} $values {format %.4f [expr {$value * 1e15}]}
}

# Charge into a reverse-biased junction (1 fF, 0.35 V, grading 0.5) from v1
# to v2, over the step: the mean of C(v) = 1 fF / sqrt(1 + v / 0.35).
proc junction {v1 v2} {
    expr {2 * 0.35 * (sqrt(1 + $v2 / 0.35) - sqrt(1 + $v1 / 0.35)) / ($v2 - $v1)}
}

# SYNTHETIC WAVEFORM
# Pin A rises from 100 to 150 ps and falls from 300 to 350 ps at 0.7 V. The
# source current (into its positive terminal) is 2 uA before the rise and
# -3 uA from 295 ps. Into the pin flow 14 uA over the rise's first half and
# 7 uA over its second, and out of it 21 and 28 uA over the fall's halves.
# With 10, 50 and 90% thresholds: C1 rise 1.0 fF, C2 rise 0.5 fF, C1 fall
# 1.5 fF, C2 fall 2.0 fF, rise 0.75 fF and fall 1.75 fF.

proc synthetic_voltage {time top bottom} {
    if {$time <= 100} {
        return 0.0
    } elseif {$time <= 300} {
        return [expr {min($top, 0.7 * min(1.0, ($time - 100) / 50.0))}]
    }
    return [expr {max($bottom, 0.7 - 0.7 * min(1.0, ($time - 300) / 50.0))}]
}

# Current from `time` on; each change gets a second sample at its time.
proc synthetic_current {time parts} {
    lassign $parts rise1 rise2 fall1 fall2
    foreach {start value} [list 350 -3e-6 325 [expr {-3e-6 + $fall2}] 300 [expr {-3e-6 + $fall1}] \
            295 -3e-6 150 2e-6 125 [expr {2e-6 - $rise2}] 100 [expr {2e-6 - $rise1}]] {
        if {$time >= $start} {
            return $value
        }
    }
    return 2e-6
}

# Writes the waveform as wrdata does; `options` may set top and bottom
# levels, the four currents, the column names and a replacement for one
# current value.
proc synthetic {name {options {}}} {
    set options [dict merge {top 0.7 bottom 0.0 parts {14e-6 7e-6 21e-6 28e-6}
        names {time v(a) i(va)} garble {}} $options]
    set dir [file join $::receiver_dir $name]
    file mkdir $dir
    set rows [list [dict get $options names]]
    for {set time 0} {$time <= 600} {incr time} {
        set voltage [synthetic_voltage $time [dict get $options top] [dict get $options bottom]]
        set before [synthetic_current [expr {$time - 0.5}] [dict get $options parts]]
        set after [synthetic_current $time [dict get $options parts]]
        if {$before != $after} {
            lappend rows [list [expr {$time * 1e-12}] $voltage $before]
        }
        if {$time == 200 && [dict get $options garble] ne ""} {
            set after [dict get $options garble]
        }
        lappend rows [list [expr {$time * 1e-12}] $voltage $after]
    }
    set columns [llength [dict get $options names]]
    set channel [open [file join $dir receiver] w]
    foreach row $rows {
        puts $channel [join [lrange $row 0 $columns-1] " "]
    }
    close $channel
    return [dict create dir $dir vdd 0.7 slew 40e-12 ramp 50e-12 \
        windows {{A rise 100e-12 290e-12} {A fall 300e-12 490e-12}}]
}

# HAND-WRITTEN LIBRARY
# cells: cell -> pin -> {c1_rise c2_rise c1_fall c2_fall} in fF. The value
# sits at the slew of index `at`, by default the sixth (160 ps, four times the
# fourth), and twice it at every other slew, unless `entries` gives the factor
# of an index. Options: leave out a table as {cell pin table}, write the
# tables without index_1 or with another index_1 for one table, or replace
# header lines.
proc write_library {name cells {options {}}} {
    set options [dict merge {omit {} no_index 0 voltage 0.7 slews {5, 10, 20, 40, 80, 160, 320}
        value_text {} index_text {} at 5 entries {}} $options]
    set slews [dict get $options slews]
    set lines [list \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,ff);" \
        "  time_unit : \"1ps\";" \
        "  voltage_unit : \"1V\";"]
    foreach {threshold value} {input_threshold_pct_rise 50 input_threshold_pct_fall 50
            slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
            slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90} {
        if {$threshold ni [dict get $options omit]} {
            lappend lines "  $threshold : $value;"
        }
    }
    lappend lines \
        "  nom_voltage : [dict get $options voltage];" \
        "  lu_table_template (receiver_capacitance_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    index_1 (\"$slews\");" \
        "  \}"
    dict for {cell pins} $cells {
        lappend lines "  cell ($cell) \{"
        dict for {pin values} $pins {
            lappend lines "    pin ($pin) \{" "      direction : input;"
            if {[list $cell $pin] in [dict get $options omit]} {
                lappend lines "    \}"
                continue
            }
            lappend lines "      receiver_capacitance () \{"
            foreach {key table} {c1_rise receiver_capacitance1_rise c1_fall receiver_capacitance1_fall
                    c2_rise receiver_capacitance2_rise c2_fall receiver_capacitance2_fall} {
                if {[list $cell $pin $table] in [dict get $options omit]} {
                    continue
                }
                set value [dict get $values $key]
                set factors [lrepeat [llength [split $slews ,]] 2]
                lset factors [dict get $options at] 1
                dict for {index factor} [dict get $options entries] {
                    lset factors $index $factor
                }
                set text [join [lmap factor $factors {expr {$factor * $value}}] ", "]
                if {[dict exists $options value_text [list $cell $pin $table]]} {
                    set text [dict get $options value_text [list $cell $pin $table]]
                }
                lappend lines "        $table (receiver_capacitance_template) \{"
                if {[dict exists $options index_text [list $cell $pin $table]]} {
                    lappend lines "          index_1 (\"[dict get $options index_text [list $cell $pin $table]]\");"
                } elseif {![dict get $options no_index]} {
                    lappend lines "          index_1 (\"$slews\");"
                }
                lappend lines "          values (\"$text\");" "        \}"
            }
            lappend lines "      \}" "    \}"
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    set filename [file join $::receiver_dir $name.lib]
    file mkdir $::receiver_dir
    set channel [open $filename w]
    puts $channel [join $lines \n]
    close $channel
    return $filename
}

proc capacitor_values {{changes {}}} {
    set values [dict create \
        A {c1_rise 0.5 c2_rise 0.5 c1_fall 0.5 c2_fall 0.5} \
        B {c1_rise 0.8 c2_rise 0.8 c1_fall 0.8 c2_fall 0.8}]
    foreach {pin key factor} $changes {
        dict set values $pin $key [expr {[dict get $values $pin $key] * $factor}]
    }
    return [dict create CAPCELL $values]
}

proc junction_values {} {
    set first [junction 0.07 0.35]
    set second [junction 0.35 0.63]
    return [dict create VARCELL [dict create \
        A [dict create c1_rise $first c2_rise $second c1_fall $second c2_fall $first] \
        B {c1_rise 0.8 c2_rise 0.8 c1_fall 0.8 c2_fall 0.8}]]
}

# The misses named by a second-method error, or its message if it is another.
proc misses {script} {
    set message [uplevel 1 [list error_of $script]]
    if {![string match "MERCS-0867 *" $message]} {
        return $message
    }
    return [join [lsort [regexp -all -inline {[A-Z]+/[AB] c[12]_(?:rise|fall)} $message]] ", "]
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

# Files the fake simulator prints from a second-method run folder.
proc fake_output {dir cell stdout} {
    file mkdir [file join $dir $cell]
    set channel [open [file join $dir $cell fake_stdout.txt] w]
    puts $channel $stdout
    close $channel
}

# DECK

# The largest gap between the step grid's corners over each measured ramp,
# the ramp's own ends counted, as a share of the ramp; the grid itself must
# stay off those ends.
proc grid_spacing {text windows ramp} {
    regexp {\nvgrid grid 0 pwl\(0 0 ([^)]*)\)} $text -> corners
    set times [lmap {time level} $corners {set time}]
    set widest 0
    foreach window $windows {
        set start [lindex $window 2]
        set inside [lmap time $times {expr {$time > $start - 0.5 * $ramp && $time < $start + 1.5 * $ramp ? $time : [continue]}}]
        if {[lindex $inside 0] <= $start + 1e-15 || [lindex $inside end] >= $start + $ramp - 1e-15} {
            return "the grid at $start reaches the ramp's ends"
        }
        set inside [concat $start $inside [expr {$start + $ramp}]]
        foreach earlier [lrange $inside 0 end-1] later [lrange $inside 1 end] {
            set widest [expr {max($widest, ($later - $earlier) / $ramp)}]
        }
    }
    return [format %.3g $widest]
}

test receiver-deck-1 {each pin moves in the state its definition names, and its voltage and current are written} -setup {
    setup_cells
    define_cell PAIRCELL -pins {A B Y} -function {Y A} -netlist [file join $cases capacitor_cell.sp] \
        -pin_states {A {B 1}}
    dict set mercs::netlists PAIRCELL [mercs::kit::cell_netlist [file join $cases capacitor_cell.sp] CAPCELL]
} -body {
    set run [mercs::deck::write_receiver [file join $receiver_dir deck] tt_0p70v_25c PAIRCELL 40e-12]
    set text [mercs::kit::read_file [file join $receiver_dir deck deck.sp]]
    regexp {\nvb b 0 (pwl\([^\n]*\))} $text -> pwl_b
    regexp {\ntran \S+ \S+ 0 (\S+) uic} $text -> tmax
    set windows [dict get $run windows]
    # B rises before A moves and falls again before B itself moves
    set b_up [lindex [regexp -inline {pwl\(0 0 (\S+) 0} $pwl_b] 1]
    list [lsort [dict keys $run]] [lmap window $windows {lrange $window 0 1}] \
        [expr {$b_up < [lindex $windows 0 2]}] [regexp {wrdata receiver v\(a\) i\(va\) v\(b\) i\(vb\)\n} $text] \
        [format %.3g [expr {$tmax / 20e-12}]] [grid_spacing $text $windows [dict get $run ramp]] \
        [string match "*\n* MEASURES\n*" $text] \
        [expr {[llength [regexp -all -inline {\{vdd\}} $pwl_b]] == 4}]
} -result {{dir ramp slew vdd windows} {{A rise} {A fall} {B rise} {B fall}} 1 1 1 0.05 1 1}

# SPLIT BY HAND

test receiver-1 {capacitors of 0.5 fF to VSS and 0.8 fF to VDD read back as C1, C2 and charge over swing, rise and fall, within 0.5%} -setup {
    setup_cells
} -body {
    set result [run_receiver capacitor CAPCELL 40e-12]
    set checks {}
    foreach {pin expected} {A 0.5 B 0.8} {
        foreach key {c1_rise c2_rise c1_fall c2_fall rise fall} {
            lappend checks [near [expr {[dict get $result $pin $key] * 1e15}] $expected [expr {0.005 * $expected}]]
        }
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test receiver-2 {a junction gives the closed-form C1 and C2 per edge, within 0.5%, and they differ by 23%} -setup {
    setup_cells
} -body {
    set result [run_receiver junction VARCELL 40e-12]
    # rise: C1 over 0.07 to 0.35 V, C2 over 0.35 to 0.63 V; fall the other way round
    set first [junction 0.07 0.35]
    set second [junction 0.35 0.63]
    set whole [junction 0 0.7]
    set checks [list [format %.4f $first] [format %.4f $second]]
    foreach {key expected} [list c1_rise $first c2_rise $second c1_fall $second c2_fall $first \
            rise $whole fall $whole] {
        lappend checks [near [expr {[dict get $result A $key] * 1e15}] $expected [expr {0.005 * $expected}]]
    }
    set checks
} -result {0.7969 0.6478 1 1 1 1 1 1}

test receiver-3 {a synthetic waveform with C1 and C2 unequal and unlike per edge, by hand} -body {
    femto [dict get [mercs::receiver::measure [synthetic synthetic] $header] A]
} -result {c1_rise 1.0000 c2_rise 0.5000 rise 0.7500 c1_fall 1.5000 c2_fall 2.0000 fall 1.7500}

test receiver-4 {the fall uses its own thresholds} -body {
    set other $header
    # 80, 40 and 20%: C1 over 310 to 330 ps is (15 * 21 + 5 * 28) aC / 0.28 V,
    # C2 over 330 to 340 ps is 10 * 28 aC / 0.14 V
    dict set other thresholds slew_upper_threshold_pct_fall 80
    dict set other thresholds input_threshold_pct_fall 40
    dict set other thresholds slew_lower_threshold_pct_fall 20
    femto [dict get [mercs::receiver::measure [synthetic synthetic_fall] $other] A]
} -result {c1_rise 1.0000 c2_rise 0.5000 rise 0.7500 c1_fall 1.6250 c2_fall 2.0000 fall 1.7500}

# MISSING AND GARBLED INPUTS

test receiver-5 {each threshold of the rise not crossed is an error} -body {
    lmap top {0.05 0.3 0.6} {
        error_of {mercs::receiver::measure [synthetic rise_$top [dict create top $top]] $header}
    }
} -match glob -result {{MERCS-0852 A rise does not cross 0.07 V *} {MERCS-0852 A rise does not cross 0.35 V *} {MERCS-0852 A rise does not cross 0.63 V *}}

test receiver-6 {each threshold of the fall not crossed is an error} -body {
    lmap bottom {0.65 0.4 0.1} {
        error_of {mercs::receiver::measure [synthetic fall_$bottom [dict create bottom $bottom]] $header}
    }
} -match glob -result {{MERCS-0852 A fall does not cross 0.63 V *} {MERCS-0852 A fall does not cross 0.35 V *} {MERCS-0852 A fall does not cross 0.07 V *}}

test receiver-7 {a missing current or voltage column is an error} -body {
    list [error_of {mercs::receiver::measure [synthetic no_current {names {time v(a)}}] $header}] \
        [error_of {mercs::receiver::measure [synthetic no_voltage {names {time i(va)}}] $header}]
} -result {{MERCS-0851 receiver waveform of no_current has no i(va)} {MERCS-0851 receiver waveform of no_voltage has no v(a)}}

test receiver-8 {a garbled current value, a garbled header and a missing file are errors} -body {
    set missing [dict create dir [file join $receiver_dir nowhere] vdd 0.7 windows {{A rise 100e-12 290e-12}}]
    list [error_of {mercs::receiver::measure [synthetic garbled {garble 2e-6x}] $header}] \
        [error_of {mercs::receiver::measure [synthetic nan {garble nan}] $header}] \
        [error_of {mercs::receiver::measure [synthetic no_names {names {times v(a) i(va)}}] $header}] \
        [error_of {mercs::receiver::measure $missing $header}]
} -match glob -result {{MERCS-0850 * MERCS-0504 *'2e-6x'} {MERCS-0850 * MERCS-0504 *'nan'} {MERCS-0850 * MERCS-0502 *} {MERCS-0850 * MERCS-0501 *}}

test receiver-9 {a zero, negative or below-floor capacitance is an error, one just above the floor is not} -body {
    # 2.8e-11 A over 20 ps into 0.28 V is 2e-21 F, twice the floor; 7e-12 A half of it
    list [error_of {mercs::receiver::measure [synthetic zero {parts {14e-6 0 21e-6 28e-6}}] $header}] \
        [error_of {mercs::receiver::measure [synthetic negative {parts {14e-6 7e-6 -21e-6 28e-6}}] $header}] \
        [error_of {mercs::receiver::measure [synthetic below {parts {14e-6 7e-12 21e-6 28e-6}}] $header}] \
        [format %.4g [dict get [mercs::receiver::measure \
            [synthetic above {parts {14e-6 2.8e-11 21e-6 28e-6}}] $header] A c2_rise]]
} -match glob -result {{MERCS-0853 A c2_rise capacitance is * F, not positive} {MERCS-0853 A c1_fall capacitance is -1.5e-15 F, not positive} {MERCS-0853 A c2_rise capacitance is 5e-22 F, not positive} 2e-21}

test receiver-10 {a run with no edges is an error} -body {
    set run [synthetic no_edges]
    dict set run windows {}
    error_of {mercs::receiver::measure $run $header}
} -result {MERCS-0854 receiver run no_edges has no edges}

# SECOND METHOD

test receiver-11 {capacitors against a library with their values at 160 ps pass, each within 1%} -setup {
    setup_cells
} -body {
    set library [write_library right [capacitor_values]]
    set rows [mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL \
        [file join $receiver_dir second_right] 3]
    list [llength $rows] [lsort -unique [lmap row $rows {expr {abs([lindex $row 5]) < 1.0}}]]
} -result {8 1}

test receiver-12 {values 11% off either way at 160 ps fail, naming only those pins and capacitances} -setup {
    setup_cells
} -body {
    set library [write_library off [capacitor_values {A c1_fall 1.11 B c2_rise 0.89}]]
    misses {mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL \
        [file join $receiver_dir second_off] 3}
} -result {CAPCELL/A c1_fall, CAPCELL/B c2_rise}

test receiver-13 {values 9% off either way at 160 ps pass} -setup {
    setup_cells
} -body {
    set library [write_library inside [capacitor_values {A c1_rise 1.09 B c2_fall 0.91}]]
    set rows [mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL \
        [file join $receiver_dir second_inside] 3]
    lmap row $rows {expr {abs([lindex $row 5]) > 8.0 ? [lrange $row 1 2] : [continue]}}
} -result {{A c1_rise} {B c2_fall}}

test receiver-14 {a junction against its closed-form library passes} -setup {
    setup_cells
} -body {
    set library [write_library junction [junction_values]]
    set rows [mercs::receiver::check_second_method $library tt_0p70v_25c VARCELL \
        [file join $receiver_dir second_junction] 3]
    lsort -unique [lmap row $rows {expr {abs([lindex $row 5]) < 1.0}}]
} -result 1

test receiver-15 {a junction with C1 and C2 swapped fails on the junction pin only} -setup {
    setup_cells
} -body {
    set values [junction_values]
    foreach edge {rise fall} {
        set first [dict get $values VARCELL A c1_$edge]
        dict set values VARCELL A c1_$edge [dict get $values VARCELL A c2_$edge]
        dict set values VARCELL A c2_$edge $first
    }
    set library [write_library swapped $values]
    misses {mercs::receiver::check_second_method $library tt_0p70v_25c VARCELL \
        [file join $receiver_dir second_swapped] 3}
} -result {VARCELL/A c1_fall, VARCELL/A c1_rise, VARCELL/A c2_fall, VARCELL/A c2_rise}

test receiver-16 {a junction with rise and fall swapped fails} -setup {
    setup_cells
} -body {
    set values [junction_values]
    foreach part {c1 c2} {
        set rise [dict get $values VARCELL A ${part}_rise]
        dict set values VARCELL A ${part}_rise [dict get $values VARCELL A ${part}_fall]
        dict set values VARCELL A ${part}_fall $rise
    }
    set library [write_library edges $values]
    misses {mercs::receiver::check_second_method $library tt_0p70v_25c VARCELL \
        [file join $receiver_dir second_edges] 3}
} -result {VARCELL/A c1_fall, VARCELL/A c1_rise, VARCELL/A c2_fall, VARCELL/A c2_rise}

test receiver-17 {a missing table, receiver group or cell is an error} -setup {
    setup_cells
} -body {
    set dir [file join $receiver_dir second_missing]
    list \
        [error_of {mercs::receiver::check_second_method [write_library no_table [capacitor_values] \
            {omit {{CAPCELL A receiver_capacitance2_fall}}}] tt_0p70v_25c CAPCELL $dir 3}] \
        [error_of {mercs::receiver::check_second_method [write_library no_group [capacitor_values] \
            {omit {{CAPCELL B}}}] tt_0p70v_25c CAPCELL $dir 3}] \
        [error_of {mercs::receiver::check_second_method [write_library no_cell [capacitor_values]] \
            tt_0p70v_25c VARCELL $dir 3}]
} -match glob -result {{MERCS-0862 second method: CAPCELL/A receiver_capacitance2_fall: MERCS-0621 0 groups*} {MERCS-0862 second method: CAPCELL/B in no_group.lib: MERCS-0621 0 groups receiver_capacitance*} {MERCS-0862 second method: cell VARCELL in no_cell.lib: MERCS-0621 0 groups cell (VARCELL)*}}

test receiver-18 {tables read their template's index without their own, and a slew past the index is an error} -setup {
    setup_cells
} -body {
    set library [write_library template [capacitor_values] {no_index 1}]
    set rows [mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL \
        [file join $receiver_dir second_template] 3]
    list [llength $rows] \
        [error_of {mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL \
            [file join $receiver_dir second_template] 3 7}]
} -result {8 {MERCS-0861 second method: CAPCELL/A receiver_capacitance1_rise has no slew at index 7}}

test receiver-19 {garbled or short values are errors} -setup {
    setup_cells
} -body {
    set dir [file join $receiver_dir second_garbled]
    list \
        [error_of {mercs::receiver::check_second_method [write_library garbled [capacitor_values] \
            {value_text {{CAPCELL B receiver_capacitance1_fall} {1, 1, 1, 0.8x, 1, 1, 1}}}] tt_0p70v_25c CAPCELL $dir 3}] \
        [error_of {mercs::receiver::check_second_method [write_library short [capacitor_values] \
            {value_text {{CAPCELL B receiver_capacitance1_fall} {1, 1, 1, 0.8, 1, 1}}}] tt_0p70v_25c CAPCELL $dir 3}]
} -result {{MERCS-0863 second method: CAPCELL/B receiver_capacitance1_fall: MERCS-0622 values holds '0.8x', not a number} {MERCS-0863 second method: CAPCELL/B receiver_capacitance1_fall has 6 values in 1 rows for 7 slews}}

test receiver-20 {a library of another voltage or without a threshold is an error} -setup {
    setup_cells
} -body {
    set dir [file join $receiver_dir second_header]
    list \
        [error_of {mercs::receiver::check_second_method [write_library volts [capacitor_values] {voltage 0.63}] \
            tt_0p70v_25c CAPCELL $dir 3}] \
        [error_of {mercs::receiver::check_second_method [write_library threshold [capacitor_values] \
            {omit input_threshold_pct_fall}] tt_0p70v_25c CAPCELL $dir 3}]
} -result {{MERCS-0868 second method: nom_voltage of volts.lib is '0.63', not the corner's 0.70 V} {MERCS-0868 second method: input_threshold_pct_fall of threshold.lib is '', not a percentage}}

test receiver-21 {a failing ngspice fails the check cleanly} -setup {
    setup_cells
} -body {
    set dir [file join $receiver_dir second_fake]
    fake_output $dir CAPCELL "Circuit: * fake"
    with_fake {
        error_of {mercs::receiver::check_second_method [write_library fake [capacitor_values]] \
            tt_0p70v_25c CAPCELL $dir 3}
    }
} -result {MERCS-0864 second method: ngspice failed for CAPCELL (log has no end marker)}

test receiver-22 {a garbled measure line, a missing one or crossings outside the edge are errors} -setup {
    setup_cells
} -body {
    set library [write_library fake [capacitor_values]]
    set dir [file join $receiver_dir second_lines]
    set results {}
    foreach stdout {
        "mercs meas w0 3.5E-09 3.6E-09 3.7E-09 0 -1E-16 &w0_part2\nmercs done"
        "mercs done"
        "mercs meas w0 1.05E-09 1.1E-09 1.15E-09 0 -1E-16 -1E-16\nmercs done"
    } {
        fake_output $dir CAPCELL [subst -nocommands -novariables $stdout]
        lappend results [with_fake {error_of {mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL $dir 3}}]
    }
    set results
} -match glob -result {{MERCS-0865 second method: unparsed measure line in CAPCELL: mercs meas w0 * &w0_part2} {MERCS-0865 second method: no measure line for A rise in CAPCELL} {MERCS-0865 second method: A rise crossings 1.05e-09, 1.1e-09 and 1.15e-09 s are not in order inside its edge}}

test receiver-23 {an unknown corner or cell, or a library file that is missing, is an error} -setup {
    setup_cells
} -body {
    set library [write_library known [capacitor_values]]
    set dir [file join $receiver_dir second_unknown]
    list [error_of {mercs::receiver::check_second_method $library nokit_corner CAPCELL $dir 3}] \
        [error_of {mercs::receiver::check_second_method $library tt_0p70v_25c NOCELL $dir 3}] \
        [error_of {mercs::receiver::check_second_method [file join $receiver_dir none.lib] tt_0p70v_25c CAPCELL $dir 3}]
} -match glob -result {{MERCS-0860 second method: no corner named nokit_corner} {MERCS-0860 second method: no cell named NOCELL} {MERCS-0860 second method: MERCS-0201 cannot read *none.lib}}

test receiver-24 {a deck without its measure marker is an error} -setup {
    setup_cells
} -body {
    set run [mercs::deck::write_receiver [file join $receiver_dir no_marker] tt_0p70v_25c CAPCELL 160e-12]
    set filename [file join $receiver_dir no_marker deck.sp]
    set text [string map [list "* MEASURES\n" ""] [mercs::kit::read_file $filename]]
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
    set library [mercs::liberty::read_library [write_library marker [capacitor_values]]]
    error_of {mercs::receiver::add_measures $run [mercs::receiver::library_units marker.lib \
        [mercs::liberty::body $library] 0.70]}
} -result {MERCS-0866 second method: no_marker deck has no single measure marker}

test receiver-25 {a second-method charge of the wrong sign is an error} -setup {
    setup_cells
} -body {
    set library [write_library fake [capacitor_values]]
    set dir [file join $receiver_dir second_sign]
    # the window of A's rise in the 160 ps deck the check writes
    set run [mercs::deck::write_receiver [file join $receiver_dir sign_windows] tt_0p70v_25c CAPCELL 160e-12]
    set from [lindex [dict get $run windows] 0 2]
    set times [lmap offset {20e-12 100e-12 180e-12} {expr {$from + $offset}}]
    fake_output $dir CAPCELL "mercs meas w0 [join $times " "] 0 1E-16 -1E-16\nmercs done"
    with_fake {error_of {mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL $dir 3}}
} -match glob -result {MERCS-0869 second method: A c1_rise capacitance is -3.57*e-16 F, not positive}

# SLEW OF THE COMPARED ENTRY

test receiver-26 {a library right at 160 ps and 21% high at 40 ps passes, and its 40 ps entries are printed with their difference} -setup {
    setup_cells
} -body {
    set library [write_library fast_high [capacitor_values] {entries {3 1.21}}]
    set rows [mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL \
        [file join $receiver_dir second_fast_high] 3]
    # A's 40 ps entry is 1.21 * 0.5 = 0.605 fF, B's 1.21 * 0.8 = 0.968 fF
    list [llength $rows] [lsort -unique [lmap row $rows {expr {abs([lindex $row 5]) < 1.0}}]] \
        [lsort -unique [lmap row $rows {format "%s %.3f" [lindex $row 1] [expr {[lindex $row 6] * 1e15}]}]] \
        [lsort -unique [lmap row $rows {expr {abs([lindex $row 7] - 21.0) < 1.0}}]]
} -result {8 1 {{A 0.605} {B 0.968}} 1}

test receiver-27 {a library right at 40 ps and 21% high at 160 ps fails on every capacitance} -setup {
    setup_cells
} -body {
    set library [write_library slow_high [capacitor_values] {at 3 entries {5 1.21}}]
    misses {mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL \
        [file join $receiver_dir second_slow_high] 3}
} -result {CAPCELL/A c1_fall, CAPCELL/A c1_rise, CAPCELL/A c2_fall, CAPCELL/A c2_rise, CAPCELL/B c1_fall, CAPCELL/B c1_rise, CAPCELL/B c2_fall, CAPCELL/B c2_rise}

test receiver-28 {capacitance slews of 20 and 80 ps are compared at 80 ps and at the last point, 320 ps} -setup {
    setup_cells
} -body {
    set results {}
    foreach {slew_index at} {2 4 4 6} {
        set library [write_library slews_$slew_index [capacitor_values] [list at $at]]
        set rows [mercs::receiver::check_second_method $library tt_0p70v_25c CAPCELL \
            [file join $receiver_dir second_slews_$slew_index] 3 $slew_index]
        lappend results [llength $rows] [lsort -unique [lmap row $rows {expr {abs([lindex $row 5]) < 1.0}}]]
    }
    set results
} -result {8 1 8 1}

test receiver-29 {a slower ramp whose slew is not a point of index_1 is an error, 160.0001 ps is close enough and 160.001 ps is not} -setup {
    setup_cells
} -body {
    set dir [file join $receiver_dir second_no_slow]
    set near [write_library near [capacitor_values] {slews {5, 10, 20, 40, 80, 160.0001, 320}}]
    list \
        [error_of {mercs::receiver::check_second_method [write_library no_slow [capacitor_values] \
            {slews {5, 10, 20, 40, 80, 150, 320}}] tt_0p70v_25c CAPCELL $dir 3}] \
        [error_of {mercs::receiver::check_second_method [write_library past [capacitor_values] \
            {slews {5, 10, 20, 40, 80, 160.001, 320}}] tt_0p70v_25c CAPCELL $dir 3}] \
        [llength [mercs::receiver::check_second_method $near tt_0p70v_25c CAPCELL $dir 3]] \
        [error_of {mercs::receiver::check_second_method [write_library last [capacitor_values]] \
            tt_0p70v_25c CAPCELL $dir 3 5}]
} -result {{MERCS-0861 second method: CAPCELL/A receiver_capacitance1_rise has no slew of 1.6e-10 s (4 times its slew at index 3) in index_1 5e-12, 1e-11, 2e-11, 4e-11, 8e-11, 1.5e-10, 3.2e-10} {MERCS-0861 second method: CAPCELL/A receiver_capacitance1_rise has no slew of 1.6e-10 s (4 times its slew at index 3) in index_1 5e-12, 1e-11, 2e-11, 4e-11, 8e-11, 1.60001e-10, 3.2e-10} 8 {MERCS-0861 second method: CAPCELL/A receiver_capacitance1_rise has no slew of 6.4e-10 s (4 times its slew at index 5) in index_1 5e-12, 1e-11, 2e-11, 4e-11, 8e-11, 1.6e-10, 3.2e-10}}

test receiver-30 {each table is looked up in its own index_1: one without the slower slew or with another capacitance slew is an error} -setup {
    setup_cells
} -body {
    set dir [file join $receiver_dir second_own_index]
    set table {CAPCELL B receiver_capacitance2_fall}
    list \
        [error_of {mercs::receiver::check_second_method [write_library own_slow [capacitor_values] \
            [list index_text [list $table {5, 10, 20, 40, 80, 170, 320}]]] tt_0p70v_25c CAPCELL $dir 3}] \
        [error_of {mercs::receiver::check_second_method [write_library own_slew [capacitor_values] \
            [list index_text [list $table {5, 10, 20, 30, 80, 120, 320}]]] tt_0p70v_25c CAPCELL $dir 3}]
} -match glob -result {{MERCS-0861 second method: CAPCELL/B receiver_capacitance2_fall has no slew of 1.6e-10 s * 1.7e-10, 3.2e-10} {MERCS-0861 second method: CAPCELL/B receiver_capacitance2_fall has slew 3e-11 s at index 3, not 4e-11 s}}

cleanupTests
