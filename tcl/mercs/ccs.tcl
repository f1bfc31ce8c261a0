namespace eval mercs::ccs {
    variable window_fraction 0.01    ;# window ends, of |peak|
    variable point_fraction 0.01     ;# interpolation error, of |peak|
    variable charge_fraction 0.01    ;# charge against C dV
    variable sample_charge_fraction 0.0005 ;# charge against that of every sample
    variable kept_sums 64            ;# error sums at each point
    variable refine_count 8          ;# halvings of the tolerance for the charges
}

# COLUMNS
# A waveform column with one number for each of `count` time points.
proc mercs::ccs::numbers {data name {count ""}} {
    set values [mercs::measure::column $data $name]
    if {[catch {llength $values} found]} {
        mercs::mercs_error 803 "vector $name is not a list of numbers"
    }
    if {$count ne "" && $found != $count} {
        mercs::mercs_error 804 "vector $name holds $found values, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            mercs::mercs_error 803 "vector $name holds '$value', not a number"
        }
    }
    return $values
}

# WINDOW
# The stretch of [from, to] in which |current| exceeds window_fraction of the
# peak, and its candidate points: both interpolated ends and every sample
# strictly between them. A Miller lobe of either sign before the main pulse
# lies inside the window if it passes the level.
proc mercs::ccs::window {times currents from to} {
    variable window_fraction
    if {![string is double -strict $from] || ![string is double -strict $to] || $from >= $to
            || $from < [lindex $times 0] || $to > [lindex $times end]} {
        mercs::mercs_error 802 "window \[$from, $to\] is empty or lies outside the waveform"
    }

    # PEAK SAMPLE
    set inside [list]
    set peak_index ""
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        lappend inside $i
        if {$peak_index eq "" || abs([lindex $currents $i]) > abs([lindex $currents $peak_index])} {
            set peak_index $i
        }
    }
    if {![llength $inside]} {
        mercs::mercs_error 805 "no sample lies in \[[format %.4g $from], [format %.4g $to]\] s"
    }
    set peak [lindex $currents $peak_index]
    if {$peak == 0} {
        mercs::mercs_error 806 "load current is zero throughout \[[format %.4g $from], [format %.4g $to]\] s"
    }
    set level [expr {$window_fraction * abs($peak)}]

    # OUTLINE OVER [FROM, TO]
    set outline_times [list $from]
    set outline_values [list [mercs::measure::value_at $times $currents $from]]
    foreach i $inside {
        set time [lindex $times $i]
        if {$time > $from && $time < $to} {
            lappend outline_times $time
            lappend outline_values [lindex $currents $i]
        }
    }
    lappend outline_times $to
    lappend outline_values [mercs::measure::value_at $times $currents $to]
    if {abs([lindex $outline_values 0]) > $level} {
        mercs::mercs_error 807 "load current [format %.4g [lindex $outline_values 0]] A already exceeds 1% of its peak [format %.4g $peak] A at [format %.4g $from] s"
    }
    if {abs([lindex $outline_values end]) > $level} {
        mercs::mercs_error 808 "load current [format %.4g [lindex $outline_values end]] A still exceeds 1% of its peak [format %.4g $peak] A at [format %.4g $to] s"
    }

    # END CROSSINGS
    set last_index [expr {[llength $outline_times] - 1}]
    for {set j 1} {$j <= $last_index} {incr j} {
        set value [lindex $outline_values $j]
        if {abs($value) > $level} {
            set target [expr {$value > 0 ? $level : -$level}]
            set first [cross $outline_times $outline_values [expr {$j - 1}] $j $target]
            break
        }
    }
    for {set j [expr {$last_index - 1}]} {$j >= 0} {incr j -1} {
        set value [lindex $outline_values $j]
        if {abs($value) > $level} {
            set last_target [expr {$value > 0 ? $level : -$level}]
            set last [cross $outline_times $outline_values $j [expr {$j + 1}] $last_target]
            break
        }
    }

    # CANDIDATES
    set candidate_times [list $first]
    set candidate_currents [list $target]
    set samples 0
    foreach i $inside {
        set time [lindex $times $i]
        if {$time >= $first && $time <= $last} {
            incr samples
        }
        if {$time <= $first || $time >= $last} {
            continue
        }
        if {$time <= [lindex $candidate_times end]} {
            mercs::mercs_error 809 "time does not increase at [format %.6g $time] s inside the window"
        }
        if {$i == $peak_index} {
            set peak_candidate [llength $candidate_times]
        }
        lappend candidate_times $time
        lappend candidate_currents [lindex $currents $i]
    }
    if {![info exists peak_candidate]} {
        mercs::mercs_error 809 "peak sample at [format %.6g [lindex $times $peak_index]] s does not lie inside the window"
    }
    if {$last <= [lindex $candidate_times end]} {
        mercs::mercs_error 809 "time does not increase at [format %.6g $last] s inside the window"
    }
    lappend candidate_times $last
    lappend candidate_currents $last_target
    return [dict create first $first last $last peak $peak level $level samples $samples \
        times $candidate_times currents $candidate_currents peak_index $peak_candidate]
}

