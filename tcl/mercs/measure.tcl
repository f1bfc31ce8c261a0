namespace eval mercs::measure {
    # output within this share of VDD of its rail counts as settled
    variable settled_fraction 0.01

    # PEAK OF A CURRENT
    variable peak_fit_fraction 0.9      ;# the vertex fit takes the span at or above this share of |peak|
    variable peak_width_fraction 0.99   ;# the reported width, a measure of how flat the top is
    variable peak_step 0.25e-12         ;# s, the largest spacing of the resampled grid
    variable peak_interval_limit 100000 ;# resampled intervals at most, 25 ns of span at the step
}

# WAVEFORM DATA
# Reads a wrdata file written with wr_singlescale and wr_vecnames: a line of
# names, then one row of numbers per time point.
proc mercs::measure::read_data {filename} {
    if {![file readable $filename]} {
        mercs::mercs_error 501 "waveform file [file tail $filename] is missing"
    }
    set channel [open $filename r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        mercs::mercs_error 502 "waveform file [file tail $filename] has no header of vector names"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != $count} {
            close $channel
            mercs::mercs_error 503 "waveform file [file tail $filename] line $row has [llength $values] values, not $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            set value [lindex $values $i]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                close $channel
                mercs::mercs_error 504 "waveform file [file tail $filename] line $row holds '$value'"
            }
            lset columns $i end+1 $value
        }
    }
    close $channel
    set times [lindex $columns 0]
    if {[llength $times] < 2} {
        mercs::mercs_error 505 "waveform file [file tail $filename] holds fewer than two points"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            mercs::mercs_error 506 "waveform file [file tail $filename] goes back in time at $time"
        }
        set previous $time
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

proc mercs::measure::column {data name} {
    if {![dict exists $data $name]} {
        mercs::mercs_error 507 "waveform has no vector $name"
    }
    return [dict get $data $name]
}

# CROSSINGS
# The first time in [from, to] at which values cross level in the given
# direction, by linear interpolation between samples; empty if none.
proc mercs::measure::crossing {times values level direction from to} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from} {
            continue
        }
        set t0 [lindex $times $i-1]
        if {$t0 > $to} {
            break
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$crossed} {
            continue
        }
        set time [expr {$t0 + double($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$time >= $from && $time <= $to} {
            return $time
        }
        if {$time > $to} {
            break
        }
    }
    return ""
}

proc mercs::measure::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        mercs::mercs_error 510 "time $time lies outside the waveform"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times $i-1]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + double($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Trapezoidal integral of values over [from, to].
proc mercs::measure::integrate {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        mercs::mercs_error 511 "integral over \[$from, $to\] lies outside the waveform"
    }
    set total 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set total [expr {$total + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [value_at $times $values $to]
    return [expr {$total + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
}

# ONE EDGE
# Delay from the input's threshold to the output's, and the output's
# transition between the slew thresholds, derated. The output must sit at its
# rail when the input edge starts, must not cross before it, and must settle
# before `end`, where the next input event begins.
proc mercs::measure::edge {data input output input_edge output_edge check_from start end vdd header} {
    variable settled_fraction
    set times [column $data time]
    set input_values [column $data $input]
    set output_values [column $data $output]
    set thresholds [dict get $header thresholds]
    set input_level [expr {[dict get $thresholds input_threshold_pct_$input_edge] / 100.0 * $vdd}]
    set output_level [expr {[dict get $thresholds output_threshold_pct_$output_edge] / 100.0 * $vdd}]
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$output_edge] / 100.0 * $vdd}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$output_edge] / 100.0 * $vdd}]
    set tolerance [expr {$settled_fraction * $vdd}]
    if {$output_edge eq "rise"} {
        lassign [list 0.0 $vdd] from_rail to_rail
    } else {
        lassign [list $vdd 0.0] from_rail to_rail
    }

    set input_time [crossing $times $input_values $input_level $input_edge $start $end]
    if {$input_time eq ""} {
        mercs::mercs_error 520 "input does not cross [format %.4g $input_level] V ($input_edge) after [format %.4g $start] s"
    }
    set early [crossing $times $output_values $output_level $output_edge $check_from $start]
    if {$early ne ""} {
        mercs::mercs_error 521 "output crosses its threshold at [format %.4g $early] s, before the input edge at [format %.4g $start] s"
    }
    set before [value_at $times $output_values $start]
    if {abs($before - $from_rail) > $tolerance} {
        mercs::mercs_error 522 "output is at [format %.4g $before] V, not at its rail, when the input edge starts"
    }
    set output_time [crossing $times $output_values $output_level $output_edge $start $end]
    if {$output_time eq ""} {
        mercs::mercs_error 523 "output does not cross [format %.4g $output_level] V ($output_edge) before [format %.4g $end] s"
    }
    if {$output_edge eq "rise"} {
        set first [crossing $times $output_values $lower rise $start $end]
        set second [expr {$first eq "" ? "" : [crossing $times $output_values $upper rise $first $end]}]
    } else {
        set first [crossing $times $output_values $upper fall $start $end]
        set second [expr {$first eq "" ? "" : [crossing $times $output_values $lower fall $first $end]}]
    }
    if {$first eq "" || $second eq ""} {
        mercs::mercs_error 524 "output does not pass both slew thresholds before [format %.4g $end] s"
    }
    set after [value_at $times $output_values $end]
    if {abs($after - $to_rail) > $tolerance} {
        mercs::mercs_error 525 "output is at [format %.4g $after] V, not settled, when the next input event begins"
    }
    return [dict create delay [expr {$output_time - $input_time}] \
        transition [expr {($second - $first) * [dict get $header slew_derate]}] \
        input_time $input_time span [list $first $second]]
}

