source [file join [file dirname [info script]] setup.tcl]

set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]

# A waveform with straight segments, in ps and V: the input rises from 100 to
# 112.5 ps and the output falls from 130 to 180 ps.
proc wave {input output {end 400}} {
    set times {}
    for {set t 0} {$t <= $end} {incr t} {
        lappend times [expr {$t * 1e-12}]
    }
    set data [dict create time $times]
    foreach name {v(clk) v(qn)} points [list $input $output] {
        dict set data $name [lmap time $times {
            mercs::measure::value_at [dict keys $points] [dict values $points] $time}]
    }
    return $data
}

proc ps {value} {
    return [format %.3f [expr {$value * 1e12}]]
}

set rising {0 0 100e-12 0 112.5e-12 0.7 1 0.7}
set falling {0 0.7 130e-12 0.7 180e-12 0 1 0}

# CROSSINGS

test crossing-1 {a crossing on a sample lies inside a window that ends there} -body {
    set times {0 1 2 3}
    set values {0 0.2 0.6 1.0}
    list [mercs::measure::crossing $times $values 0.6 rise 0 2] \
        [mercs::measure::crossing $times $values 0.6 rise 0 1.999] \
        [mercs::measure::crossing $times $values 0.6 rise 2.001 3]
} -result {2.0 {} {}}

test crossing-2 {a crossing between samples is interpolated, in its direction only} -body {
    set times {0 1 2 3}
    set values {0 0.2 0.6 0.1}
    list [mercs::measure::crossing $times $values 0.4 rise 0 3] \
        [mercs::measure::crossing $times $values 0.35 fall 0 3] \
        [mercs::measure::crossing $times $values 0.8 rise 0 3]
} -result {1.5 2.5 {}}

test interpolate-1 {value_at off the samples, in the first and the last interval} -body {
    set times {0 1 3 7}
    set values {1 3 4 12}
    list [mercs::measure::value_at $times $values 0.5] [mercs::measure::value_at $times $values 2] \
        [mercs::measure::value_at $times $values 6] [mercs::measure::value_at $times $values 7]
} -result {2.0 3.5 10.0 12.0}

test interpolate-2 {value_at outside the waveform is an error} -body {
    error_of {mercs::measure::value_at {0 1} {0 1} 1.5}
} -match glob -result {MERCS-0510 *}

test integrate-1 {trapezoid integral with ends off the samples} -body {
    # 2t from 0.5 to 2.5: t^2 gives 6
    mercs::measure::integrate {0 1 2 3} {0 2 4 6} 0.5 2.5
} -result 6.0

# ONE EDGE

test edge-1 {delay and transition of straight edges against a hand calculation} -body {
    set data [wave $rising $falling]
    set result [mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 380e-12 0.7 $header]
    # input 50% at 106.25 ps, output 50% at 155 ps, output 90% at 135 and 10% at 175 ps
    list [ps [dict get $result delay]] [ps [dict get $result transition]]
} -result {48.750 40.000}

test edge-2 {a rising output by the header's rise thresholds} -body {
    set data [wave $rising {0 0 150e-12 0 250e-12 0.7 1 0.7}]
    set result [mercs::measure::edge $data v(clk) v(qn) rise rise 0 100e-12 380e-12 0.7 $header]
    list [ps [dict get $result delay]] [ps [dict get $result transition]]
} -result {93.750 80.000}

test edge-3 {an output that never crosses is an error} -body {
    set data [wave $rising {0 0.7 1 0.7}]
    error_of {mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 380e-12 0.7 $header}
} -match glob -result {MERCS-0523 output does not cross*}

test edge-4 {an output that crosses before the input edge is an error} -body {
    set data [wave $rising {0 0.7 20e-12 0.7 40e-12 0 60e-12 0 70e-12 0.7 90e-12 0.7 130e-12 0.7 180e-12 0 1 0}]
    error_of {mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 380e-12 0.7 $header}
} -match glob -result {MERCS-0521 output crosses its threshold at 3e-11 s, before the input edge*}

