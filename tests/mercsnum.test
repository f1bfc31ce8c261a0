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

# CONTINUATION BELOW VGS1

set continuation {0.45 -15 4}

test continued-1 {value and slope at VGS1 in the linear region equal the law's} -body {
    # nfin 2 at VGS1 0.45 V: Vt0 0.255 V, IDsat 9.55 uA, VDsat 0.243 V above VDS 0.05 V
    set overdrive [expr {0.45 - (0.25 + 0.01 / 2.0)}]
    set idsat [expr {2 * 4e-5 * $overdrive ** 1.3}]
    set vdsat [expr {0.9 * $overdrive ** 0.8}]
    set ratio [expr {0.05 / $vdsat}]
    set hand [expr {$idsat * (1 + 0.1 * 0.05) * (2 - $ratio) * $ratio}]

    # d ln ID / dVGS is n/(VGS - Vt0) from IDsat less m/(VGS - Vt0) through the shape
    set slope [expr {1.3 / $overdrive - 0.8 / $overdrive * (2 - 2 * $ratio) / (2 - $ratio)}]
    set step 1e-7
    set at [mercsnum::nthpower $truth 2 0.45 0.05 $continuation]
    set low [mercsnum::nthpower $truth 2 [expr {0.45 - $step}] 0.05 $continuation]
    set high [mercsnum::nthpower $truth 2 [expr {0.45 + $step}] 0.05]
    set below [expr {(log($at) - log($low)) / $step}]
    set above [expr {(log($high) - log([mercsnum::nthpower $truth 2 0.45 0.05])) / $step}]
    list [near $idsat 9.553e-6 0.001e-6] [near $vdsat 0.2434 0.0001] [near $hand 3.540e-6 0.001e-6] [near $slope 3.034 0.001] \
        [expr {[relative $at $hand] < 1e-12}] [expr {[relative $below $slope] < 1e-5}] [expr {[relative $above $slope] < 1e-5}]
} -result {1 1 1 1 1 1 1}

test continued-2 {value and slope at VGS1 in saturation equal the law's} -body {
    # nfin 2 at VGS1 0.45 V and VDS 0.6 V: d ln ID / dVGS = n/(VGS1 - Vt0) = 6.67/V
    set overdrive [expr {0.45 - (0.25 + 0.01 / 2.0)}]
    set hand [expr {2 * 4e-5 * $overdrive ** 1.3 * (1 + 0.1 * 0.6)}]
    set slope [expr {1.3 / $overdrive}]
    set step 1e-7
    set at [mercsnum::nthpower $truth 2 0.45 0.6 $continuation]
    set low [mercsnum::nthpower $truth 2 [expr {0.45 - $step}] 0.6 $continuation]
    set high [mercsnum::nthpower $truth 2 [expr {0.45 + $step}] 0.6]
    set below [expr {(log($at) - log($low)) / $step}]
    set above [expr {(log($high) - log([mercsnum::nthpower $truth 2 0.45 0.6])) / $step}]
    list [expr {0.9 * $overdrive ** 0.8 < 0.6}] [near $hand 10.13e-6 0.01e-6] [near $slope 6.667 0.001] \
        [expr {[relative $at $hand] < 1e-12}] [expr {[relative $below $slope] < 1e-5}] [expr {[relative $above $slope] < 1e-5}]
} -result {1 1 1 1 1 1}