# CHARGE OVER SWING
# Charge into the pin over [from, to], less the steady current just before
# the edge. ngspice gives a source's current into its positive terminal, so
# the charge delivered to the pin is the negated integral.
proc mercs::measure::pin_charge {times currents from to} {
    set steady [value_at $times $currents $from]
    set integral [integrate $times $currents $from $to]
    return [expr {-($integral - $steady * ($to - $from))}]
}

# SIDE STATES
# candidates: a list of state and delays (the same points for every state).

# Each state with its mean delay and its delays, in the order given. The
# error numbers, by fault: no candidates, an odd list, a state without
# delays, another count of delays, and a delay that is not a finite time of
# 0 or more.
proc mercs::measure::state_means {candidates purpose numbers} {
    lassign $numbers empty odd none count_error value_error
    if {![llength $candidates]} {
        mercs::mercs_error $empty "no side state to $purpose"
    }
    if {[llength $candidates] % 2} {
        mercs::mercs_error $odd "side states to $purpose must come as state and delays pairs"
    }
    set count ""
    set rows [list]
    foreach {state delays} $candidates {
        if {![llength $delays]} {
            mercs::mercs_error $none "side state $state has no delays"
        }
        if {$count eq ""} {
            set count [llength $delays]
        } elseif {[llength $delays] != $count} {
            mercs::mercs_error $count_error "side state $state has [llength $delays] delays, not $count"
        }
        set sum 0.0
        foreach delay $delays {
            # string is double takes nan and inf, so the range check must reject them too
            if {![string is double -strict $delay] || !($delay >= 0 && $delay < Inf)} {
                mercs::mercs_error $value_error "side state $state has delay '$delay', not a finite time of 0 or more"
            }
            set sum [expr {$sum + $delay}]
        }
        lappend rows [list $state [expr {$sum / $count}] $delays]
    }
    return $rows
}

# The state with the largest mean delay; the first one wins a tie.
proc mercs::measure::slowest_state {candidates} {
    set best ""
    set best_mean ""
    foreach row [state_means $candidates "pick from" {530 534 531 532 533}] {
        lassign $row state mean
        if {$best_mean eq "" || $mean > $best_mean} {
            set best $state
            set best_mean $mean
        }
    }
    return $best
}