test edge-5 {a crossing just past the window's end is missing, just inside it is found} -body {
    set data [wave $rising {0 0.7 300e-12 0.7 301e-12 0 1 0}]
    list [lindex [error_of {mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 300e-12 0.7 $header}] 0] \
        [ps [dict get [mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 302e-12 0.7 $header] delay]]
} -result {MERCS-0523 194.250}

test edge-6 {an output 1% of VDD off its rail at the end is settled, just past it is not} -body {
    set results {}
    foreach last {0.0069 0.0071} {
        set data [wave $rising [list 0 0.7 130e-12 0.7 180e-12 0.02 300e-12 $last 1 $last]]
        lappend results [lindex [error_of {mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 380e-12 0.7 $header}] 0]
    }
    set results
} -result {no MERCS-0525}

test edge-7 {an output 1% of VDD off its rail when the edge starts is set, just past it is not} -body {
    set results {}
    foreach first {0.6931 0.6929} {
        set data [wave $rising [list 0 $first 130e-12 $first 180e-12 0 1 0]]
        lappend results [lindex [error_of {mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 380e-12 0.7 $header}] 0]
    }
    set results
} -result {no MERCS-0522}

test edge-8 {an input that does not move is an error} -body {
    set data [wave {0 0 1 0} $falling]
    error_of {mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 380e-12 0.7 $header}
} -match glob -result {MERCS-0520 input does not cross*}

test edge-9 {a waveform without the output vector is an error} -body {
    set data [dict remove [wave $rising $falling] v(qn)]
    error_of {mercs::measure::edge $data v(clk) v(qn) rise fall 0 100e-12 380e-12 0.7 $header}
} -match glob -result {MERCS-0507 waveform has no vector v(qn)}

# WAVEFORM FILES

proc data_file {name text} {
    set filename [file join $::scratch $name]
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
    return $filename
}

test data-1 {a wrdata file is read by its vector names} -body {
    set data [mercs::measure::read_data [data_file good.dat " time v(clk) i(vload)\n 0 0 1e-6\n 1e-12 0.35 -2e-6\n"]]
    list [dict get $data time] [dict get $data i(vload)]
} -result {{0 1e-12} {1e-6 -2e-6}}

test data-2 {a missing file is an error} -body {
    error_of {mercs::measure::read_data [file join $scratch no_such.dat]}
} -match glob -result {MERCS-0501 *}

test data-3 {a file without vector names is an error} -body {
    error_of {mercs::measure::read_data [data_file nonames.dat " 0 0 1\n 1 1 1\n"]}
} -match glob -result {MERCS-0502 *}

test data-4 {a short row is an error} -body {
    error_of {mercs::measure::read_data [data_file short.dat " time v(a) v(b)\n 0 0 1\n 1 1\n"]}
} -match glob -result {MERCS-0503 *line 3 has 2 values, not 3}

test data-5 {a garbled number is an error} -body {
    error_of {mercs::measure::read_data [data_file garbled.dat " time v(a)\n 0 0\n 1e-12 nan\n"]}
} -match glob -result {MERCS-0504 *holds 'nan'}

test data-6 {time going back is an error} -body {
    error_of {mercs::measure::read_data [data_file back.dat " time v(a)\n 0 0\n 2e-12 1\n 1e-12 1\n"]}
} -match glob -result {MERCS-0506 *}

test data-7 {a file holding one point is an error} -body {
    error_of {mercs::measure::read_data [data_file one.dat " time v(a)\n 0 0\n"]}
} -match glob -result {MERCS-0505 *}

# CHARGE OVER SWING

