source [file join [file dirname [info script]] setup.tcl]

set header [mercs::kit::parse_header [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]]

# A run sampled every picosecond from 0 to `end` ps. Each column is given by
# its corners as pairs of time (ps) and value, and holds its end values
# outside them.
proc run {columns {end 300}} {
    set times {}
    for {set t 0} {$t <= $end} {incr t} {
        lappend times [expr {$t * 1e-12}]
    }
    set data [dict create time $times]
    dict for {name corners} $columns {
        set corners [list -1 [lindex $corners 1] {*}$corners [expr {$end + 1}] [lindex $corners end]]
        set corner_times [lmap {time value} $corners {expr {$time * 1e-12}}]
        set corner_values [lmap {time value} $corners {set value}]
        dict set data $name [lmap time $times {mercs::measure::value_at $corner_times $corner_values $time}]
    }
    return $data
}

proc later {corners shift} {
    return [lmap {time value} $corners {list [expr {$time + $shift}] $value}]
}

proc negated {corners} {
    return [lmap {time value} $corners {list $time [expr {-$value}]}]
}

proc ps {value} {
    return [format %.3f [expr {$value * 1e12}]]
}

# The hand case: the input rises from 90 to 100 ps, a 35 uA triangle runs
# from 100 to 140 ps with its peak at 120 ps, and the output rises over 101
# to 139 ps into 1 fF.
set hand_clk {0 0 90 0 100 0.7}
set hand_qn {0 0 101 0 139 0.7}
set hand_current {0 0 100 0 120 35e-6 140 0}

proc hand_run {{shift 0}} {
    global hand_clk hand_qn hand_current
    return [run [list v(clk) [concat {*}[later $hand_clk $shift]] v(qn) [concat {*}[later $hand_qn $shift]] \
        i(vload) [concat {*}[later $hand_current $shift]]] [expr {300 + $shift}]]
}

# WINDOW

proc window_of {current {from 90} {to 250}} {
    set data [run [list i(vload) $current]]
    return [mercs::ccs::window [dict get $data time] [dict get $data i(vload)] [expr {$from * 1e-12}] [expr {$to * 1e-12}]]
}

test ccs-window-1 {a Miller lobe of opposite sign before the main pulse lies in the window} -body {
    # 5 uA lobe: 1% of 35 uA is passed at 100 + 5 * 0.35 / 5 ps
    set window [window_of {0 0 100 0 105 -5e-6 110 0 130 35e-6 150 0}]
    list [ps [dict get $window first]] [ps [dict get $window last]] [dict get $window peak] \
        [tcl::mathfunc::min {*}[dict get $window currents]]
} -result {100.350 149.800 3.5e-5 -5e-6}

test ccs-window-2 {a lobe just under 1% of the peak does not start the window, just over it does} -body {
    list [ps [dict get [window_of {0 0 100 0 105 -0.349e-6 110 0 130 35e-6 150 0}] first]] \
        [ps [dict get [window_of {0 0 100 0 105 -0.351e-6 110 0 130 35e-6 150 0}] first]] \
        [ps [expr {(100 + 5 * 0.35 / 0.351) * 1e-12}]]
} -result {110.200 104.986 104.986}

test ccs-window-3 {the larger pulse is the peak in either order, the first on a tie} -body {
    list [dict get [window_of {0 0 100 0 110 -36e-6 120 0 130 35e-6 140 0}] peak] \
        [dict get [window_of {0 0 100 0 110 35e-6 120 0 130 -36e-6 140 0}] peak] \
        [dict get [window_of {0 0 100 0 110 -35e-6 120 0 130 35e-6 140 0}] peak] \
        [dict get [window_of {0 0 100 0 110 35e-6 120 0 130 -35e-6 140 0}] peak]
} -result {-3.6e-5 -3.6e-5 -3.5e-5 3.5e-5}

test ccs-window-4 {a current above 1% at either end, a zero current or an empty window is an error} -body {
    set pulse {0 0 100 0 120 35e-6 140 0}
    list [lindex [error_of {window_of $pulse 115 250}] 0] \
        [lindex [error_of {window_of $pulse 90 125}] 0] \
        [lindex [error_of {window_of {0 0 300 0}}] 0] \
        [lindex [error_of {window_of $pulse 100.2 100.7}] 0] \
        [lindex [error_of {window_of $pulse 250 90}] 0] \
        [lindex [error_of {window_of $pulse 90 301}] 0]
} -result {MERCS-0807 MERCS-0808 MERCS-0806 MERCS-0805 MERCS-0802 MERCS-0802}

