# FIT POINTS

proc mercs::device::curve_scales {points} {
    set scales [dict create]
    foreach point $points {
        lassign $point nfin vgs - id
        set curve [list $nfin [key $vgs]]
        if {![dict exists $scales $curve] || abs($id) > [dict get $scales $curve]} {
            dict set scales $curve [expr {abs($id)}]
        }
    }
    dict for {curve scale} $scales {
        if {!($scale > 0)} {
            mercs::mercs_error 1060 "curve nfin [lindex $curve 0], VGS [lindex $curve 1] V carries no current"
        }
    }
    return $scales
}

# The grid points at VGS1 and above, each as {nfin vgs vds id scale}, the
# scale being the largest |ID| of its curve (Section 2.5.2).
proc mercs::device::fit_points {points vgs1} {
    variable grid_tolerance
    if {![finite $vgs1]} {
        mercs::mercs_error 1059 "fit: VGS1 '$vgs1' is not a number"
    }
    set chosen [list]
    foreach point $points {
        if {[lindex $point 1] >= $vgs1 - $grid_tolerance} {
            lappend chosen $point
        }
    }
    if {![llength $chosen]} {
        mercs::mercs_error 1059 "fit: no grid point at VGS1 [key $vgs1] V or above"
    }
    return [scaled $chosen]
}

# The grid points below VGS1, scaled the same way, for the continuation.
proc mercs::device::below_points {points vgs1} {
    variable grid_tolerance
    if {![finite $vgs1]} {
        mercs::mercs_error 1059 "fit: VGS1 '$vgs1' is not a number"
    }
    set chosen [list]
    foreach point $points {
        if {[lindex $point 1] < $vgs1 - $grid_tolerance} {
            lappend chosen $point
        }
    }
    return [scaled $chosen]
}

proc mercs::device::scaled {points} {
    set scales [curve_scales $points]
    return [lmap point $points {
        lassign $point nfin vgs
        linsert $point end [dict get $scales [list $nfin [key $vgs]]]
    }]
}

# MODEL ERRORS

proc mercs::device::require_mercsnum {} {
    variable library
    if {[llength [info commands ::mercsnum::nthpower]]} {
        return
    }
    if {![file exists $library]} {
        mercs::mercs_error 1066 "mercsnum is not built: $library is missing"
    }

    # mercsnum names its commands without a leading ::, so loading from
    # inside this namespace would put them under it
    namespace eval :: [list load $library Mercsnum]
    if {![llength [info commands ::mercsnum::nthpower]]} {
        mercs::mercs_error 1066 "$library defines no mercsnum::nthpower"
    }
}

proc mercs::device::check_params {params} {
    check_numbers $params 7 1061 "model parameters" {are hold} "the seven of Vt0w f lambda0 n B m K"
}

# A continuation below VGS1 as mercsnum takes it: {vgs1 a b}, VGS1 in V and
# the curvatures of IDsat and VDsat in 1/V^2.
proc mercs::device::check_continuation {continuation} {
    check_numbers $continuation 3 1100 continuation {is holds} "the three of VGS1 a b"
}

# A list of count finite numbers; verbs are the forms of "is" and "holds"
# that agree with what.
proc mercs::device::check_numbers {values count id what verbs names} {
    lassign $verbs is holds
    if {[llength $values] != $count} {
        mercs::mercs_error $id "$what '$values' $is not $names"
    }
    foreach value $values {
        if {![finite $value]} {
            mercs::mercs_error $id "$what '$values' $holds '$value'"
        }
    }
}