# Time at which the straight line from point a to point b reaches target.
proc mercs::ccs::cross {times values a b target} {
    set t0 [lindex $times $a]
    set v0 [lindex $values $a]
    return [expr {$t0 + double($target - $v0) * ([lindex $times $b] - $t0) / ([lindex $values $b] - $v0)}]
}

# POINT SELECTION
# Indexes of the fewest points, holding the first, the peak and the last, such
# that straight lines between kept points pass within tolerance of every point.
# Of the selections with the fewest points on each side of the peak, the one
# whose trapezoid charge comes nearest that of all the points is kept. The
# chord errors of one selection mostly share a sign, so the earliest
# selection alone can miss C dV by 1%.
proc mercs::ccs::select {times currents peak_index tolerance} {
    # running sample area
    set areas [list 0.0]
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $currents $i-1] + [lindex $currents $i])
            * ([lindex $times $i] - [lindex $times $i-1])}]
        lappend areas $area
    }

    # both halves
    set left [fewest $times $currents $areas 0 $peak_index $tolerance]
    set right [fewest $times $currents $areas $peak_index [expr {[llength $times] - 1}] $tolerance]

    # Both sides come sorted by error, so only the two left selections
    # around a right selection's negated error can bring the sum nearest zero.
    set left_errors [lmap option $left {lindex $option 0}]
    set best ""
    foreach right_option $right {
        lassign $right_option right_error right_path
        set below [lsearch -bisect -real $left_errors [expr {-$right_error}]]
        foreach i [list $below [expr {$below + 1}]] {
            if {$i < 0 || $i >= [llength $left]} {
                continue
            }
            lassign [lindex $left $i] left_error left_path
            set net [expr {abs($left_error + $right_error)}]
            if {$best ne "" && $net > $best} {
                continue
            }
            set path [concat $left_path [lrange $right_path 1 end]]
            if {$best eq "" || $net < $best || [earlier $path $kept]} {
                set best $net
                set kept $path
            }
        }
    }
    return $kept
}

# Whether the first of two selections of equal length has the earlier point
# where they first differ, counting back from the last point.
proc mercs::ccs::earlier {first second} {
    for {set i [expr {[llength $first] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $first $i] != [lindex $second $i]} {
            return [expr {[lindex $first $i] < [lindex $second $i]}]
        }
    }
    return 0
}