test ccs-window-5 {the window's ends sit at the 1% crossings, samples counted between them} -body {
    set window [window_of {0 0 100 0 120 35e-6 140 0}]
    list [ps [dict get $window first]] [ps [dict get $window last]] [dict get $window samples] \
        [llength [dict get $window times]]
} -result {100.200 139.800 39 41}

# POINT SELECTION

proc kept_times {window} {
    set kept [mercs::ccs::select [dict get $window times] [dict get $window currents] \
        [dict get $window peak_index] [expr {0.01 * abs([dict get $window peak])}]]
    return [lmap i $kept {ps [lindex [dict get $window times] $i]}]
}

test ccs-points-1 {straight segments keep exactly their corners} -body {
    list [kept_times [window_of {0 0 100 0 105 -5e-6 110 0 130 35e-6 150 0}]] \
        [kept_times [window_of {0 0 100 0 120 35e-6 140 0}]]
} -result {{100.350 105.000 110.000 130.000 149.800} {100.200 120.000 139.800}}

test ccs-points-2 {the fewest points, where the farthest reach from each point keeps more} -body {
    # within 1.5 uA: from 0 the farthest reach is 2, then 3, 4 and 5
    set times {0 1e-12 2e-12 3e-12 4e-12 5e-12}
    set currents {0 0 0 4e-6 4e-6 9e-6}
    mercs::ccs::select $times $currents 5 1.5e-6
} -result {0 1 4 5}

test ccs-points-4 {a bend just over 1% of the peak off the chord is kept in a vector, just under it is not} -setup {
    # The sample charge bound would keep the bend at 110 ps in both cases,
    # so it is opened here to isolate the interpolation tolerance.
    set kept_fraction $mercs::ccs::sample_charge_fraction
    set mercs::ccs::sample_charge_fraction 0.01
} -cleanup {
    set mercs::ccs::sample_charge_fraction $kept_fraction
} -body {
    # With the bend four points are the fewest. Lines from 101 ps and from
    # 110 ps both reach the peak within 1%, and the bend at 110 ps is kept
    # because it leaves no charge error.
    lmap bend {0.36e-6 0.34e-6} {
        set data [run [list v(clk) $hand_clk v(qn) $hand_qn i(vload) [list 0 0 100 0 110 [expr {17.5e-6 + $bend}] 120 35e-6 140 0]]]
        set result [mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15]
        lmap time [dict get $result times] {format %.1f [expr {$time * 1e12}]}
    }
} -result {{10.2 20.0 30.0 49.8} {10.2 30.0 49.8}}

# Fewest points by checking every sample of every segment.
proc exhaustive_count {times currents start end tolerance} {
    set counts [dict create $start 1]
    for {set a $start} {$a < $end} {incr a} {
        for {set b [expr {$a + 1}]} {$b <= $end} {incr b} {
            set fits 1
            for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
                set chord [mercs::measure::value_at [list [lindex $times $a] [lindex $times $b]] \
                    [list [lindex $currents $a] [lindex $currents $b]] [lindex $times $k]]
                if {abs($chord - [lindex $currents $k]) > $tolerance} {
                    set fits 0
                    break
                }
            }
            if {$fits && (![dict exists $counts $b] || [dict get $counts $a] + 1 < [dict get $counts $b])} {
                dict set counts $b [expr {[dict get $counts $a] + 1}]
            }
        }
    }
    return [dict get $counts $end]
}