# Groups side states whose delays lie within 5% or 2 ps (the larger) of the
# group's slowest state at every point. Returns the groups slowest first, each
# led by its slowest state.
proc mercs::measure::group_states {candidates} {
    set fraction 0.05
    set floor 2e-12
    set rows [state_means $candidates group {535 536 537 538 539}]

    # lsort is stable, so an exact tie keeps the input order
    set rows [lsort -real -decreasing -index 1 $rows]

    # group around each slowest leftover
    set groups [list]
    while {[llength $rows]} {
        set leader [lindex $rows 0 0]
        set leader_delays [lindex $rows 0 2]
        set group [list $leader]
        set rest [list]
        foreach row [lrange $rows 1 end] {
            set near 1
            foreach reference $leader_delays delay [lindex $row 2] {
                if {abs($reference - $delay) > max($fraction * $reference, $floor)} {
                    set near 0
                    break
                }
            }
            if {$near} {
                lappend group [lindex $row 0]
            } else {
                lappend rest $row
            }
        }
        lappend groups $group
        set rows $rest
    }
    return $groups
}

# PEAK OF A CURRENT
# The time of a peak is the vertex of the least-squares parabola through |i|
# over the span around the largest sample where |i| stays at or above 90% of
# it. The current is first resampled onto a uniform grid by linear
# interpolation, so a dense simulated record and a CCS vector with a few
# points on a broad top give nearly the same vertex. A vertex on the raw
# samples would instead lean toward wherever the samples crowd.