# Worst and rms of |model - ID| over the largest current of the midpoint's
# own curve, with the point that gave the worst; the first of equal errors
# stands. With a continuation the model below VGS1 is the continued law,
# else the law cut off at Vt0.
proc mercs::device::midpoint_errors {params points {continuation ""}} {
    check_params $params
    set continued [list]
    if {$continuation ne ""} {
        check_continuation $continuation
        set continued [list $continuation]
    }
    if {![llength $points]} {
        mercs::mercs_error 1062 "no midpoints to score the model on"
    }
    require_mercsnum
    set scales [curve_scales $points]
    set sum 0.0
    set worst ""
    set worst_point ""
    set worst_model ""
    foreach point $points {
        lassign $point nfin vgs vds id
        set model [mercsnum::nthpower $params $nfin $vgs $vds {*}$continued]
        if {![finite $model]} {
            mercs::mercs_error 1063 "model gives '$model' at nfin $nfin, VGS $vgs V, VDS $vds V"
        }
        set error [expr {abs($model - $id) / [dict get $scales [list $nfin [key $vgs]]]}]
        set sum [expr {$sum + $error * $error}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
            set worst_point $point
            set worst_model $model
        }
    }
    return [dict create worst $worst rms [expr {sqrt($sum / [llength $points])}] \
        point $worst_point model $worst_model count [llength $points]]
}

# FIT
# Sweep, threshold and capacitance decks run once per corner and type. Each
# VGS1 then takes the grid from VGS1 up, and the midpoints score the fit
# inside and below that range.

proc mercs::device::fit_name {type corner_name vgs1} {
    return "$type at $corner_name from VGS1 $vgs1 V"
}

# VGS1 must be a grid VGS below VDD, so that the fitted curves and the
# midpoints above VGS1 start half a step apart.
proc mercs::device::check_vgs1 {vgs1 vdd} {
    variable vgs_step
    variable grid_tolerance
    if {![finite $vgs1] || $vgs1 <= 0 || $vgs1 >= $vdd} {
        mercs::mercs_error 1059 "fit: VGS1 '$vgs1' does not lie between 0 and VDD $vdd V"
    }
    set lowest [dict get [grid $vdd] vgs_start]
    set steps [expr {($vdd - $vgs1) / $vgs_step}]
    if {$vgs1 < $lowest - $grid_tolerance || abs($steps - round($steps)) * $vgs_step > $grid_tolerance} {
        mercs::mercs_error 1059 "fit: VGS1 $vgs1 V is not a grid VGS, which steps by $vgs_step V from VDD $vdd V down to $lowest V"
    }
}

# Runs the decks of one corner and type; returns the sweeps, Vte, the start
# point and the capacitances.
proc mercs::device::measure {corner_name type dir {count ""}} {
    require_mercsnum
    set vdd [dict get [corner $corner_name] voltage]
    model $type

    # RUNS
    set sweep_run [write_sweep [file join $dir sweep] $corner_name $type]
    set vte_run [write_vte [file join $dir vte] $corner_name $type]
    set capacitance_run [write_capacitance [file join $dir capacitance] $corner_name $type]
    set cpu [run_decks [list [dict get $sweep_run dir] [dict get $vte_run dir] \
        [dict get $capacitance_run dir]] "$corner_name $type " $count]

    # MEASUREMENTS
    set sweeps [read_sweeps [dict get $sweep_run dir]]
    set vte [effective_threshold {*}[read_vte [file join [dict get $vte_run dir] vte]]]
    set start [start_point [dict get $sweeps grid] $vdd $vte]
    return [dict create corner $corner_name type $type vdd $vdd dir $dir cpu $cpu \
        sweeps $sweeps vte $vte start $start capacitances [measure_capacitance $capacitance_run]]
}