test ccs-points-3 {a lobe, a smooth pulse and a plateau: within 1% of the peak everywhere, peak kept, fewest} -body {
    set data [run {lobe {0 0 90 0 100 -3e-6 110 0} tail {0 0 165 0 175 4e-6 195 4e-6 225 0}}]
    set times [dict get $data time]
    set currents [lmap time $times lobe [dict get $data lobe] tail [dict get $data tail] {
        expr {$lobe + $tail + 40e-6 * exp(-0.5 * (($time - 150e-12) / 12e-12) ** 2)}}]
    set window [mercs::ccs::window $times $currents 60e-12 280e-12]
    set candidate_times [dict get $window times]
    set candidate_currents [dict get $window currents]
    set peak_index [dict get $window peak_index]
    set tolerance [expr {0.01 * abs([dict get $window peak])}]
    set kept [mercs::ccs::select $candidate_times $candidate_currents $peak_index $tolerance]
    set kept_times [lmap i $kept {lindex $candidate_times $i}]
    set kept_currents [lmap i $kept {lindex $candidate_currents $i}]

    # every sample and every midpoint, with those in the last interval counted
    set worst 0.0
    set in_last 0
    foreach time [lrange $times 0 end-1] next [lrange $times 1 end] {
        foreach probe [list $time [expr {0.5 * ($time + $next)}]] {
            if {$probe < [lindex $kept_times 0] || $probe > [lindex $kept_times end]} {
                continue
            }
            set error [expr {abs([mercs::measure::value_at $kept_times $kept_currents $probe]
                - [mercs::measure::value_at $times $currents $probe])}]
            set worst [expr {max($worst, $error)}]
            if {$probe > [lindex $kept_times end-1]} {
                incr in_last
            }
        }
    }
    set fewest [expr {[exhaustive_count $candidate_times $candidate_currents 0 $peak_index $tolerance]
        + [exhaustive_count $candidate_times $candidate_currents $peak_index [expr {[llength $candidate_times] - 1}] $tolerance] - 1}]
    list [expr {$worst <= $tolerance}] [expr {$peak_index in $kept}] [expr {$in_last > 2}] \
        [expr {[llength $kept] == $fewest}] [expr {[llength $kept] < [llength $candidate_times] / 3}]
} -result {1 1 1 1 1}

# NET CHARGE ERROR

# Charge of the kept points less that of every point, in uA ps to 0.01.
proc net_error {times currents kept} {
    set error [expr {[mercs::ccs::charge [lmap i $kept {lindex $times $i}] [lmap i $kept {lindex $currents $i}]]
        - [mercs::ccs::charge $times $currents]}]
    return [expr {round($error * 1e20) / 100.0}]
}

proc picoseconds {count} {
    set times [list]
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$i * 1e-12}]
    }
    return $times
}

test ccs-net-1 {of two fewest selections the one nearer the charge of every point is kept, earlier or later} -body {
    # Within 1.45 uA the rise keeps 5 or 12 uA and nets 2.5 + 25 - 27 = +0.5
    # or 12 + 16 - 27 = +1.0 uA ps. The fall nets 20 - 21 = -1.0 with 11 uA
    # at 4 ps and 20 - 19 = +1.0 with 9 uA, so the later point is kept in the
    # first case and the earlier one in the second.
    set times [picoseconds 6]
    lmap tail {11e-6 9e-6} {
        set currents [list 0 5e-6 12e-6 20e-6 $tail 0]
        set kept [mercs::ccs::select $times $currents 3 1.45e-6]
        list $kept [net_error $times $currents $kept] [net_error $times $currents {0 1 3 5}] \
            [net_error $times $currents {0 2 3 5}]
    }
} -result {{{0 2 3 5} 0.0 -0.5 0.0} {{0 1 3 5} 1.5 1.5 2.0}}

test ccs-net-2 {the two sides of the peak each take the selection that cancels the other} -body {
    # The rise nets +0.5 or +1.0 uA ps as in ccs-net-1. The fall nets
    # 17 + 21 - 37 = +1.0 through 14 uA or 28 + 8 - 37 = -1.0 through 8 uA.
    # The earliest points net +1.5, and the rise's own least error (+0.5)
    # nets -0.5 at best.
    set times [picoseconds 8]
    set currents {0 5e-6 12e-6 20e-6 14e-6 8e-6 5e-6 0}
    set kept [mercs::ccs::select $times $currents 3 1.45e-6]
    list $kept [net_error $times $currents $kept] [net_error $times $currents {0 1 3 4 7}] \
        [net_error $times $currents {0 1 3 5 7}]
} -result {{0 2 3 5 7} 0.0 1.5 -0.5}