# Selections with the fewest points from start to end, as pairs of signed
# charge error and point indexes, sorted by error, one for each distinct
# error and at most kept_sums of them. A segment's error is its chord's
# trapezoid less the sample area under it (areas holds the running sum). The
# reach from point a ends when the cone of slopes from a that pass within
# tolerance of every later point is empty.
proc mercs::ccs::fewest {times currents areas start end tolerance} {
    variable kept_sums
    if {![string is integer -strict $kept_sums] || $kept_sums < 2} {
        mercs::mercs_error 814 "kept_sums must be a whole number of two or more, not '$kept_sums'"
    }

    # FEWEST COUNTS
    set counts($start) 0
    for {set a $start} {$a < $end} {incr a} {
        set time_a [lindex $times $a]
        set current_a [lindex $currents $a]
        set next_count [expr {$counts($a) + 1}]
        set low -Inf
        set high Inf
        for {set b [expr {$a + 1}]} {$b <= $end} {incr b} {
            set span [expr {double([lindex $times $b] - $time_a)}]
            set rise [expr {[lindex $currents $b] - $current_a}]
            set slope [expr {$rise / $span}]

            # feasible segment
            if {$slope >= $low && $slope <= $high} {
                if {![info exists counts($b)] || $next_count < $counts($b)} {
                    set counts($b) $next_count
                    set predecessors($b) [list $a]
                } elseif {$next_count == $counts($b)} {
                    lappend predecessors($b) $a
                }
            }

            # narrower cone
            set below [expr {($rise - $tolerance) / $span}]
            set above [expr {($rise + $tolerance) / $span}]
            if {$below > $low} {
                set low $below
            }
            if {$above < $high} {
                set high $above
            }
            if {$low > $high} {
                break
            }
        }
    }

    # points on a fewest path to the end
    set on_path($end) 1
    for {set b $end} {$b > $start} {incr b -1} {
        if {[info exists on_path($b)]} {
            foreach a $predecessors($b) {
                set on_path($a) 1
            }
        }
    }

    # ERROR SUMS
    set sums($start) [list 0.0]
    for {set b [expr {$start + 1}]} {$b <= $end} {incr b} {
        if {![info exists on_path($b)]} {
            continue
        }
        set time_b [lindex $times $b]
        set current_b [lindex $currents $b]
        set area_b [lindex $areas $b]
        set values [list]
        set starts [list]
        set sources [lreverse $predecessors($b)]
        foreach a $sources {
            set error [expr {0.5 * ([lindex $currents $a] + $current_b) * ($time_b - [lindex $times $a])
                - ($area_b - [lindex $areas $a])}]
            lappend starts [llength $values]
            lappend values {*}[lmap sum $sums($a) {expr {$sum + $error}}]
        }

        # Equal sums keep the earliest predecessor. Its sums come last, and
        # the last of equal values is the one lsort -unique retains.
        set order [lsort -real -unique -indices $values]

        # A later segment can shift a sum either way, and the chord errors
        # of one side often share a sign, so a spread of ranks from the
        # least to the greatest is kept rather than the sums nearest zero.
        set distinct [llength $order]
        if {$distinct > $kept_sums} {
            set steps [expr {$kept_sums - 1}]
            set spread [list]
            for {set k 0} {$k < $kept_sums} {incr k} {
                lappend spread [lindex $order [expr {(2 * $k * ($distinct - 1) + $steps) / (2 * $steps)}]]
            }
            set order $spread
        }
        set sums($b) [list]
        set previous_points($b) [list]
        set previous_slots($b) [list]
        foreach i $order {
            set block [lsearch -bisect -integer $starts $i]
            lappend sums($b) [lindex $values $i]
            lappend previous_points($b) [lindex $sources $block]
            lappend previous_slots($b) [expr {$i - [lindex $starts $block]}]
        }
    }

    # paths back from the end
    set selections [list]
    set slot 0
    foreach sum $sums($end) {
        set path [list $end]
        set point $end
        set place $slot
        while {$point != $start} {
            set previous [lindex $previous_points($point) $place]
            set place [lindex $previous_slots($point) $place]
            set point $previous
            lappend path $point
        }
        lappend selections [list $sum [lreverse $path]]
        incr slot
    }
    return $selections
}

# CHARGE
# Trapezoidal integral of a vector, the only sum checked against C dV. The
# running sum in the point selection only ranks selections.
proc mercs::ccs::charge {times currents} {
    if {[llength $times] != [llength $currents] || [llength $times] < 2} {
        mercs::mercs_error 810 "a vector needs two or more points with one current each"
    }
    set total 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set total [expr {$total + 0.5 * ([lindex $currents $i-1] + [lindex $currents $i])
            * ([lindex $times $i] - [lindex $times $i-1])}]
    }
    return $total
}

# The net charge and the main lobe must both flow out of the cell on a rising
# output and into it on a falling one, and the charge must match C dV.
proc mercs::ccs::check_charge {charge expected peak output_edge} {
    variable charge_fraction
    set sense [expr {$output_edge eq "rise" ? 1 : -1}]
    set figures "measured [format %.5g $charge] C, expected [format %.5g $expected] C"
    if {$sense * $charge <= 0} {
        mercs::mercs_error 811 "net charge has the wrong sign for a $output_edge output: $figures"
    }
    if {$sense * $peak <= 0} {
        mercs::mercs_error 812 "main lobe of [format %.4g $peak] A has the wrong sign for a $output_edge output: $figures"
    }
    if {abs($charge - $expected) > $charge_fraction * abs($expected)} {
        mercs::mercs_error 813 "charge misses C dV by more than [format %.3g [expr {100.0 * $charge_fraction}]]%: $figures"
    }
}