test charge-1 {a linear 0.5 fF capacitor on a 50 ps ramp to 0.7 V holds 0.35 fC} -body {
    # the source's current into its positive terminal is -C dV/dt while it ramps
    set times {0 10e-12 10.1e-12 60e-12 60.1e-12 100e-12}
    set currents [list 1e-9 1e-9 [expr {1e-9 - 0.5e-15 * 0.7 / 50e-12}] [expr {1e-9 - 0.5e-15 * 0.7 / 50e-12}] 1e-9 1e-9]
    set charge [mercs::measure::pin_charge $times $currents 5e-12 90e-12]
    format %.4f [expr {$charge / 0.7 * 1e15}]
} -result 0.5000

test charge-2 {a window outside the waveform is an error} -body {
    error_of {mercs::measure::pin_charge {0 1e-12} {0 0} 0 2e-12}
} -match glob -result {MERCS-0511 *}

# SIDE STATES

test state-1 {the slowest state wins, in either order} -body {
    list [mercs::measure::slowest_state {clk_low {48 50 230 238} clk_high {61 64 248 255}}] \
        [mercs::measure::slowest_state {clk_high {61 64 248 255} clk_low {48 50 230 238}}]
} -result {clk_high clk_high}

test state-2 {the larger mean wins over a state slower at three of four points} -body {
    list [mercs::measure::slowest_state {a {10 10 10 90} b {20 20 20 50}}] \
        [mercs::measure::slowest_state {b {20 20 20 50} a {10 10 10 90}}]
} -result {a a}

test state-3 {an exact tie keeps the first state} -body {
    list [mercs::measure::slowest_state {a {1 2} b {2 1}}] [mercs::measure::slowest_state {b {2 1} a {1 2}}]
} -result {a b}

test state-4 {a garbled or missing delay is an error} -body {
    list [lindex [error_of {mercs::measure::slowest_state {a {1 x} b {2 1}}}] 0] \
        [lindex [error_of {mercs::measure::slowest_state {a {} b {2 1}}}] 0] \
        [lindex [error_of {mercs::measure::slowest_state {a {1 2 3} b {2 1}}}] 0] \
        [lindex [error_of {mercs::measure::slowest_state {}}] 0] \
        [lindex [error_of {mercs::measure::slowest_state {a {1 2} b}}] 0]
} -result {MERCS-0533 MERCS-0531 MERCS-0532 MERCS-0530 MERCS-0534}

test group-1 {one state makes one group} -body {
    set groups [mercs::measure::group_states {clk_low {48e-12 50e-12 230e-12 238e-12}}]
    list [llength $groups] [lindex $groups 0]
} -result {1 clk_low}

test group-2 {5% of the leader, just inside and just past, in either order} -body {
    set slow {100e-12 200e-12 150e-12 300e-12}
    set inside {95.1e-12 200e-12 150e-12 300e-12}
    set past {94.9e-12 200e-12 150e-12 300e-12}
    list [mercs::measure::group_states [list a $slow b $inside]] \
        [mercs::measure::group_states [list b $inside a $slow]] \
        [mercs::measure::group_states [list a $slow c $past]] \
        [mercs::measure::group_states [list c $past a $slow]]
} -result {{{a b}} {{a b}} {a c} {a c}}

test group-3 {2 ps where it exceeds 5%, just inside and just past} -body {
    set slow {20e-12 40e-12 60e-12 80e-12}
    set inside {18.1e-12 40e-12 60e-12 80e-12}
    set past {17.9e-12 40e-12 60e-12 80e-12}
    list [mercs::measure::group_states [list a $slow b $inside]] \
        [mercs::measure::group_states [list a $slow c $past]]
} -result {{{a b}} {a c}}

test group-4 {a state apart at only one of the four points is split, at the first or the last} -body {
    list [mercs::measure::group_states {a {100e-12 200e-12 300e-12 400e-12} b {100e-12 200e-12 300e-12 370e-12}}] \
        [mercs::measure::group_states {a {130e-12 200e-12 300e-12 400e-12} b {100e-12 200e-12 300e-12 400e-12}}]
} -result {{a b} {a b}}