test ccs-net-3 {equal net errors, of opposite or the same sign, keep the earliest points} -body {
    # Whole numbers keep the sums exact, so the errors tie. The first fall
    # holds 47 and nets +1 through 14 or -1 through 8, the second holds 53
    # and nets -1 through 16 or +1 through 12, and the third holds 45 and
    # nets +1 through either 13 or 8.
    set times {0 1 2 3 4 5}
    lmap currents {{0 20 14 8 5 0} {0 20 16 12 5 0} {0 20 13 8 4 0}} {
        list [mercs::ccs::select $times $currents 1 1.45] [mercs::ccs::charge $times $currents] \
            [mercs::ccs::charge {0 1 2 5} [lmap i {0 1 2 5} {lindex $currents $i}]] \
            [mercs::ccs::charge {0 1 3 5} [lmap i {0 1 3 5} {lindex $currents $i}]]
    }
} -result {{{0 1 2 5} 47.0 48.0 46.0} {{0 1 2 5} 53.0 52.0 54.0} {{0 1 2 5} 45.0 46.0 46.0}}

# Every selection with the fewest points from start to end, each sample of
# each segment checked.
proc fewest_selections {times currents start end tolerance} {
    for {set a $start} {$a < $end} {incr a} {
        for {set b [expr {$a + 1}]} {$b <= $end} {incr b} {
            set fits($a,$b) 1
            for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
                set chord [mercs::measure::value_at [list [lindex $times $a] [lindex $times $b]] \
                    [list [lindex $currents $a] [lindex $currents $b]] [lindex $times $k]]
                if {abs($chord - [lindex $currents $k]) > $tolerance} {
                    set fits($a,$b) 0
                    break
                }
            }
        }
    }

    # points from each point to the end
    set remaining($end) 1
    for {set a [expr {$end - 1}]} {$a >= $start} {incr a -1} {
        for {set b [expr {$a + 1}]} {$b <= $end} {incr b} {
            if {$fits($a,$b) && (![info exists remaining($a)] || $remaining($b) + 1 < $remaining($a))} {
                set remaining($a) [expr {$remaining($b) + 1}]
            }
        }
    }

    # every path of that many points
    set selections [list]
    set partial [list [list $start]]
    while {[llength $partial]} {
        set path [lindex $partial end]
        set partial [lrange $partial 0 end-1]
        set a [lindex $path end]
        if {$a == $end} {
            lappend selections $path
            continue
        }
        for {set b [expr {$a + 1}]} {$b <= $end} {incr b} {
            if {$fits($a,$b) && $remaining($b) == $remaining($a) - 1} {
                lappend partial [concat $path $b]
            }
        }
    }
    return $selections
}

# A pulse with a lobe and a ripple, whose fewest selections net errors of
# both signs.
proc ripple_window {} {
    set times [picoseconds 81]
    set currents [lmap time $times {expr {40e-6 * exp(-0.5 * (($time - 40e-12) / 6e-12) ** 2)
        - 3e-6 * exp(-0.5 * (($time - 20e-12) / 3e-12) ** 2)
        + 2e-6 * sin($time / 2.3e-12) * exp(-0.5 * (($time - 40e-12) / 15e-12) ** 2)}}]
    return [mercs::ccs::window $times $currents 0 80e-12]
}

test ccs-net-4 {the kept points net the least error of every fewest selection} -body {
    set window [ripple_window]
    set times [dict get $window times]
    set currents [dict get $window currents]
    set peak_index [dict get $window peak_index]
    set tolerance [expr {0.01 * abs([dict get $window peak])}]
    set left [fewest_selections $times $currents 0 $peak_index $tolerance]
    set right [fewest_selections $times $currents $peak_index [expr {[llength $times] - 1}] $tolerance]
    set total [mercs::ccs::charge $times $currents]
    set errors [list]
    foreach left_path $left {
        foreach right_path $right {
            set selection [concat $left_path [lrange $right_path 1 end]]
            set charge [mercs::ccs::charge [lmap i $selection {lindex $times $i}] [lmap i $selection {lindex $currents $i}]]
            lappend errors [expr {$charge - $total}]
        }
    }
    set least [tcl::mathfunc::min {*}[lmap error $errors {expr {abs($error)}}]]
    set kept [mercs::ccs::select $times $currents $peak_index $tolerance]
    set error [expr {[mercs::ccs::charge [lmap i $kept {lindex $times $i}] [lmap i $kept {lindex $currents $i}]] - $total}]
    list [llength $left] [llength $right] \
        [expr {[tcl::mathfunc::min {*}$errors] < 0 && [tcl::mathfunc::max {*}$errors] > 0}] \
        [expr {[llength $kept] == [llength [lindex $left 0]] + [llength [lindex $right 0]] - 1}] \
        [expr {abs(abs($error) - $least) <= 1e-12 * abs($total)}]
} -result {60 16 1 1 1}

