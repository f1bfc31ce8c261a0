source [file join [file dirname [info script]] setup.tcl]

# A missing build fails load-1 and leaves every other test without its commands.
set load_error [error_of {load [file join $project build mercsnum mercsnum.so] Mercsnum}]

set truth {0.25 0.01 0.1 1.3 4e-5 0.8 0.9}
set start {0.28 0.0115 0.085 1.15 4.6e-5 0.9 0.78}

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# The fit grid with relative noise from a fixed seed; each point's scale is
# the largest current of its curve.
proc synthetic {params noise} {
    expr {srand(20240611)}
    set points {}
    foreach nfin {1 2 3 4 6 9} {
        for {set step 0} {$step <= 5} {incr step} {
            set vgs [expr {0.45 + 0.05 * $step}]
            set curve {}
            for {set column 0} {$column <= 28} {incr column} {
                set vds [expr {0.025 * $column}]
                set id [mercsnum::nthpower $params $nfin $vgs $vds]
                lappend curve [list $nfin $vgs $vds [expr {$id * (1 + $noise * (2 * rand() - 1))}]]
            }
            set largest [tcl::mathfunc::max {*}[lmap point $curve {lindex $point 3}]]
            foreach point $curve {
                lappend points [list {*}$point $largest]
            }
        }
    }
    return $points
}

# Seven biases over both regions, fins and gate levels, without noise
proc seven_points {params} {
    set points {}
    foreach bias {{1 0.7 0.7} {9 0.7 0.7} {2 0.5 0.7} {3 0.6 0.05} {4 0.45 0.1} {6 0.55 0.02} {2 0.65 0.3}} {
        lappend points [list {*}$bias [mercsnum::nthpower $params {*}$bias] 1e-4]
    }
    return $points
}

proc error_code {script} {
    catch {uplevel 1 $script}
    return $::errorCode
}

test load-1 {the built extension loads} -body {
    list $load_error [package present mercsnum]
} -result {{no error} 0.1}

# DEVICE MODEL

test nthpower-1 {saturation current against a hand calculation} -body {
    # Vt0 0.255 V, overdrive 0.445 V, VDsat 0.471 V below VDS 0.6 V: about 29.6 uA
    set overdrive [expr {0.7 - (0.25 + 0.01 / 2)}]
    set vdsat [expr {0.9 * $overdrive ** 0.8}]
    set hand [expr {2 * 4e-5 * $overdrive ** 1.3 * (1 + 0.1 * 0.6)}]
    list [expr {$vdsat < 0.6}] [near $hand 29.6e-6 0.05e-6] \
        [expr {[relative [mercsnum::nthpower $truth 2 0.7 0.6] $hand] < 1e-12}]
} -result {1 1 1}

test nthpower-2 {linear region current against a hand calculation} -body {
    # Vt0 0.2533 V, VDsat 0.386 V above VDS 0.1 V: about 13.8 uA
    set overdrive [expr {0.6 - (0.25 + 0.01 / 3.0)}]
    set vdsat [expr {0.9 * $overdrive ** 0.8}]
    set ratio [expr {0.1 / $vdsat}]
    set hand [expr {3 * 4e-5 * $overdrive ** 1.3 * (1 + 0.1 * 0.1) * (2 - $ratio) * $ratio}]
    list [expr {$vdsat > 0.1}] [near $hand 13.8e-6 0.05e-6] \
        [expr {[relative [mercsnum::nthpower $truth 3 0.6 0.1] $hand] < 1e-12}]
} -result {1 1 1}

test nthpower-3 {no current at VGS = Vt0, current just above it} -body {
    set threshold [expr {0.25 + 0.01 / 2.0}]
    set above [expr {$threshold + 1e-6}]
    set hand [expr {2 * 4e-5 * 1e-6 ** 1.3 * (1 + 0.1 * 0.6)}]
    list [mercsnum::nthpower $truth 2 $threshold 0.6] [mercsnum::nthpower $truth 2 0.1 0.6] \
        [expr {[relative [mercsnum::nthpower $truth 2 $above 0.6] $hand] < 1e-6}]
} -result {0.0 0.0 1}