test continued-3 {a continued current below Vt0 against a hand calculation} -body {
    # nfin 3 at VGS 0.2 V, 0.25 V below VGS1 and under Vt0 0.2533 V: IDsat 1.087 uA,
    # VDsat 0.1138 V above VDS 0.05 V, about 0.749 uA where the law carries none
    set overdrive [expr {0.45 - (0.25 + 0.01 / 3.0)}]
    set offset [expr {0.2 - 0.45}]
    set idsat [expr {3 * 4e-5 * $overdrive ** 1.3 * exp(1.3 * $offset / $overdrive - 15 * $offset ** 2)}]
    set vdsat [expr {0.9 * $overdrive ** 0.8 * exp(0.8 * $offset / $overdrive + 4 * $offset ** 2)}]
    set ratio [expr {0.05 / $vdsat}]
    set hand [expr {$idsat * (1 + 0.1 * 0.05) * (2 - $ratio) * $ratio}]
    list [near $idsat 1.087e-6 0.001e-6] [near $vdsat 0.1138 0.0001] [near $hand 0.749e-6 0.001e-6] \
        [expr {[relative [mercsnum::nthpower $truth 3 0.2 0.05 $continuation] $hand] < 1e-12}] \
        [mercsnum::nthpower $truth 3 0.2 0.05]
} -result {1 1 1 1 0.0}

test continued-4 {without a continuation the law cuts off, with one it is the law from VGS1 up} -body {
    set threshold [expr {0.25 + 0.01 / 2.0}]
    list [mercsnum::nthpower $truth 2 $threshold 0.6] [mercsnum::nthpower $truth 2 0.1 0.6] \
        [expr {[mercsnum::nthpower $truth 2 $threshold 0.6 $continuation] > 0}] \
        [expr {[mercsnum::nthpower $truth 2 0.45 0.6 $continuation] == [mercsnum::nthpower $truth 2 0.45 0.6]}] \
        [expr {[mercsnum::nthpower $truth 9 0.6 0.1 $continuation] == [mercsnum::nthpower $truth 9 0.6 0.1]}] \
        [expr {[mercsnum::nthpower $truth 2 0.449 0.6 $continuation] != [mercsnum::nthpower $truth 2 0.449 0.6]}]
} -result {0.0 0.0 1 1 1 1}