# The selection must carry the charge of every candidate point, so that the
# written vector holds its run's own charge whichever samples it keeps.
proc mercs::ccs::check_sample_charge {charge sample_charge} {
    variable sample_charge_fraction
    if {abs($charge - $sample_charge) > $sample_charge_fraction * abs($sample_charge)} {
        mercs::mercs_error 815 "charge misses that of every sample by more than [format %.3g [expr {100.0 * $sample_charge_fraction}]]%: vector [format %.6g $charge] C, samples [format %.6g $sample_charge] C"
    }
}

# ONE VECTOR
# The output current of one edge of a clocked run, with every time taken from
# `from`, the start of the input ramp. OpenSTA keeps one reference time per
# input slew for all loads, so the origin must not depend on a run's length.
proc mercs::ccs::vector {data input output input_edge output_edge from to vdd header load} {
    variable point_fraction
    variable sample_charge_fraction
    variable refine_count

    # ARGUMENTS
    if {![string is double -strict $sample_charge_fraction] || !($sample_charge_fraction >= 0)
            || $sample_charge_fraction == Inf} {
        mercs::mercs_error 816 "sample_charge_fraction must be a finite number of zero or more, not '$sample_charge_fraction'"
    }
    if {![string is integer -strict $refine_count] || $refine_count < 0} {
        mercs::mercs_error 817 "refine_count must be a whole number of zero or more, not '$refine_count'"
    }
    foreach edge [list $input_edge $output_edge] {
        if {$edge ni {rise fall}} {
            mercs::mercs_error 800 "edge '$edge' is neither rise nor fall"
        }
    }
    foreach {name value} [list vdd $vdd load $load] {
        if {![string is double -strict $value] || $value <= 0} {
            mercs::mercs_error 801 "$name must be a positive number, not '$value'"
        }
    }
    set threshold_name input_threshold_pct_$input_edge
    if {![dict exists $header thresholds $threshold_name]
            || ![string is double -strict [dict get $header thresholds $threshold_name]]} {
        mercs::mercs_error 820 "header has no $threshold_name"
    }

    # COLUMNS
    set times [numbers $data time]
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            mercs::mercs_error 809 "time goes back at [format %.6g $time] s"
        }
        set previous $time
    }
    set count [llength $times]
    set currents [numbers $data i(vload) $count]
    set input_values [numbers $data $input $count]
    set output_values [numbers $data $output $count]

    # WINDOW
    set window [window $times $currents $from $to]
    set peak [dict get $window peak]
    set candidate_times [dict get $window times]
    set candidate_currents [dict get $window currents]
    set first [dict get $window first]
    set last [dict get $window last]
    set swing [expr {[mercs::measure::value_at $times $output_values $last]
        - [mercs::measure::value_at $times $output_values $first]}]
    set expected [expr {$load * $swing}]

    # POINTS AND CHARGE
    # Where the fewest points carry a charge more than 1% from C dV, or more
    # than sample_charge_fraction from that of every candidate point, the
    # interpolation tolerance is halved and the points chosen again, which
    # keeps more of them; the C dV check itself stays at 1%. With enough
    # halvings every candidate is kept and the sample charge is met exactly.
    set sample_charge [charge $candidate_times $candidate_currents]
    set tolerance [expr {$point_fraction * abs($peak)}]
    for {set round 0} {1} {incr round} {
        set kept [select $candidate_times $candidate_currents [dict get $window peak_index] $tolerance]
        set vector_times [lmap i $kept {lindex $candidate_times $i}]
        set vector_currents [lmap i $kept {lindex $candidate_currents $i}]
        set charge [charge $vector_times $vector_currents]
        if {[catch {
            check_charge $charge $expected $peak $output_edge
            check_sample_charge $charge $sample_charge
        } message options]} {
            if {$round < $refine_count && [dict get $options -errorcode] in {{MERCS 813} {MERCS 815}}} {
                set tolerance [expr {$tolerance / 2.0}]
                continue
            }
            return -options $options $message
        }
        break
    }

    # REFERENCE TIME
    set level [expr {[dict get $header thresholds $threshold_name] / 100.0 * $vdd}]
    set reference [mercs::measure::crossing $times $input_values $level $input_edge $from $to]
    if {$reference eq ""} {
        mercs::mercs_error 821 "input does not cross [format %.4g $level] V ($input_edge) in \[[format %.4g $from], [format %.4g $to]\] s"
    }

    return [dict create reference_time [expr {$reference - $from}] \
        times [lmap time $vector_times {expr {$time - $from}}] currents $vector_currents \
        peak $peak charge $charge expected_charge $expected samples [dict get $window samples] \
        first $first last $last sample_charge $sample_charge]
}