test nthpower-4 {the current is continuous at VDsat and linear just below it} -body {
    set overdrive [expr {0.7 - (0.25 + 0.01 / 2)}]
    set vdsat [expr {0.9 * $overdrive ** 0.8}]
    set below [expr {$vdsat * (1 - 1e-3)}]
    set ratio [expr {$below / $vdsat}]
    set hand [expr {2 * 4e-5 * $overdrive ** 1.3 * (1 + 0.1 * $below) * (2 - $ratio) * $ratio}]
    set low [mercsnum::nthpower $truth 2 0.7 [expr {$vdsat * (1 - 1e-9)}]]
    set high [mercsnum::nthpower $truth 2 0.7 [expr {$vdsat * (1 + 1e-9)}]]
    list [expr {[relative $low $high] < 1e-8}] [expr {[relative [mercsnum::nthpower $truth 2 0.7 $below] $hand] < 1e-12}]
} -result {1 1}

test nthpower-5 {VDS 0 gives no current, a negative VDS is an error} -body {
    list [mercsnum::nthpower $truth 2 0.7 0] [error_of {mercsnum::nthpower $truth 2 0.7 -1e-9}]
} -match glob -result {0.0 {MERCS-1004 vds must not be negative*}}

test nthpower-6 {a fin count just above zero is taken, zero is an error} -body {
    list [expr {[mercsnum::nthpower $truth 1e-3 0.7 0.6] == 0}] [error_of {mercsnum::nthpower $truth 0 0.7 0.6}]
} -match glob -result {1 {MERCS-1003 nfin must be positive*}}