proc mercs::device::fit_measured {measured vgs1} {
    variable fit_iterations
    variable below_iterations
    set corner_name [dict get $measured corner]
    set type [dict get $measured type]
    set vdd [dict get $measured vdd]
    set sweeps [dict get $measured sweeps]
    set start [dict get $measured start]
    check_vgs1 $vgs1 $vdd

    # PARAMETERS
    set points [fit_points [dict get $sweeps grid] $vgs1]
    set started [clock microseconds]
    if {[catch {mercsnum::fit $points [dict get $start params] -iterations $fit_iterations} result]} {
        mercs::mercs_error 1067 "[fit_name $type $corner_name $vgs1]: the law's fit failed: $result"
    }
    set solve_seconds [expr {([clock microseconds] - $started) * 1e-6}]
    set params [dict get $result params]
    check_params $params

    # MIDPOINTS
    set inside [list]
    set below [list]
    foreach point [dict get $sweeps midpoints] {
        if {[lindex $point 1] > $vgs1} {
            lappend inside $point
        } else {
            lappend below $point
        }
    }
    set errors [midpoint_errors $params $inside]
    set summary [dict create corner $corner_name type $type vgs1 $vgs1 vdd $vdd \
        params $params start [dict get $start params] start_points [dict get $start points] \
        vte [dict get $measured vte] iterations [dict get $result iterations] cost [dict get $result cost] \
        fit_count [llength $points] fit_rms [dict get $result rms] fit_worst [dict get $result worst] \
        fit_worst_point [lindex $points [dict get $result worst_index]] \
        midpoint_count [dict get $errors count] midpoint_rms [dict get $errors rms] \
        midpoint_worst [dict get $errors worst] midpoint_worst_point [dict get $errors point] \
        midpoint_worst_model [dict get $errors model] cpu [dict get $measured cpu] \
        solve_seconds $solve_seconds dir [dict get $measured dir]]
    if {![llength $below]} {
        mercs::mercs_error 1067 "[fit_name $type $corner_name $vgs1]: the sweep has no midpoint below VGS1"
    }
    set errors [midpoint_errors $params $below]
    dict set summary below_count [dict get $errors count]
    dict set summary below_rms [dict get $errors rms]
    dict set summary below_worst [dict get $errors worst]
    dict set summary below_worst_point [dict get $errors point]

    # CONTINUATION
    # Fitted to the grid below VGS1 with the law's parameters held, and
    # scored on the midpoints there. Nothing below VGS1 is gated, but a
    # sweep with no point below VGS1 gives no continuation and fails the
    # candidate.
    set under [below_points [dict get $sweeps grid] $vgs1]
    if {[catch {mercsnum::fit_below $under $params $vgs1 -iterations $below_iterations} result]} {
        mercs::mercs_error 1067 "[fit_name $type $corner_name $vgs1]: the continuation's fit below VGS1 failed: $result"
    }
    set continuation [list $vgs1 {*}[dict get $result curvatures]]
    check_continuation $continuation
    dict set summary continuation $continuation
    dict set summary below_fit_count [llength $under]
    dict set summary below_fit_rms [dict get $result rms]
    dict set summary below_fit_worst [dict get $result worst]
    dict set summary below_fit_iterations [dict get $result iterations]
    set errors [midpoint_errors $params $below $continuation]
    dict set summary continued_rms [dict get $errors rms]
    dict set summary continued_worst [dict get $errors worst]
    dict set summary continued_worst_point [dict get $errors point]
    return [dict merge $summary [dict get $measured capacitances]]
}

proc mercs::device::fit {corner_name type vgs1 dir} {
    require_mercsnum
    check_vgs1 $vgs1 [dict get [corner $corner_name] voltage]
    model $type
    return [fit_measured [measure $corner_name $type $dir] $vgs1]
}

# UNSEEN POINTS
# The midpoints above VGS1 are the points the fit never saw. A fit whose
# worst one lies past the bound fails.

proc mercs::device::check_unseen {fit} {
    variable unseen_bound
    foreach key {corner type vgs1 midpoint_worst midpoint_worst_point} {
        if {![dict exists $fit $key]} {
            mercs::mercs_error 1068 "device fit holds no $key, so its unseen points cannot be judged"
        }
    }
    set worst [dict get $fit midpoint_worst]
    set where [fit_name [dict get $fit type] [dict get $fit corner] [dict get $fit vgs1]]
    if {![finite $worst] || $worst < 0} {
        mercs::mercs_error 1068 "$where: worst midpoint error '$worst' is not a number"
    }
    if {$worst > $unseen_bound} {
        lassign [dict get $fit midpoint_worst_point] nfin vgs vds
        set number mercs::deck::number
        mercs::mercs_error 1068 [format "%s: worst midpoint error %.2f%% of its curve's largest current at nfin %s, VGS %s V, VDS %s V, past the bound of %s%%" \
            $where [expr {100 * $worst}] $nfin [$number $vgs] [$number $vds] [$number [expr {100 * $unseen_bound}]]]
    }
}