test ccs-net-5 {room for every distinct sum at the peak keeps them all, one less keeps the least and greatest} -setup {
    set saved $mercs::ccs::kept_sums
} -body {
    set window [ripple_window]
    set times [dict get $window times]
    set currents [dict get $window currents]
    set peak_index [dict get $window peak_index]
    set tolerance [expr {0.01 * abs([dict get $window peak])}]
    set total [mercs::ccs::charge [lrange $times 0 $peak_index] [lrange $currents 0 $peak_index]]
    set expected [lsort -real [lmap path [fewest_selections $times $currents 0 $peak_index $tolerance] {
        expr {[mercs::ccs::charge [lmap i $path {lindex $times $i}] [lmap i $path {lindex $currents $i}]] - $total}}]]
    set count [llength $expected]
    set areas [list 0.0]
    for {set i 1} {$i <= $peak_index} {incr i} {
        lappend areas [mercs::ccs::charge [lrange $times 0 $i] [lrange $currents 0 $i]]
    }
    set result [list $count]
    foreach kept_sums [list $count [expr {$count - 1}]] {
        set mercs::ccs::kept_sums $kept_sums
        set sums [lmap option [mercs::ccs::fewest $times $currents $areas 0 $peak_index $tolerance] {lindex $option 0}]
        set matched 0
        foreach sum $sums {
            foreach value $expected {
                if {abs($sum - $value) <= 1e-12 * abs($total)} {
                    incr matched
                    break
                }
            }
        }
        lappend result [llength $sums] $matched [near [lindex $sums 0] [lindex $expected 0] [expr {1e-12 * abs($total)}]] \
            [near [lindex $sums end] [lindex $expected end] [expr {1e-12 * abs($total)}]]
    }
    return $result
} -cleanup {
    set mercs::ccs::kept_sums $saved
} -result {60 60 60 1 1 59 59 1 1}

test ccs-net-6 {room for two sums at each point still selects, one or a garbled bound is an error} -setup {
    set saved $mercs::ccs::kept_sums
} -body {
    set window [ripple_window]
    set arguments [list [dict get $window times] [dict get $window currents] [dict get $window peak_index] \
        [expr {0.01 * abs([dict get $window peak])}]]
    set fewest [llength [mercs::ccs::select {*}$arguments]]
    lmap kept_sums {2 1 x} {
        set mercs::ccs::kept_sums $kept_sums
        if {[catch {mercs::ccs::select {*}$arguments} kept]} {
            lindex $kept 0
        } else {
            expr {[llength $kept] == $fewest}
        }
    }
} -cleanup {
    set mercs::ccs::kept_sums $saved
} -result {1 MERCS-0814 MERCS-0814}

# CHARGE

test ccs-charge-1 {trapezoid charge of a vector against a hand sum} -body {
    # 0.5 * 2 uA * 1 ps + 0.5 * 2 uA * 2 ps
    list [format %.4g [mercs::ccs::charge {0 1e-12 3e-12} {0 2e-6 0}]] \
        [lindex [error_of {mercs::ccs::charge {0 1e-12} {0}}] 0] \
        [lindex [error_of {mercs::ccs::charge {0} {0}}] 0]
} -result {3e-18 MERCS-0810 MERCS-0810}

test ccs-charge-2 {a charge 0.99% off C dV passes, 1.01% off fails, above and below} -body {
    # the hand case's vector holds 0.69993 fC and the output swings 0.7 V
    set data [hand_run]
    lmap ratio {1.0099 1.0101 0.9901 0.9899} {
        set load [expr {0.69993e-15 / (0.7 * $ratio)}]
        lindex [error_of {mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header $load}] 0
    }
} -result {no MERCS-0813 no MERCS-0813}