test nthpower-7 {garbled arguments are errors} -body {
    list [error_of {mercsnum::nthpower $truth 2 0.7}] \
        [error_of {mercsnum::nthpower [lrange $truth 0 5] 2 0.7 0.6}] \
        [error_of {mercsnum::nthpower "$truth 1" 2 0.7 0.6}] \
        [error_of {mercsnum::nthpower {0.25 0.01 0.1 x 4e-5 0.8 0.9} 2 0.7 0.6}] \
        [error_of {mercsnum::nthpower $truth 2 high 0.6}] \
        [error_of {mercsnum::nthpower $truth 2 0.7 Inf}] \
        [error_of {mercsnum::nthpower {0.25 0.01 0.1 1.3 4e-5 0.8 0} 2 0.7 0.6}] \
        [error_of {mercsnum::nthpower {-1 0.01 0.1 10000 4e-5 0.8 0.9} 2 0.7 0.6}]
} -match glob -result {{MERCS-1000 wrong # args*} {MERCS-1001 params*} {MERCS-1001 params*}\
    {MERCS-1002 params {Vt0w f lambda0 n B m K} element 3 must be a number, not 'x'}\
    {MERCS-1002 vgs must be a number, not 'high'} {MERCS-1005 vds is not finite}\
    {MERCS-1016 params: n, B, m and K must be positive*} {MERCS-1012 *}}

test nthpower-8 {errors carry the MERCS error code} -body {
    error_code {mercsnum::nthpower $truth 0 0.7 0.6}
} -result {MERCS 1003}

test gradient-1 {analytic derivatives match central differences in both regions} -body {
    set misses {}
    foreach bias {{2 0.7 0.6} {3 0.6 0.1}} {
        foreach derivative [mercsnum::gradient $truth {*}$bias] value $truth index {0 1 2 3 4 5 6} {
            set step [expr {1e-5 * abs($value)}]
            set up [lreplace $truth $index $index [expr {$value + $step}]]
            set down [lreplace $truth $index $index [expr {$value - $step}]]
            set difference [expr {([mercsnum::nthpower $up {*}$bias] - [mercsnum::nthpower $down {*}$bias]) / (2 * $step)}]
            if {abs($derivative - $difference) > 1e-6 * abs($difference) + 1e-18} {
                lappend misses [list $bias $index $derivative $difference]
            }
        }
    }
    set misses
} -result {}

test gradient-2 {the gradient in saturation has no m or K term} -body {
    lmap derivative [lrange [mercsnum::gradient $truth 2 0.7 0.6] 5 6] {expr {$derivative == 0}}
} -result {1 1}

# RESIDUALS

test residuals-1 {one residual is the model error over the point's scale} -body {
    set overdrive [expr {0.6 - (0.25 + 0.01 / 3.0)}]
    set ratio [expr {0.1 / (0.9 * $overdrive ** 0.8)}]
    set model [expr {3 * 4e-5 * $overdrive ** 1.3 * (1 + 0.1 * 0.1) * (2 - $ratio) * $ratio}]
    set hand [expr {($model - 1.2e-5) / 2.5e-5}]
    set result [mercsnum::residuals $truth {{3 0.6 0.1 1.2e-5 2.5e-5} {2 0.2 0.3 -1e-6 4e-6}}]
    lassign [dict get $result residuals] first second
    list [near $hand 0.072 0.001] [expr {[relative $first $hand] < 1e-12}] [expr {[relative $second 0.25] < 1e-12}] \
        [expr {[relative [dict get $result cost] [expr {$hand ** 2 + 0.0625}]] < 1e-12}] \
        [expr {[relative [dict get $result rms] [expr {sqrt(($hand ** 2 + 0.0625) / 2)}]] < 1e-12}]
} -result {1 1 1 1 1}

test residuals-2 {the worst residual is the largest magnitude, first or last} -body {
    # cut-off points carry no current, so each residual is -id / scale
    set points {{2 0.2 0.3 3e-6 1e-5} {2 0.2 0.3 -1e-6 1e-5} {2 0.2 0.3 2e-6 1e-5}}
    set forward [mercsnum::residuals $truth $points]
    set backward [mercsnum::residuals $truth [lreverse $points]]
    list [dict get $forward worst] [dict get $forward worst_index] [dict get $backward worst] [dict get $backward worst_index]
} -result {0.3 0 0.3 2}

test residuals-3 {a tiny positive scale is taken, a zero scale is an error} -body {
    list [relative [dict get [mercsnum::residuals $truth {{2 0.2 0.3 1e-6 1e-300}}] worst] 1e294] \
        [error_of {mercsnum::residuals $truth {{2 0.2 0.3 1e-6 0}}}] [error_of {mercsnum::residuals $truth {{2 0.2 0.3 1e-6 -1}}}]
} -match glob -result {*e-16 {MERCS-1007 point 0: scale must be positive, not 0} {MERCS-1007 *, not -1}}

test residuals-4 {garbled points are errors} -body {
    list [error_of {mercsnum::residuals $truth {}}] \
        [error_of {mercsnum::residuals $truth {{2 0.2 0.3 1e-6}}}] \
        [error_of {mercsnum::residuals $truth "\{2 0.2 0.3 1e-6 1e-5"}] \
        [error_of {mercsnum::residuals $truth {{2 0.2 0.3 1e-6 1e-5} {0 0.2 0.3 1e-6 1e-5}}}] \
        [error_of {mercsnum::residuals $truth {{2 0.2 -0.3 1e-6 1e-5}}}] \
        [error_of {mercsnum::residuals $truth {{2 0.2 0.3 Inf 1e-5}}}] \
        [error_of {mercsnum::residuals $truth {{2 0.2 0.3 one 1e-5}}}] \
        [error_of {mercsnum::residuals $truth}]
} -match glob -result {{MERCS-1008 0 point(s), at least 1 needed} {MERCS-1006 point 0: *} {MERCS-1006 points must be*}\
    {MERCS-1003 point 1: nfin must be positive*} {MERCS-1004 point 0: vds must not be negative*}\
    {MERCS-1005 point 0: * element 3 is not finite} {MERCS-1002 point 0: * element 3 must be a number, not 'one'}\
    {MERCS-1000 wrong # args*}}

# FIT

set fit_error [error_of {
    set points [synthetic $truth 1e-4]
    set fitted [mercsnum::fit $points $start]
}]

test fit-1 {the fit recovers the parameters within 0.1% from a start 10 to 20% off} -body {
    set misses {}
    foreach value [dict get $fitted params] expected $truth name {Vt0w f lambda0 n B m K} {
        if {[relative $value $expected] > 1e-3} {
            lappend misses "$name $value"
        }
    }
    list $fit_error [llength $points] [lsort [dict keys $fitted]] $misses [expr {[dict get $fitted iterations] < 200}]
} -result {{no error} 1044 {cost iterations params rms worst worst_index} {} 1}

test fit-2 {the worst residual and cost of the fit by hand, no costlier than the truth} -body {
    set params [dict get $fitted params]
    set cost 0.0
    set largest 0.0
    set index 0
    foreach point $points {
        lassign $point nfin vgs vds id scale
        set residual [expr {([mercsnum::nthpower $params $nfin $vgs $vds] - $id) / $scale}]
        set cost [expr {$cost + $residual ** 2}]
        if {abs($residual) > $largest} {
            set largest [expr {abs($residual)}]
            set worst_index $index
        }
        incr index
    }
    list [expr {$worst_index == [dict get $fitted worst_index]}] \
        [expr {[relative [dict get $fitted worst] $largest] < 1e-9}] \
        [expr {[dict get $fitted cost] <= [dict get [mercsnum::residuals $truth $points] cost]}] \
        [expr {[relative [dict get $fitted cost] $cost] < 1e-9}] \
        [expr {[relative [dict get $fitted rms] [expr {sqrt($cost / 1044)}]] < 1e-9}]
} -result {1 1 1 1 1}

test fit-3 {the iteration count the fit needed is enough, one fewer is an error} -body {
    set needed [dict get $fitted iterations]
    list [expr {[dict get [mercsnum::fit $points $start -iterations $needed] iterations] == $needed}] \
        [error_of {mercsnum::fit $points $start -iterations [expr {$needed - 1}]}]
} -match glob -result {1 {MERCS-1014 no convergence within * iterations*}}

test fit-4 {a fit that cannot converge in two iterations is an error} -body {
    list [error_of {mercsnum::fit $points $start -iterations 2}] [error_code {mercsnum::fit $points $start -iterations 2}]
} -match glob -result {{MERCS-1014 no convergence within 2 iterations*} {MERCS 1014}}

test fit-5 {seven exact points fit exactly, six are too few} -body {
    set seven [seven_points $truth]
    set exact [mercsnum::fit $seven {0.26 0.0105 0.095 1.25 4.2e-5 0.83 0.87}]
    set misses {}
    foreach value [dict get $exact params] expected $truth {
        if {[relative $value $expected] > 1e-6} {
            lappend misses $value
        }
    }
    list $misses [expr {[dict get $exact rms] < 1e-9}] [error_of {mercsnum::fit [lrange $seven 0 5] $truth}]
} -result {{} 1 {MERCS-1008 6 point(s), at least 7 needed}}

test fit-6 {a start at the solution converges without a step} -body {
    dict get [mercsnum::fit [seven_points $truth] $truth -iterations 1] iterations
} -result 0

test fit-7 {rank-deficient problems are errors} -body {
    # one fin count cannot separate Vt0w from f, cut-off points carry no
    # derivative and saturated points none by m or K
    set one_fin [lsearch -all -inline -index 0 $points 2]
    set cut_off [lmap vds {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.05} {list 2 0.2 $vds 1e-9 1e-4}]
    set saturated [lmap point $points {if {[lindex $point 2] > 0.59} {set point} else continue}]
    list [error_of {mercsnum::fit $one_fin $start}] [error_of {mercsnum::fit $cut_off $start}] \
        [error_of {mercsnum::fit $saturated $start}]
} -match glob -result {{MERCS-1013 singular or rank-deficient problem (Jacobian rank 6 of 7*}\
    {MERCS-1013 singular or rank-deficient problem (Jacobian rank 0 of 7*}\
    {MERCS-1013 singular or rank-deficient problem (Jacobian rank 5 of 7*}}

test fit-8 {a start with a non-finite residual or a non-positive exponent is an error} -body {
    list [error_of {mercsnum::fit $points {-1 0.01 0.1 10000 4e-5 0.8 0.9}}] \
        [error_of {mercsnum::fit $points {0.28 0.0115 0.085 1.15 4.6e-5 0 0.78}}] \
        [error_of {mercsnum::fit $points {0.28 0.0115 0.085 1.15 4.6e-5 0.9}}]
} -match glob -result {{MERCS-1012 the start gives a non-finite residual*} {MERCS-1016 *} {MERCS-1001 *}}

test fit-9 {options past their limits are errors} -body {
    set seven [seven_points $truth]
    list [error_of {mercsnum::fit $seven $truth -iterations 0}] [error_of {mercsnum::fit $seven $truth -iterations 1.5}] \
        [error_of {mercsnum::fit $seven $truth -tolerance 0}] [error_of {mercsnum::fit $seven $truth -tolerance 1}] \
        [dict get [mercsnum::fit $seven $truth -tolerance 0.999] iterations] \
        [error_of {mercsnum::fit $seven $truth -tolerance tight}] \
        [error_of {mercsnum::fit $seven $truth -iterations}] [error_of {mercsnum::fit $seven $truth -damping 1}] \
        [error_of {mercsnum::fit $seven}]
} -match glob -result {{MERCS-1010 -iterations must be a positive integer, not '0'} {MERCS-1010 *}\
    {MERCS-1011 -tolerance must lie in (0, 1), not 0} {MERCS-1011 *} 0 {MERCS-1002 -tolerance must be a number*}\
    {MERCS-1009 bad option '-iterations' or missing value*} {MERCS-1009 bad option '-damping'*} {MERCS-1000 wrong # args*}}

test fit-10 {garbled points are errors in the fit} -body {
    set garbled [lreplace $points 5 5 {2 0.45 0.1 1e-6 0}]
    list [error_of {mercsnum::fit $garbled $start}] [error_of {mercsnum::fit [lreplace $points 3 3 {2 0.45}] $start}]
} -match glob -result {{MERCS-1007 point 5: scale must be positive*} {MERCS-1006 point 3: *}}

cleanupTests
