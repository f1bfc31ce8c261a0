source [file join [file dirname [info script]] setup.tcl]

proc ps {value} {
    return [format %.6f [expr {$value * 1e12}]]
}

proc in_seconds {times} {
    return [lmap time $times {expr {$time * 1e-12}}]
}

# The result with its times in ps, from samples in ps.
proc peak_ps {times currents} {
    set result [mercs::measure::peak [in_seconds $times] $currents]
    foreach key {time start end width} {
        dict set result $key [ps [dict get $result $key]]
    }
    return $result
}

proc pick {result args} {
    return [lmap key $args {dict get $result $key}]
}

# Times from first to last (ps) with the steps taken in turn.
proc stepped {first last steps} {
    set times [list]
    set time $first
    set k 0
    while {$time <= $last} {
        lappend times $time
        set time [expr {$time + [lindex $steps [expr {$k % [llength $steps]}]]}]
        incr k
    }
    return $times
}

# n equal intervals over [start, end], both ends included.
proc grid {start end n} {
    set times [list]
    for {set j 0} {$j <= $n} {incr j} {
        lappend times [expr {$start + ($end - $start) * $j / double($n)}]
    }
    return $times
}

# Least-squares parabola v = a + b u + c u^2 in u = t - mean(t), from the
# normal equations by Gaussian elimination. Returns {vertex c}, the vertex in
# the times' own unit.
proc hand_fit {times values} {
    set count [llength $times]
    set centre [expr {[tcl::mathop::+ {*}$times] / double($count)}]
    set sums {0.0 0.0 0.0 0.0 0.0}
    set right {0.0 0.0 0.0}
    foreach t $times v $values {
        set u [expr {$t - $centre}]
        for {set p 0} {$p <= 4} {incr p} {
            lset sums $p [expr {[lindex $sums $p] + $u ** $p}]
        }
        for {set p 0} {$p <= 2} {incr p} {
            lset right $p [expr {[lindex $right $p] + $v * $u ** $p}]
        }
    }
    set rows [list]
    for {set r 0} {$r <= 2} {incr r} {
        lappend rows [list {*}[lrange $sums $r [expr {$r + 2}]] [lindex $right $r]]
    }
    for {set pivot 0} {$pivot < 2} {incr pivot} {
        for {set r [expr {$pivot + 1}]} {$r <= 2} {incr r} {
            set factor [expr {[lindex $rows $r $pivot] / [lindex $rows $pivot $pivot]}]
            for {set col $pivot} {$col <= 3} {incr col} {
                lset rows $r $col [expr {[lindex $rows $r $col] - $factor * [lindex $rows $pivot $col]}]
            }
        }
    }
    set c [expr {[lindex $rows 2 3] / [lindex $rows 2 2]}]
    set b [expr {([lindex $rows 1 3] - [lindex $rows 1 2] * $c) / [lindex $rows 1 1]}]
    return [list [expr {$centre - $b / (2 * $c)}] $c]
}

# 1e-4 A at 123.37 ps (between samples), 10% down at 20 ps either side.
proc parabola_current {t} {
    return [expr {1e-4 * (1 - 0.1 * (($t - 123.37) / 20.0) ** 2)}]
}

# A gamma-shaped pulse as on a heavy load: 1e-4 A at 300 ps, a faster rise
# than fall, and a top about 133 ps wide at 90%.
proc heavy_current {t} {
    if {$t <= 50} {
        return 0.0
    }
    set u [expr {($t - 50) / 250.0}]
    return [expr {1e-4 * $u ** 3 * exp(3 * (1 - $u))}]
}

# An asymmetric top: 0 at 10 ps, 1.0 at 20 ps, 0.4 at 70 ps.
set tent_times {0 10 20 70 80}
set tent_currents {0 0 1.0 0.4 0}
proc tent {t} {
    if {$t <= 20} {
        return [expr {($t - 10) / 10.0}]
    }
    return [expr {1 - 0.6 * ($t - 20) / 50.0}]
}

# VERTEX

test peak-1 {an exact parabola sampled every 1 ps, the vertex between samples} -body {
    set times [stepped 70 180 {1.0}]
    set result [peak_ps $times [lmap t $times {parabola_current $t}]]
    list [llength $times] [near [dict get $result time] 123.37 0.01]
} -result {111 1}