# CANDIDATES
# Every candidate VGS1 of a type is fitted on the same sweeps and scored,
# lower being better: by the score command where one is given (the
# playback), else by the worst midpoint error above VGS1.

# VGS1 candidates per type, each list rising, from -vgs1 or -candidates or
# else the corner's defaults.
proc mercs::device::candidates {corner_name keys} {
    variable default_vgs1
    variable models
    set vdd [dict get [corner $corner_name] voltage]
    if {[dict exists $keys -vgs1] && [dict exists $keys -candidates]} {
        mercs::mercs_error 1070 "fit_device: give -vgs1 or -candidates, not both"
    }
    set option ""
    foreach key {-vgs1 -candidates} {
        if {[dict exists $keys $key]} {
            set option $key
        }
    }
    if {$option eq ""} {
        if {![dict exists $default_vgs1 $corner_name]} {
            mercs::mercs_error 1070 "fit_device: corner $corner_name has no default VGS1; give -vgs1 {nmos volts pmos volts}"
        }
        set given [dict get $default_vgs1 $corner_name]
    } else {
        set given [dict get $keys $option]
        if {[catch {dict size $given}]} {
            mercs::mercs_error 1070 "fit_device: $option '$given' is not a list of types and VGS1 values"
        }
    }
    foreach type [dict keys $given] {
        if {![dict exists $models $type]} {
            mercs::mercs_error 1070 "fit_device: $option names type '$type', not nmos or pmos"
        }
    }

    set result [dict create]
    foreach type [dict keys $models] {
        if {![dict exists $given $type] || ![llength [dict get $given $type]]} {
            mercs::mercs_error 1070 "fit_device: $option '$given' gives no VGS1 for $type"
        }
        set values [dict get $given $type]
        foreach value $values {
            check_vgs1 $value $vdd
        }
        set values [lsort -real $values]
        for {set i 1} {$i < [llength $values]} {incr i} {
            if {[key [lindex $values $i]] eq [key [lindex $values $i-1]]} {
                mercs::mercs_error 1070 "fit_device: VGS1 [lindex $values $i] V of $type repeats"
            }
        }
        dict set result $type [lmap value $values {mercs::deck::number $value}]
    }
    return $result
}