test continued-5 {garbled continuations are errors} -body {
    list [error_of {mercsnum::nthpower $truth 2 0.3 0.6 {0.45 -15}}] \
        [error_of {mercsnum::nthpower $truth 2 0.3 0.6 {0.45 -15 4 0}}] \
        [string match {MERCS-1015 *} [error_of {mercsnum::nthpower $truth 2 0.3 0.6 "\{0.45 -15 4"}]] \
        [error_of {mercsnum::nthpower $truth 2 0.3 0.6 {0.45 x 4}}] \
        [error_of {mercsnum::nthpower $truth 2 0.3 0.6 {0.45 -15 Inf}}] \
        [error_of {mercsnum::nthpower $truth 2 0.3 0.6 $continuation 1}] \
        [error_of {mercsnum::gradient $truth 2 0.3 0.6 {0.45 -15}}] \
        [error_of {mercsnum::residuals $truth {{2 0.3 0.6 1e-6 1e-5}} {}}] \
        [error_code {mercsnum::nthpower $truth 2 0.3 0.6 {0.45 -15}}]
} -match glob -result {{MERCS-1015 continuation {vgs1 a b} must be a list of 3 numbers, not '0.45 -15'} {MERCS-1015 *}\
    1 {MERCS-1002 continuation {vgs1 a b} element 1 must be a number, not 'x'}\
    {MERCS-1005 continuation {vgs1 a b} element 2 is not finite} {MERCS-1000 wrong # args*}\
    {MERCS-1015 *} {MERCS-1015 continuation {vgs1 a b} must be a list of 3 numbers, not ''} {MERCS 1015}}

test continued-6 {VGS1 at Vt0 of the point's fin count is an error, just above it is taken} -body {
    # Vt0 is 0.255 V for nfin 2 and 0.25333 V for nfin 3
    set threshold [expr {0.25 + 0.01 / 2.0}]
    list [error_of {mercsnum::nthpower $truth 2 0.7 0.6 [list $threshold -15 4]}] \
        [expr {[mercsnum::nthpower $truth 2 0.2 0.6 [list [expr {$threshold + 1e-6}] -15 4]] >= 0}] \
        [expr {[mercsnum::nthpower $truth 3 0.2 0.6 {0.254 -15 4}] >= 0}] \
        [error_of {mercsnum::nthpower $truth 2 0.2 0.6 {0.254 -15 4}}] \
        [error_of {mercsnum::residuals $truth {{3 0.2 0.6 1e-6 1e-5} {2 0.2 0.6 1e-6 1e-5}} {0.254 -15 4}}]
} -match glob -result {{MERCS-1017 VGS1 0.255 V is not above Vt0 0.255 V of nfin 2*} 1 1\
    {MERCS-1017 VGS1 0.254 V is not above Vt0 0.255 V of nfin 2*} {MERCS-1017 point 1: VGS1 0.254 V*}}

test gradient-3 {derivatives by the curvatures match central differences below VGS1} -body {
    set misses {}
    foreach bias {{2 0.3 0.05} {3 0.2 0.02} {2 0.3 0.6} {9 0.4 0.1}} {
        foreach derivative [mercsnum::gradient $truth {*}$bias $continuation] value {-15 4} index {1 2} {
            set step [expr {1e-5 * abs($value)}]
            set up [lreplace $continuation $index $index [expr {$value + $step}]]
            set down [lreplace $continuation $index $index [expr {$value - $step}]]
            set difference [expr {([mercsnum::nthpower $truth {*}$bias $up] - [mercsnum::nthpower $truth {*}$bias $down]) / (2 * $step)}]
            if {abs($derivative - $difference) > 1e-6 * abs($difference) + 1e-18} {
                lappend misses [list $bias $index $derivative $difference]
            }
        }
    }
    set misses
} -result {}

test gradient-4 {curvature derivatives: none by b in saturation, none at or above VGS1} -body {
    lmap derivative [list {*}[mercsnum::gradient $truth 2 0.3 0.6 $continuation] \
        {*}[mercsnum::gradient $truth 2 0.45 0.05 $continuation] {*}[mercsnum::gradient $truth 2 0.6 0.05 $continuation]] {
        expr {$derivative == 0}
    }
} -result {0 1 1 1 1 1}

test residuals-5 {with a continuation a residual below VGS1 follows it and one above follows the law} -body {
    set overdrive [expr {0.45 - (0.25 + 0.01 / 3.0)}]
    set offset [expr {0.2 - 0.45}]
    set idsat [expr {3 * 4e-5 * $overdrive ** 1.3 * exp(1.3 * $offset / $overdrive - 15 * $offset ** 2)}]
    set vdsat [expr {0.9 * $overdrive ** 0.8 * exp(0.8 * $offset / $overdrive + 4 * $offset ** 2)}]
    set ratio [expr {0.05 / $vdsat}]
    set hand [expr {($idsat * (1 + 0.1 * 0.05) * (2 - $ratio) * $ratio - 0.5e-6) / 1e-6}]
    set points {{3 0.2 0.05 0.5e-6 1e-6} {3 0.6 0.1 1.2e-5 2.5e-5}}
    lassign [dict get [mercsnum::residuals $truth $points $continuation] residuals] first second
    list [near $hand 0.249 0.001] [expr {[relative $first $hand] < 1e-12}] \
        [expr {$second == [lindex [dict get [mercsnum::residuals $truth $points] residuals] 1]}]
} -result {1 1 1}

# FIT BELOW VGS1

# The grid below VGS1 0.45 V with relative noise from a fixed seed; each
# point's scale is the largest current of its curve.
proc below_vgs1 {params continuation noise {fins {1 2 3 4 6 9}}} {
    expr {srand(20240612)}
    set points {}
    foreach nfin $fins {
        for {set step 0} {$step <= 4} {incr step} {
            set vgs [expr {0.2 + 0.05 * $step}]
            set curve {}
            for {set column 0} {$column <= 28} {incr column} {
                set vds [expr {0.025 * $column}]
                set id [mercsnum::nthpower $params $nfin $vgs $vds $continuation]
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

set below_error [error_of {
    set below_points [below_vgs1 $truth $continuation 1e-3]
    set below_fit [mercsnum::fit_below $below_points $truth 0.45]
}]

test below-1 {with a = -15 and b = 4, IDsat below VGS1 rises from 0 V for every fin count} -body {
    # VDS 0.7 V lies above VDsat, so the current is IDsat (1 + lambda VDS)
    set falls {}
    foreach nfin {1 2 3 4 6 9} {
        set previous 0.0
        for {set step 0} {$step <= 45} {incr step} {
            set id [mercsnum::nthpower $truth $nfin [expr {0.01 * $step}] 0.7 $continuation]
            if {$id <= $previous} {
                lappend falls [list $nfin $step]
            }
            set previous $id
        }
    }
    set falls
} -result {}

test below-2 {the curvatures are recovered within 1% from data with 0.1% noise} -body {
    set misses {}
    foreach value [dict get $below_fit curvatures] expected {-15 4} name {a b} {
        if {[relative $value $expected] > 0.01} {
            lappend misses "$name $value"
        }
    }
    list $below_error [llength $below_points] [lsort [dict keys $below_fit]] $misses \
        [expr {[dict get $below_fit iterations] < 200}]
} -result {{no error} 870 {cost curvatures iterations rms worst worst_index} {} 1}

test below-3 {exact data give the curvatures back exactly} -body {
    set exact [mercsnum::fit_below [below_vgs1 $truth $continuation 0] $truth 0.45]
    lassign [dict get $exact curvatures] a b
    list [expr {[relative $a -15] < 1e-9}] [expr {[relative $b 4] < 1e-9}] [expr {[dict get $exact rms] < 1e-9}]
} -result {1 1 1}

test below-4 {the worst residual and cost of the fit by hand, no costlier than the truth} -body {
    set fitted_continuation [list 0.45 {*}[dict get $below_fit curvatures]]
    set cost 0.0
    set largest 0.0
    set index 0
    foreach point $below_points {
        lassign $point nfin vgs vds id scale
        set residual [expr {([mercsnum::nthpower $truth $nfin $vgs $vds $fitted_continuation] - $id) / $scale}]
        set cost [expr {$cost + $residual ** 2}]
        if {abs($residual) > $largest} {
            set largest [expr {abs($residual)}]
            set worst_index $index
        }
        incr index
    }
    list [expr {$worst_index == [dict get $below_fit worst_index]}] \
        [expr {[relative [dict get $below_fit worst] $largest] < 1e-9}] \
        [expr {[dict get $below_fit cost] <= [dict get [mercsnum::residuals $truth $below_points $continuation] cost]}] \
        [expr {[relative [dict get $below_fit cost] $cost] < 1e-9}] \
        [expr {[relative [dict get $below_fit rms] [expr {sqrt($cost / 870)}]] < 1e-9}]
} -result {1 1 1 1 1}

test below-5 {the iteration count the fit needed is enough, one fewer is an error} -body {
    set needed [dict get $below_fit iterations]
    list [expr {$needed >= 2}] \
        [expr {[dict get [mercsnum::fit_below $below_points $truth 0.45 -iterations $needed] iterations] == $needed}] \
        [error_of {mercsnum::fit_below $below_points $truth 0.45 -iterations [expr {$needed - 1}]}] \
        [error_code {mercsnum::fit_below $below_points $truth 0.45 -iterations [expr {$needed - 1}]}]
} -match glob -result {1 1 {MERCS-1014 no convergence within * iterations*} {MERCS 1014}}

test below-6 {two points below VGS1 are enough, one or none is an error} -body {
    # a saturated point sets a alone and a linear one then sets b, so the exact solution is the only one
    set two [lmap bias {{3 0.3 0.6} {2 0.2 0.02}} {
        list {*}$bias [mercsnum::nthpower $truth {*}$bias $continuation] 1e-6
    }]
    lassign [dict get [mercsnum::fit_below $two $truth 0.45] curvatures] a b
    list [expr {[relative $a -15] < 1e-6}] [expr {[relative $b 4] < 1e-6}] \
        [error_of {mercsnum::fit_below [lrange $two 0 0] $truth 0.45}] [error_of {mercsnum::fit_below {} $truth 0.45}]
} -result {1 1 {MERCS-1008 1 point(s) below VGS1, at least 2 needed} {MERCS-1008 0 point(s) below VGS1, at least 2 needed}}

test below-7 {a point at or above VGS1 and garbled points are errors} -body {
    list [error_of {mercsnum::fit_below [linsert $below_points 3 {2 0.45 0.1 1e-6 1e-5}] $truth 0.45}] \
        [error_of {mercsnum::fit_below [linsert $below_points 0 {2 0.5 0.1 1e-6 1e-5}] $truth 0.45}] \
        [expr {[dict get [mercsnum::fit_below [linsert $below_points 0 {2 0.449 0.1 1e-6 1e-5}] $truth 0.45] iterations] < 200}] \
        [error_of {mercsnum::fit_below [lreplace $below_points 3 3 {2 0.3}] $truth 0.45}] \
        [error_of {mercsnum::fit_below [lreplace $below_points 5 5 {2 0.3 0.1 1e-6 0}] $truth 0.45}] \
        [error_of {mercsnum::fit_below "\{2 0.3 0.1 1e-6 1e-5" $truth 0.45}]
} -match glob -result {{MERCS-1018 point 3: vgs 0.45 is not below VGS1 0.45} {MERCS-1018 point 0: vgs 0.5 *} 1\
    {MERCS-1006 point 3: *} {MERCS-1007 point 5: scale must be positive*} {MERCS-1006 points must be*}}

test below-8 {VGS1 at or below Vt0 of a point's fin count is an error} -body {
    # Vt0 is 0.255 V for nfin 2 and 0.25333 V for nfin 3
    set points {{3 0.2 0.05 1e-7 1e-6} {2 0.2 0.05 1e-7 1e-6}}
    list [error_of {mercsnum::fit_below $points $truth 0.255}] [error_of {mercsnum::fit_below $points $truth 0.254}] \
        [error_of {mercsnum::fit_below $points $truth 0.25}] [error_code {mercsnum::fit_below $points $truth 0.25}]
} -match glob -result {{MERCS-1017 point 1: VGS1 0.255 V is not above Vt0 0.255 V of nfin 2*}\
    {MERCS-1017 point 1: VGS1 0.254 V is not above Vt0 0.255 V of nfin 2*} {MERCS-1017 point 0: *} {MERCS 1017}}

test below-9 {an a that turns IDsat downward above 0 V is an error, one just short of it is taken} -body {
    # The slope of ln IDsat, n/(VGS1 - Vt0) + 2 a (VGS - VGS1), reaches zero at
    # 0 V for a = n / (2 (VGS1 - Vt0) VGS1): 7.2626/V^2 for nfin 9 (Vt0 0.25111 V)
    # and 7.4074/V^2 for nfin 2 (Vt0 0.255 V).
    set limit [expr {1.3 / (2 * (0.45 - (0.25 + 0.01 / 9.0)) * 0.45)}]
    set past [list 0.45 [expr {$limit * (1 + 1e-4)}] 4]
    set inside [list 0.45 [expr {$limit * (1 - 1e-4)}] 4]
    set turn [expr {0.45 - 1.3 / (2 * [lindex $past 1] * (0.45 - (0.25 + 0.01 / 9.0)))}]
    set message [error_of {mercsnum::fit_below [below_vgs1 $truth $past 0] $truth 0.45}]
    set reversed [error_of {mercsnum::fit_below [below_vgs1 $truth $past 0 {9 1}] $truth 0.45}]
    set reported {}
    foreach text [list $message $reversed] {
        if {[regexp {^MERCS-1019 a = (\S+) 1/V\^2 .* zero at VGS = (\S+) V for nfin 9$} $text -> a vgs]} {
            lappend reported [expr {[relative $a [lindex $past 1]] < 1e-5}] [expr {[relative $vgs $turn] < 1e-4}]
        }
    }
    list [near $limit 7.2626 0.0001] [near $turn 4.5e-5 0.01e-5] $reported \
        [error_of {mercsnum::fit_below [below_vgs1 $truth $inside 0] $truth 0.45}] \
        [error_of {mercsnum::fit_below [below_vgs1 $truth $past 0 {1 2}] $truth 0.45}]
} -result {1 1 {1 1 1 1} {no error} {no error}}

test below-10 {points that cannot separate the curvatures are rank-deficient} -body {
    # saturated points carry no derivative by b, points at VDS 0 none at all
    set saturated [lmap point $below_points {if {[lindex $point 2] > 0.59} {set point} else continue}]
    set zero [lmap point $below_points {if {[lindex $point 2] == 0} {set point} else continue}]
    list [error_of {mercsnum::fit_below $saturated $truth 0.45}] [error_of {mercsnum::fit_below $zero $truth 0.45}]
} -match glob -result {{MERCS-1013 singular or rank-deficient problem (Jacobian rank 1 of 2*}\
    {MERCS-1013 singular or rank-deficient problem (Jacobian rank 0 of 2*}}

test below-11 {the start defaults to zero curvatures, a start at the solution needs no step} -body {
    # zero curvatures as the solution leave no parameter size to take the step against but the floor
    set exact [below_vgs1 $truth $continuation 0]
    set straight [below_vgs1 $truth {0.45 0 0} 0]
    list [expr {[dict get [mercsnum::fit_below $below_points $truth 0.45 -start {0 0}] iterations] == [dict get $below_fit iterations]}] \
        [dict get [mercsnum::fit_below $exact $truth 0.45 -start {-15 4} -iterations 1] iterations] \
        [dict get [mercsnum::fit_below $straight $truth 0.45 -iterations 1] iterations] \
        [error_of {mercsnum::fit_below $below_points $truth 0.45 -start {1e300 0}}]
} -result {1 0 0 {MERCS-1012 the start gives a non-finite residual or derivative}}

test below-12 {garbled arguments and options are errors} -body {
    list [error_of {mercsnum::fit_below $below_points $truth}] \
        [error_of {mercsnum::fit_below $below_points [lrange $truth 0 5] 0.45}] \
        [error_of {mercsnum::fit_below $below_points $truth high}] \
        [error_of {mercsnum::fit_below $below_points $truth 0.45 -start {-15}}] \
        [error_of {mercsnum::fit_below $below_points $truth 0.45 -start {-15 x}}] \
        [error_of {mercsnum::fit_below $below_points $truth 0.45 -start}] \
        [error_of {mercsnum::fit_below $below_points $truth 0.45 -damping 1}] \
        [error_of {mercsnum::fit_below $below_points $truth 0.45 -iterations 0}] \
        [error_of {mercsnum::fit_below $below_points $truth 0.45 -tolerance 1}] \
        [error_of {mercsnum::fit [synthetic $truth 0] $start -start {0 0}}]
} -match glob -result {{MERCS-1000 wrong # args*} {MERCS-1001 params*} {MERCS-1002 vgs1 must be a number, not 'high'}\
    {MERCS-1015 -start {a b} must be a list of 2 numbers, not '-15'} {MERCS-1002 -start {a b} element 1 must be a number, not 'x'}\
    {MERCS-1009 bad option '-start' or missing value*} {MERCS-1009 bad option '-damping'*}\
    {MERCS-1010 -iterations must be a positive integer, not '0'} {MERCS-1011 -tolerance must lie in (0, 1), not 1}\
    {MERCS-1009 bad option '-start'*}}

cleanupTests