test peak-2 {the same parabola sampled unevenly, 0.2 to 0.9 ps apart} -body {
    # the chord error of a 0.9 ps step is 0.1 / 20^2 * 0.9^2 / 8 = 2.5e-5 of the peak
    set times [stepped 70 180 {0.2 0.5 0.9 0.35 0.7}]
    set result [peak_ps $times [lmap t $times {parabola_current $t}]]
    list [expr {[llength $times] > 200}] [near [dict get $result time] 123.37 0.01]
} -result {1 1}

test peak-3 {an asymmetric top: the vertex of the least-squares parabola on the same grid} -body {
    # 90% at 10 + 0.9 * 10 = 19 ps and 20 + 0.1 / 0.6 * 50 = 28.3333 ps;
    # 9.3333 / 0.25 = 37.3, so 38 intervals and 39 points
    set result [peak_ps $tent_times $tent_currents]
    set times [grid 19.0 [expr {20 + 0.1 / 0.6 * 50}] 38]
    lassign [hand_fit $times [lmap t $times {tent $t}]] vertex curvature
    list [pick $result peak start end samples] [near [dict get $result time] $vertex 1e-6] \
        [expr {$curvature < 0}] [format %.3f $vertex]
} -result {{1.0 19.000000 28.333333 39} 1 1 21.579}

test peak-4 {a dense record and a CCS vector of the same broad top agree within 1 ps} -body {
    set dense [stepped 0 900 {0.7 1.9 3.1 1.3 2.5}]
    set vector {0 50 70 90 110 130 150 170 190 210 228 252 281 318 345 366 395 430 480 540 610 700 800 900}
    set dense_result [peak_ps $dense [lmap t $dense {heavy_current $t}]]
    set vector_result [peak_ps $vector [lmap t $vector {heavy_current $t}]]
    set on_top 0
    foreach t $vector {
        incr on_top [expr {[heavy_current $t] >= 0.9e-4}]
    }
    set broad [expr {[dict get $dense_result end] - [dict get $dense_result start]}]
    list [llength $dense] [llength $vector] $on_top [expr {$broad > 100}] \
        [near [dict get $dense_result time] [dict get $vector_result time] 1.0]
} -result {475 24 5 1 1}

# LOBES AND SIGN

test peak-5 {two lobes 2% apart, in both orders: the larger lobe wins} -body {
    # each lobe is a symmetric tent 7.5 ps each side, 90% at 0.75 ps from its
    # top, so the span is 1.5 ps, 8 intervals (the floor) and its vertex the top
    list [pick [peak_ps {0 7.5 15 22.5 30} {0 1.0 0 0.98 0}] peak time start end samples] \
        [pick [peak_ps {0 7.5 15 22.5 30} {0 0.98 0 1.0 0}] peak time start end samples]
} -result {{1.0 7.500000 6.750000 8.250000 9} {1.0 22.500000 21.750000 23.250000 9}}

test peak-6 {equal lobes: the first stands} -body {
    pick [peak_ps {0 7.5 15 22.5 30} {0 1.0 0 1.0 0}] time
} -result 7.500000

test peak-7 {a dip to 89% ends the span; lobes joined at exactly 90% fit a parabola opening upward} -body {
    # 10 + 0.1 / 0.11 * 10 = 19.090909 ps; at 0.9 the dip lies inside, and
    # the span from 9 to 30.8 ps holds both lobes with the valley between
    list [pick [peak_ps {0 10 20 30 40} {0 1.0 0.89 0.98 0}] end] \
        [string range [error_of {peak_ps {0 10 20 30 40} {0 1.0 0.9 0.98 0}}] 0 9]
} -result {19.090909 MERCS-0518}

test peak-8 {a falling edge: a negative peak at the same time as its mirror} -body {
    set falling [peak_ps $tent_times [lmap i $tent_currents {expr {-$i}}]]
    set rising [peak_ps $tent_times $tent_currents]
    list [dict get $falling peak] \
        [expr {[pick $falling time start end width samples] eq [pick $rising time start end width samples]}] \
        [pick $falling start end width]
} -result {-1.0 1 {19.000000 28.333333 0.933333}}

# SPAN AND WIDTH