test ccs-charge-3 {the error names the measured and the expected charge} -body {
    error_of {mercs::ccs::vector [hand_run] v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 2e-15}
} -result {MERCS-0813 charge misses C dV by more than 1%: measured 6.9993e-16 C, expected 1.4e-15 C}

test ccs-charge-3b {the error names the bound it was held to} -setup {
    set kept_fraction $mercs::ccs::charge_fraction
    set mercs::ccs::charge_fraction 0.02
} -cleanup {
    set mercs::ccs::charge_fraction $kept_fraction
} -body {
    error_of {mercs::ccs::vector [hand_run] v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 2e-15}
} -result {MERCS-0813 charge misses C dV by more than 2%: measured 6.9993e-16 C, expected 1.4e-15 C}

test ccs-charge-4 {the output is read at the vector's end times, not at the window's} -body {
    # -0.02 + 0.02 * 10.2 / 11 V at 100.2 ps and 0.7 + 0.02 * 0.8 / 111 V at 139.8 ps
    set data [dict replace [hand_run] v(qn) [dict get [run {v(qn) {90 -0.02 101 0 139 0.7 250 0.72}}] v(qn)]]
    set result [mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15]
    format %.5f [expr {[dict get $result expected_charge] * 1e15}]
} -result 0.70160

test ccs-column-1 {a garbled, short or missing column is an error} -body {
    set data [hand_run]
    set garbled [dict replace $data i(vload) [lreplace [dict get $data i(vload)] 120 120 x]]
    set short [dict replace $data i(vload) [lrange [dict get $data i(vload)] 0 end-1]]
    set nan [dict replace $data v(qn) [lreplace [dict get $data v(qn)] 10 10 nan]]
    lmap run [list $garbled $short $nan [dict remove $data i(vload)] [dict remove $data v(qn)]] {
        lrange [error_of {mercs::ccs::vector $run v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15}] 0 3
    }
} -result {{MERCS-0803 vector i(vload) holds} {MERCS-0804 vector i(vload) holds} {MERCS-0803 vector v(qn) holds} {MERCS-0507 waveform has no} {MERCS-0507 waveform has no}}

test ccs-column-2 {a garbled time column or time going back is an error} -body {
    set data [hand_run]
    set garbled [dict replace $data time [lreplace [dict get $data time] 5 5 5ps]]
    set back [dict replace $data time [lreplace [dict get $data time] 200 200 1e-12]]
    set repeated [dict replace $data time [lreplace [dict get $data time] 110 110 109e-12]]
    lmap run [list $garbled $back $repeated] {
        lindex [error_of {mercs::ccs::vector $run v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15}] 0
    }
} -result {MERCS-0803 MERCS-0809 MERCS-0809}

# SIGN

proc sign_run {current sense} {
    global hand_clk
    set qn [expr {$sense > 0 ? {0 0 101 0 139 0.7} : {0 0.7 101 0.7 139 0}}]
    set current [expr {$sense > 0 ? $current : [concat {*}[negated $current]]}]
    return [run [list v(clk) $hand_clk v(qn) $qn i(vload) $current]]
}

proc sign_error {current sense edge} {
    set data [sign_run $current $sense]
    return [lindex [error_of {mercs::ccs::vector $data v(clk) v(qn) rise $edge 90e-12 250e-12 0.7 $::header 1e-15}] 0]
}

test ccs-sign-1 {current out of the cell on a rising output, into it on a falling output} -body {
    set falling [mercs::ccs::vector [sign_run $hand_current -1] v(clk) v(qn) rise fall 90e-12 250e-12 0.7 $header 1e-15]
    list [sign_error $hand_current 1 rise] [sign_error $hand_current -1 fall] \
        [format %.5f [expr {[dict get $falling charge] * 1e15}]] [format %.5f [expr {[dict get $falling expected_charge] * 1e15}]]
} -result {no no -0.69993 -0.70000}

test ccs-sign-2 {a net charge and main lobe of the wrong sign fail, the edge swapped too} -body {
    list [sign_error $hand_current -1 rise] [sign_error $hand_current 1 fall]
} -result {MERCS-0811 MERCS-0811}