test group-5 {unequal states give the same groups in either order} -body {
    set forward {fast {50e-12 60e-12 70e-12 80e-12} slow {80e-12 90e-12 100e-12 110e-12} \
        fast_too {49e-12 59e-12 69e-12 79e-12} slow_too {78e-12 88e-12 98e-12 108e-12}}
    set backward [concat {*}[lreverse [lmap {state delays} $forward {list $state $delays}]]]
    list [mercs::measure::group_states $forward] [mercs::measure::group_states $backward]
} -result {{{slow slow_too} {fast fast_too}} {{slow slow_too} {fast fast_too}}}

test group-6 {a state slower than the leader at one point joins within 5% of the leader} -body {
    list [mercs::measure::group_states {a {100e-12 300e-12} b {104.9e-12 290e-12}}] \
        [mercs::measure::group_states {a {100e-12 300e-12} b {105.1e-12 290e-12}}]
} -result {{{a b}} {a b}}

test group-7 {an exact tie in mean keeps the input order, as for the slowest state} -body {
    list [mercs::measure::group_states {a {1e-12 2e-12} b {2e-12 1e-12}}] \
        [mercs::measure::group_states {b {2e-12 1e-12} a {1e-12 2e-12}}]
} -result {{{a b}} {{b a}}}

test group-8 {a chain of near states is cut at the leader's bound} -body {
    # B is near A and C is near B, but C is 8% below A
    set a {100e-12 100e-12 100e-12 100e-12}
    set b {96e-12 96e-12 96e-12 96e-12}
    set c {92e-12 92e-12 92e-12 92e-12}
    list [mercs::measure::group_states [list A $a B $b C $c]] \
        [mercs::measure::group_states [list C $c B $b A $a]]
} -result {{{A B} C} {{A B} C}}

test group-9 {worked example: DFFASRHQNx1 RESETN to QN at TT splits CLK low from CLK high} -body {
    # The first corner (5 ps, 0.72 fF) holds the review's figures and the other
    # three are made up. The 14.2 ps gap is 22% of 63.9 ps.
    set clk_low {49.7e-12 312.0e-12 71.5e-12 333.0e-12}
    set clk_high {63.9e-12 326.0e-12 86.0e-12 347.5e-12}
    list [mercs::measure::group_states [list clk_low $clk_low clk_high $clk_high]] \
        [mercs::measure::group_states [list clk_high $clk_high clk_low $clk_low]]
} -result {{clk_high clk_low} {clk_high clk_low}}

test group-10 {the first group's leader is the slowest state} -body {
    set candidates {a {10e-12 10e-12 10e-12 90e-12} b {20e-12 20e-12 20e-12 50e-12} c {19e-12 20e-12 20e-12 50e-12}}
    list [lindex [mercs::measure::group_states $candidates] 0 0] [mercs::measure::slowest_state $candidates]
} -result {a a}

test group-11 {a garbled, negative or missing delay is an error} -body {
    list [lindex [error_of {mercs::measure::group_states {}}] 0] \
        [lindex [error_of {mercs::measure::group_states {a {1e-12 2e-12} b}}] 0] \
        [lindex [error_of {mercs::measure::group_states {a {} b {1e-12 2e-12}}}] 0] \
        [lindex [error_of {mercs::measure::group_states {a {1e-12 2e-12} b {1e-12 2e-12 3e-12}}}] 0] \
        [lindex [error_of {mercs::measure::group_states {a {1e-12 x} b {1e-12 2e-12}}}] 0] \
        [lindex [error_of {mercs::measure::group_states {a {1e-12 -1e-12} b {1e-12 2e-12}}}] 0] \
        [lindex [error_of {mercs::measure::group_states {a {1e-12 nan} b {1e-12 2e-12}}}] 0] \
        [lindex [error_of {mercs::measure::group_states {a {1e-12 inf} b {1e-12 2e-12}}}] 0]
} -result {MERCS-0535 MERCS-0536 MERCS-0537 MERCS-0538 MERCS-0539 MERCS-0539 MERCS-0539 MERCS-0539}

cleanupTests