test peak-9 {a sample at exactly 90% lies inside, one just below it outside, at either end} -body {
    # start inside: 0 + (0.9 - 0.5) / (0.9 - 0.5) * 10 = 10 ps;
    # outside: 10 + (0.9 - 0.8999) / (1.0 - 0.8999) * 10 = 10.009990 ps;
    # end inside: 20 + (0.9 - 0.9) / 0.4 * 10 = 20 ps;
    # outside: 10 + (1.0 - 0.9) / (1.0 - 0.8999) * 10 = 19.990010 ps
    list [pick [peak_ps {0 10 20 30 40} {0.5 0.9 1.0 0.5 0}] start] \
        [pick [peak_ps {0 10 20 30 40} {0.5 0.8999 1.0 0.5 0}] start] \
        [pick [peak_ps {0 10 20 30 40} {0 1.0 0.9 0.5 0}] end] \
        [pick [peak_ps {0 10 20 30 40} {0 1.0 0.8999 0.5 0}] end]
} -result {10.000000 10.009990 20.000000 19.990010}

test peak-10 {the 99% width on a simple shape} -body {
    # 99% at 9.9 ps on the rise; 0.995 at 20 ps lies inside, and the fall to
    # 0.5 passes 0.99 at 20 + 0.005 / 0.495 * 10 = 20.101010 ps: 10.201010 ps
    pick [peak_ps {0 10 20 30 40} {0 1.0 0.995 0.5 0}] width
} -result 10.201010

test peak-11 {both ends of the span off the samples, the end in the record's last interval} -body {
    # start 10 + 0.4 / 0.5 * 10 = 18 ps, end 20 + 0.1 / 0.8 * 10 = 21.25 ps;
    # 3.25 / 0.25 = 13 intervals, 14 points
    set result [peak_ps {0 10 20 30} {0 0.5 1.0 0.2}]
    set times [grid 18.0 21.25 13]
    set values [lmap t $times {expr {$t <= 20 ? 0.5 + 0.05 * ($t - 10) : 1.0 - 0.08 * ($t - 20)}}]
    list [pick $result start end samples] [near [dict get $result time] [lindex [hand_fit $times $values] 0] 1e-6]
} -result {{18.000000 21.250000 14} 1}

test peak-12 {the start in the record's first interval, off the samples} -body {
    # 0 + (0.9 - 0.8999) / (1.0 - 0.8999) * 10 = 0.009990 ps
    pick [peak_ps {0 10 20 30} {0.8999 1.0 0.5 0}] start
} -result 0.009990

# A TIME WRITTEN TWICE

test peak-13 {a time written twice inside the span changes nothing} -body {
    set times [stepped 70 180 {1.0}]
    set twice [linsert $times 50 120.0]
    set once_result [peak_ps $times [lmap t $times {parabola_current $t}]]
    set twice_result [peak_ps $twice [lmap t $twice {parabola_current $t}]]
    list [expr {[llength $twice] - [llength $times]}] \
        [expr {[pick $once_result time start end samples] eq [pick $twice_result time start end samples]}]
} -result {1 1}

test peak-14 {a jump across 90% at a time written twice} -body {
    # the jump puts the start at 10 ps; 1.0 falls to 0 over 11 ps, so the end
    # is 20 + 0.1 * 11 = 21.1 ps; 11.1 / 0.25 = 44.4, so 45 intervals
    set result [peak_ps {0 10 10 20 31} {0 0.5 0.95 1.0 0}]
    set times [grid 10.0 21.1 45]
    set values [lmap t $times {expr {$t <= 20 ? 0.95 + 0.005 * ($t - 10) : 1.0 - ($t - 20) / 11.0}}]
    list [pick $result start end samples] [near [dict get $result time] [lindex [hand_fit $times $values] 0] 1e-6]
} -result {{10.000000 21.100000 46} 1}

# ERRORS

test peak-15 {no samples, unequal counts and values that are not finite numbers} -body {
    lmap case {
        {{} {}} {{0 1 2} {0 1}} {{0 1 2} {0 nan 0}} {{0 1 2} {0 inf 0}} {{0 1 2} {0 -Inf 0}}
        {{0 Inf 2} {0 1 0}} {{0 1 2} {0 x 0}} {{0 1 2} {0 {} 0}} {{0 {} 2} {0 1 0}}
    } {
        string range [error_of {mercs::measure::peak {*}$case}] 0 9
    }
} -result {MERCS-0512 MERCS-0513 MERCS-0514 MERCS-0514 MERCS-0514 MERCS-0514 MERCS-0514 MERCS-0514 MERCS-0514}