test ccs-sign-3 {a main lobe of the wrong sign fails when the net charge is right} -body {
    # -87.5 uA ps lobe of 35 uA, then 900 uA ps of 10 uA
    set current {0 0 100 0 105 -35e-6 110 0 120 10e-6 200 10e-6 210 0}
    list [sign_error $current 1 rise] [sign_error $current -1 fall]
} -result {MERCS-0812 MERCS-0812}

test ccs-sign-4 {a net charge of the wrong sign fails when the main lobe is right} -body {
    # -900 uA ps of 10 uA, then an 87.5 uA ps lobe of 35 uA
    set current {0 0 100 0 110 -10e-6 190 -10e-6 200 0 205 35e-6 210 0}
    list [sign_error $current 1 rise] [sign_error $current -1 fall]
} -result {MERCS-0811 MERCS-0811}

# REFERENCE TIME AND ORIGIN

test ccs-hand-1 {a triangular pulse into 1 fF against a hand calculation} -body {
    # ends at 100 + 20 * 0.01 and 140 - 20 * 0.01 ps, two trapezoids of
    # 0.5 * (0.35 + 35) uA * 19.8 ps each, output from 0 V to 0.7 V
    set result [mercs::ccs::vector [hand_run] v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15]
    list [ps [dict get $result reference_time]] [lmap time [dict get $result times] {ps $time}] \
        [dict get $result currents] [dict get $result peak] \
        [format %.5f [expr {[dict get $result charge] * 1e15}]] \
        [format %.5f [expr {[dict get $result expected_charge] * 1e15}]] \
        [dict get $result samples] [ps [dict get $result first]] [ps [dict get $result last]]
} -result {5.000 {10.200 30.000 49.800} {3.5e-7 3.5e-5 3.5e-7} 3.5e-5 0.69993 0.70000 39 100.200 139.800}

test ccs-reference-1 {the reference time by the threshold of the input's own edge} -body {
    # 30% of 0.7 V rising and 70% falling are both 3 ps into the 10 ps ramp
    set thresholds [dict get $header thresholds]
    dict set thresholds input_threshold_pct_rise 30
    dict set thresholds input_threshold_pct_fall 70
    set skewed [dict replace $header thresholds $thresholds]
    set rising [hand_run]
    set falling [dict replace $rising v(clk) [lmap value [dict get $rising v(clk)] {expr {0.7 - $value}}]]
    list [ps [dict get [mercs::ccs::vector $rising v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $skewed 1e-15] reference_time]] \
        [ps [dict get [mercs::ccs::vector $falling v(clk) v(qn) fall rise 90e-12 250e-12 0.7 $skewed 1e-15] reference_time]] \
        [lindex [error_of {mercs::ccs::vector $falling v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $skewed 1e-15}] 0]
} -result {3.000 3.000 MERCS-0821}

test ccs-reference-2 {times are taken from the start of the input ramp, not from the run's start} -body {
    set early [mercs::ccs::vector [hand_run] v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15]
    set late [mercs::ccs::vector [hand_run 40] v(clk) v(qn) rise rise 130e-12 290e-12 0.7 $header 1e-15]
    list [expr {[ps [dict get $early reference_time]] == [ps [dict get $late reference_time]]}] \
        [expr {[lmap time [dict get $early times] {ps $time}] eq [lmap time [dict get $late times] {ps $time}]}] \
        [ps [expr {[dict get $late first] - [dict get $early first]}]]
} -result {1 1 40.000}

test ccs-arguments-1 {a wrong edge, load, supply or header is an error} -body {
    set data [hand_run]
    set bare [dict replace $header thresholds [dict remove [dict get $header thresholds] input_threshold_pct_rise]]
    list [lindex [error_of {mercs::ccs::vector $data v(clk) v(qn) up rise 90e-12 250e-12 0.7 $header 1e-15}] 0] \
        [lindex [error_of {mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 0}] 0] \
        [lindex [error_of {mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 x $header 1e-15}] 0] \
        [lindex [error_of {mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $bare 1e-15}] 0]
} -result {MERCS-0800 MERCS-0801 MERCS-0801 MERCS-0820}

# SAMPLE CHARGE

# The hand case with a bend of `bend` A at 110 ps on the rise: the samples
# from 100 to 120 ps lie on two lines that meet there.
proc bend_run {bend} {
    global hand_clk hand_qn
    return [run [list v(clk) $hand_clk v(qn) $hand_qn i(vload) [list 0 0 100 0 110 [expr {17.5e-6 + $bend}] 120 35e-6 140 0]]]
}