proc mercs::measure::peak {times currents} {
    variable peak_fit_fraction
    variable peak_width_fraction
    variable peak_step
    variable peak_interval_limit

    # RECORD
    set count [llength $times]
    if {!$count && ![llength $currents]} {
        mercs::mercs_error 512 "peak: no samples"
    }
    if {$count != [llength $currents]} {
        mercs::mercs_error 513 "peak: $count times and [llength $currents] currents"
    }
    foreach time $times current $currents {
        if {![mercs::device::finite $time] || ![mercs::device::finite $current]} {
            mercs::mercs_error 514 "peak: sample '$time' s, '$current' A is not a pair of finite numbers"
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            mercs::mercs_error 515 "peak: time goes back from [lindex $times $i-1] s to [lindex $times $i] s"
        }
    }

    # LARGEST SAMPLE
    set magnitudes [lmap current $currents {expr {abs(double($current))}}]
    set best 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $magnitudes $i] > [lindex $magnitudes $best]} {
            set best $i
        }
    }
    set peak [expr {double([lindex $currents $best])}]
    set top [lindex $magnitudes $best]
    if {$top == 0} {
        mercs::mercs_error 516 "peak: the current is zero at every sample"
    }

    # SPANS
    lassign [peak_span $times $magnitudes $best $peak_fit_fraction $peak] start end first last level
    lassign [peak_span $times $magnitudes $best $peak_width_fraction $peak] top_start top_end

    # RESAMPLED GRID
    # The polyline runs from the span's start at the level, through the
    # samples inside, to its end at the level, so no sample outside the span
    # enters the fit.
    set line_times [list $start {*}[lrange $times $first $last] $end]
    set line_values [list $level {*}[lrange $magnitudes $first $last] $level]
    set intervals [expr {max(8, int(ceil(($end - $start) / $peak_step)))}]
    if {$intervals > $peak_interval_limit} {
        mercs::mercs_error 526 [format "peak: the 90%% span of %.4g s would take %d intervals of %g s, more than %d; are the times in seconds?" \
            [expr {$end - $start}] $intervals $peak_step $peak_interval_limit]
    }
    set xs [list]
    set ys [list]
    set m 1
    for {set j 0} {$j <= $intervals} {incr j} {
        set time [expr {$j == $intervals ? $end : $start + ($end - $start) * $j / $intervals}]
        while {$m < [llength $line_times] - 1 && [lindex $line_times $m] < $time} {
            incr m
        }
        set t0 [lindex $line_times $m-1]
        set t1 [lindex $line_times $m]
        set a0 [lindex $line_values $m-1]
        set a1 [lindex $line_values $m]

        # the start shares its time with the first sample inside when a time
        # is written twice across the level
        if {$t1 == $t0} {
            set magnitude $a1
        } else {
            set magnitude [expr {$a0 + ($a1 - $a0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lappend xs [expr {-1.0 + 2.0 * $j / $intervals}]
        lappend ys [expr {$magnitude / $top}]
    }

    # VERTEX
    set span "the [format %g [expr {100 * $peak_fit_fraction}]]% span\
        [format %.6g $start] s to [format %.6g $end] s"
    lassign [parabola $xs $ys] constant slope curvature
    if {!($curvature < 0)} {
        mercs::mercs_error 518 "peak: the least-squares parabola over $span does not open downward"
    }
    set vertex [expr {-$slope / (2.0 * $curvature)}]
    set time [expr {0.5 * ($start + $end) + 0.5 * ($end - $start) * $vertex}]
    if {$vertex < -1 || $vertex > 1} {
        mercs::mercs_error 519 "peak: the vertex of the least-squares parabola at [format %.6g $time] s\
            lies outside $span"
    }
    return [dict create peak $peak time $time start $start end $end \
        width [expr {$top_end - $top_start}] samples [llength $xs]]
}

# The interval around sample best where magnitudes stay at or above fraction
# of its own, as {start end first last level}: both ends interpolated
# linearly, the first and last samples inside and the level. A sample exactly
# at the level lies inside.
proc mercs::measure::peak_span {times magnitudes best fraction peak} {
    set count [llength $times]
    set level [expr {$fraction * [lindex $magnitudes $best]}]
    set first $best
    while {$first > 0 && [lindex $magnitudes $first-1] >= $level} {
        incr first -1
    }
    set last $best
    while {$last < $count - 1 && [lindex $magnitudes $last+1] >= $level} {
        incr last
    }
    if {$first == 0 || $last == $count - 1} {
        set side [expr {$first == 0 ? "first" : "last"}]
        mercs::mercs_error 517 "peak: |i| is still at [format %g [expr {100 * $fraction}]]% of the peak\
            [format %.4g $peak] A at the record's $side sample, so the record does not hold the whole peak"
    }
    return [list [level_time $times $magnitudes [expr {$first - 1}] $first $level] \
        [level_time $times $magnitudes $last [expr {$last + 1}] $level] $first $last $level]
}

# Where the magnitude passes level between samples i and j. The magnitudes
# differ across the level, so only a time written twice needs a guard.
proc mercs::measure::level_time {times magnitudes i j level} {
    set t0 [lindex $times $i]
    set t1 [lindex $times $j]
    if {$t1 == $t0} {
        return [expr {double($t0)}]
    }
    set a0 [lindex $magnitudes $i]
    set a1 [lindex $magnitudes $j]
    return [expr {$t0 + ($level - $a0) * ($t1 - $t0) / ($a1 - $a0)}]
}

# Least-squares y = constant + slope x + curvature x^2, from the normal
# equations by Cramer's rule. Returns {constant slope curvature}. The xs must
# hold three distinct values at least, and should be centred and scaled to
# about [-1, 1] to keep the system well conditioned.
proc mercs::measure::parabola {xs ys} {
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} s0 s1 s2 s3 s4 r0 r1 r2
    foreach x $xs y $ys {
        set x2 [expr {$x * $x}]
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $x}]
        set s2 [expr {$s2 + $x2}]
        set s3 [expr {$s3 + $x2 * $x}]
        set s4 [expr {$s4 + $x2 * $x2}]
        set r0 [expr {$r0 + $y}]
        set r1 [expr {$r1 + $x * $y}]
        set r2 [expr {$r2 + $x2 * $y}]
    }
    set determinant [determinant $s0 $s1 $s2 $s1 $s2 $s3 $s2 $s3 $s4]
    return [list \
        [expr {[determinant $r0 $s1 $s2 $r1 $s2 $s3 $r2 $s3 $s4] / $determinant}] \
        [expr {[determinant $s0 $r0 $s2 $s1 $r1 $s3 $s2 $r2 $s4] / $determinant}] \
        [expr {[determinant $s0 $s1 $r0 $s1 $s2 $r1 $s2 $s3 $r2] / $determinant}]]
}

# The determinant of a 3x3 matrix given row by row.
proc mercs::measure::determinant {a b c d e f g h i} {
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}