test peak-16 {time going back, repeated times out of order, and every current zero} -body {
    list [error_of {mercs::measure::peak {0 2 1 3} {0 1 0.5 0}}] \
        [string range [error_of {mercs::measure::peak {0 1 1 0.5 2} {0 0.5 1 0.5 0}}] 0 9] \
        [error_of {mercs::measure::peak {0 1 2} {0 0 0}}]
} -result {{MERCS-0515 peak: time goes back from 2 s to 1 s} MERCS-0515 {MERCS-0516 peak: the current is zero at every sample}}

test peak-17 {a span at the record's first or last sample; just inside the record is no error} -body {
    list [error_of {mercs::measure::peak [in_seconds {0 1 2 3}] {0.9 1.0 0.5 0}}] \
        [error_of {mercs::measure::peak [in_seconds {0 1 2 3}] {0 0.5 1.0 0.9}}] \
        [string range [error_of {mercs::measure::peak {0} {1.0}}] 0 9] \
        [dict get [mercs::measure::peak [in_seconds {0 1 2 3}] {0.8999 1.0 0.5 0}] peak] \
        [dict get [mercs::measure::peak [in_seconds {0 1 2 3}] {0 0.5 1.0 0.8999}] peak]
} -result {{MERCS-0517 peak: |i| is still at 90% of the peak 1 A at the record's first sample, so the record does not hold the whole peak} {MERCS-0517 peak: |i| is still at 90% of the peak 1 A at the record's last sample, so the record does not hold the whole peak} MERCS-0517 1.0 1.0}

test peak-18 {a span that would fit a parabola opening upward} -body {
    # flat at 90% from 1 to 11 ps but for a tent to 1.0 at 10 ps: 40 intervals,
    # and the fit of the flat span with that bump near its end curves upward
    set times [grid 1.0 11.0 40]
    set values [lmap t $times {expr {$t <= 9 ? 0.9 : 1.0 - 0.1 * abs($t - 10)}}]
    list [expr {[lindex [hand_fit $times $values] 1] > 0}] \
        [string range [error_of {mercs::measure::peak [in_seconds {0 1 2 3 4 5 6 7 8 9 10 11 12}] \
            {0 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 1.0 0.9 0}}] 0 9]
} -result {1 MERCS-0518}

test peak-19 {a span whose parabola has its vertex past the span's end} -body {
    # a ramp from 0.9 at 1 ps to 1.0 at 10 ps, back to 0.9 at 10.2 ps:
    # 9.2 / 0.25 = 36.8, so 37 intervals; the fit still rises at the end
    set times [grid 1.0 10.2 37]
    set values [lmap t $times {expr {$t <= 10 ? 0.9 + 0.1 * ($t - 1) / 9 : 1.0 - 0.5 * ($t - 10)}}]
    lassign [hand_fit $times $values] vertex curvature
    list [expr {$curvature < 0}] [format %.2f $vertex] \
        [error_of {mercs::measure::peak [in_seconds {0 1 10 10.2 12}] {0 0.9 1.0 0.9 0}}]
} -result {1 11.24 {MERCS-0519 peak: the vertex of the least-squares parabola at 1.1245e-11 s lies outside the 90% span 1e-12 s to 1.02e-11 s}}

test peak-20 {a span of 100000 intervals of 0.25 ps is taken, one more is an error, as times given in ps would be} -body {
    # a triangle 0.9 at both ends of a span 25 ns wide gives exactly 100000
    # intervals; 25.0001 ns gives 100001, and the ps-valued record 25000
    # units wide far more
    set wide {0 1e-12 12.501e-9 25.001e-9 25.002e-9}
    set wider {0 1e-12 12.50105e-9 25.0011e-9 25.0021e-9}
    list [dict get [mercs::measure::peak $wide {0 0.9 1.0 0.9 0}] samples] \
        [string range [error_of {mercs::measure::peak $wider {0 0.9 1.0 0.9 0}}] 0 9] \
        [string range [error_of {mercs::measure::peak {0 1 12501 25001 25002} {0 0.9 1.0 0.9 0}}] 0 9]
} -result {100001 MERCS-0526 MERCS-0526}

cleanupTests