# A score command must exist before any deck is run.
proc mercs::device::check_score_command {command} {
    if {![llength $command]} {
        mercs::mercs_error 1071 "fit_device: -score names no command"
    }
    if {![llength [uplevel #0 [list info commands [lindex $command 0]]]]} {
        mercs::mercs_error 1071 "fit_device: score command '[lindex $command 0]' does not exist"
    }
}

proc mercs::device::score_of {command fit} {
    if {$command eq ""} {
        return [dict get $fit midpoint_worst]
    }
    set where [fit_name [dict get $fit type] [dict get $fit corner] [dict get $fit vgs1]]
    set call [list {*}$command [dict get $fit corner] [dict get $fit type] [dict get $fit vgs1] $fit]
    if {[catch {uplevel #0 $call} score]} {
        mercs::mercs_error 1071 "fit_device: score of $where failed: $score"
    }
    if {![finite $score]} {
        mercs::mercs_error 1071 "fit_device: score of $where is '$score', not a number"
    }
    return [expr {double($score)}]
}

# The candidate of least score among those passed; of equal scores the first
# stands. Empty when none passed.
proc mercs::device::choose {scores passed} {
    set best ""
    foreach vgs1 $passed {
        if {![dict exists $scores $vgs1]} {
            mercs::mercs_error 1071 "fit_device: VGS1 $vgs1 V has no score"
        }
        if {$best eq "" || [dict get $scores $vgs1] < [dict get $scores $best]} {
            set best $vgs1
        }
    }
    return $best
}

# Fits every candidate on one type's measurements and keeps the best of
# those that meet the unseen-points bound. A candidate whose fit fails is
# rejected with its reason and never scored.
proc mercs::device::fit_candidates {measured candidates score_command} {
    set fits [dict create]
    set scores [dict create]
    set passed [list]
    set rejected [dict create]
    set messages [list]
    foreach vgs1 $candidates {
        if {[catch {fit_measured $measured $vgs1} fit options]} {
            if {[dict get $options -errorcode] ne {MERCS 1067}} {
                return -options $options $fit
            }
            set message $fit
        } else {
            dict set fits $vgs1 $fit
            dict set scores $vgs1 [score_of $score_command $fit]
            if {![catch {check_unseen $fit} message]} {
                lappend passed $vgs1
                continue
            }
        }

        # REJECTED
        # The messages name the fit; the reason kept per candidate does not.
        set message [regsub {^MERCS-[0-9]+ } $message ""]
        lappend messages $message
        set where "[fit_name [dict get $measured type] [dict get $measured corner] $vgs1]: "
        if {[string first $where $message] == 0} {
            set message [string range $message [string length $where] end]
        }
        dict set rejected $vgs1 $message
    }

    set chosen [choose $scores $passed]
    if {$chosen eq ""} {
        mercs::mercs_error 1068 [join $messages "; "]
    }
    set fit [dict get $fits $chosen]
    dict set fit score [dict get $scores $chosen]
    dict set fit candidates $candidates
    dict set fit scores $scores
    dict set fit rejected $rejected
    dict set fit score_by [expr {$score_command eq "" ? "midpoint" : "playback"}]
    return $fit
}

proc mercs::device::fit_type {corner_name type candidates dir score_command {count ""}} {
    return [fit_candidates [measure $corner_name $type $dir $count] $candidates $score_command]
}

# FIT_DEVICE

mercs::define_cmd_args fit_device {-corner corner_name [-vgs1 {nmos volts pmos volts}] \
    [-candidates {nmos {volts ...} pmos {volts ...}}] [-score command] [-dir folder] [-jobs count]}

# Fits nmos and pmos at one corner and keeps each fit that meets the
# unseen-points bound in mercs::devices; fails naming every one that does not.
proc mercs::fit_device {args} {
    variable devices
    parse_key_args fit_device args keys {-corner -vgs1 -candidates -score -dir -jobs}
    check_argc fit_device $args 0
    require_keys fit_device $keys -corner
    set corner_name [dict get $keys -corner]
    device::corner $corner_name
    set candidates [device::candidates $corner_name $keys]
    set score ""
    if {[dict exists $keys -score]} {
        set score [dict get $keys -score]
        device::check_score_command $score
    }
    set base [expr {[dict exists $keys -dir] ? [dict get $keys -dir] : [file join build device $corner_name]}]
    set jobs [expr {[dict exists $keys -jobs] ? [dict get $keys -jobs] : $device::jobs}]
    check_number fit_device -jobs $jobs 1

    # FITS
    # An earlier fit of the corner is dropped first, so that a failing type
    # leaves nothing behind.
    dict unset devices $corner_name
    set failures [list]
    foreach type [dict keys $candidates] {
        if {[catch {device::fit_type $corner_name $type [dict get $candidates $type] \
                [file join $base $type] $score $jobs} fit options]} {
            if {[dict get $options -errorcode] ne {MERCS 1068}} {
                return -options $options $fit
            }
            lappend failures [regsub {^MERCS-[0-9]+ } $fit ""]
            continue
        }
        dict set devices $corner_name $type $fit
    }
    if {[llength $failures]} {
        mercs_error 1068 "fit_device: [join $failures "; "]"
    }
    return [dict get $devices $corner_name]
}