proc bend_times {bend} {
    set result [mercs::ccs::vector [bend_run $bend] v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $::header 1e-15]
    return [lmap time [dict get $result times] {format %.1f [expr {$time * 1e12}]}]
}

test ccs-sample-1 {a selection just over 0.05% of the sample charge is refined, just under it is not, above and below} -body {
    # Three points miss the sample charge by -0.0498% and -0.0502% with a
    # bend of 0.0356 and 0.0359 uA, and by +0.0499% and +0.0503% with the
    # bends negated; the fourth point at 110 ps meets it exactly.
    lmap bend {0.0356e-6 0.0359e-6 -0.0356e-6 -0.0359e-6} {
        bend_times $bend
    }
} -result {{10.2 30.0 49.8} {10.2 20.0 30.0 49.8} {10.2 30.0 49.8} {10.2 20.0 30.0 49.8}}

test ccs-sample-2 {the charge of every sample against a hand calculation} -body {
    # A 0.02 uA bend: the window starts at 100 + 0.35 / 1.752 = 100.199772 ps,
    # and its candidates hold 0.5 * (0.35 + 17.52) * 9.800228
    # + 0.5 * (17.52 + 35) * 10 + 0.5 * (35 + 0.35) * 19.8 = 700.130 uA ps.
    # The three kept points hold 0.5 * (0.35 + 35) * 19.800228 + 349.965
    # = 699.934 uA ps, 0.028% under it.
    set result [mercs::ccs::vector [bend_run 0.02e-6] v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15]
    list [format %.5f [expr {[dict get $result sample_charge] * 1e15}]] \
        [format %.5f [expr {[dict get $result charge] * 1e15}]] [llength [dict get $result times]]
} -result {0.70013 0.69993 3}

test ccs-sample-3 {the halvings used up with the sample charge still missed is an error naming both charges} -setup {
    set saved $mercs::ccs::refine_count
} -body {
    # The 0.0359 uA bend leaves 0.0355 uA off the chord, under the fourth
    # halving's 0.0219 uA but over the third's 0.0438 uA.
    set data [bend_run 0.0359e-6]
    lmap count {0 3 4} {
        set mercs::ccs::refine_count $count
        error_of {mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15}
    }
} -cleanup {
    set mercs::ccs::refine_count $saved
} -result {{MERCS-0815 charge misses that of every sample by more than 0.05%: vector 6.99937e-16 C, samples 7.00289e-16 C} {MERCS-0815 charge misses that of every sample by more than 0.05%: vector 6.99937e-16 C, samples 7.00289e-16 C} {no error}}

test ccs-sample-4 {with both charges missed when the halvings are used up, the C dV error is raised} -setup {
    set saved $mercs::ccs::refine_count
} -body {
    set mercs::ccs::refine_count 0
    lindex [error_of {mercs::ccs::vector [bend_run 0.0359e-6] v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 2e-15}] 0
} -cleanup {
    set mercs::ccs::refine_count $saved
} -result MERCS-0813

test ccs-sample-5 {a garbled or negative sample charge fraction or halving count is an error} -setup {
    set saved [list $mercs::ccs::sample_charge_fraction $mercs::ccs::refine_count]
} -body {
    set data [hand_run]
    set result [list]
    foreach fraction {x -0.0001 {} NaN Inf} {
        set mercs::ccs::sample_charge_fraction $fraction
        lappend result [lindex [error_of {mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15}] 0]
    }
    set mercs::ccs::sample_charge_fraction [lindex $saved 0]
    foreach count {x -1 1.5} {
        set mercs::ccs::refine_count $count
        lappend result [lindex [error_of {mercs::ccs::vector $data v(clk) v(qn) rise rise 90e-12 250e-12 0.7 $header 1e-15}] 0]
    }
    set result
} -cleanup {
    lassign $saved mercs::ccs::sample_charge_fraction mercs::ccs::refine_count
} -result {MERCS-0816 MERCS-0816 MERCS-0816 MERCS-0816 MERCS-0816 MERCS-0817 MERCS-0817 MERCS-0817}

cleanupTests
