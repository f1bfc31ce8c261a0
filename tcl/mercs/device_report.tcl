# REPORT

proc mercs::device::require_gnuplot {} {
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        mercs::mercs_error 1072 "report_device: gnuplot is not installed"
    }
    return $gnuplot
}

proc mercs::device::point_text {point} {
    lassign $point nfin vgs vds
    set number mercs::deck::number
    return "nfin $nfin, VGS [$number $vgs] V, VDS [$number $vds] V"
}

# The candidates of one fit, each with its score where it was fitted, the
# chosen one marked and the rejected ones with their reasons.
proc mercs::device::candidate_text {fit} {
    foreach key {type corner candidates scores rejected vgs1} {
        if {![dict exists $fit $key]} {
            mercs::mercs_error 1069 "report_device: a device fit holds no $key"
        }
    }
    set words [list]
    foreach vgs1 [dict get $fit candidates] {
        set word "[format %.2f $vgs1] V"
        if {[dict exists $fit scores $vgs1]} {
            append word " [format %.4g [dict get $fit scores $vgs1]]"
        }
        if {$vgs1 eq [dict get $fit vgs1]} {
            append word " (chosen)"
        } elseif {[dict exists $fit rejected $vgs1]} {
            append word " (rejected: [dict get $fit rejected $vgs1])"
        } elseif {![dict exists $fit scores $vgs1]} {
            mercs::mercs_error 1069 "report_device: the [dict get $fit type] fit at [dict get $fit corner] holds neither a score nor a reason for VGS1 $vgs1 V"
        }
        lappend words $word
    }
    return [join $words ", "]
}

proc mercs::device::report_text {corner_name fits} {
    set corner [corner $corner_name]
    set types [dict keys $fits]
    set rows [list]
    foreach {label unit key index format scale} {
        Vt0w V params 0 %.4f 1
        f "V fin" params 1 %.4g 1
        lambda0 1/V params 2 %.4f 1
        n "" params 3 %.4f 1
        B uA/V^n params 4 %.4f 1e6
        m "" params 5 %.4f 1
        K V^(1-m) params 6 %.4f 1
        VGS1 V vgs1 - %.2f 1
        score "" score - %.4g 1
        Vte V vte - %.4f 1
        "Cgd per fin" aF cgd - %.3f 1e18
        "Cdb per fin" aF cdb - %.4g 1e18
        "grid points" "" fit_count - %d 1
        "grid rms error" % fit_rms - %.2f 100
        "grid worst error" % fit_worst - %.2f 100
        "midpoints above VGS1" "" midpoint_count - %d 1
        "midpoint rms error" % midpoint_rms - %.2f 100
        "midpoint worst error" % midpoint_worst - %.2f 100
        "midpoints below VGS1" "" below_count - %d 1
        "below rms error" % below_rms - %.2f 100
        "below worst error" % below_worst - %.2f 100
        "continued rms error" % continued_rms - %.2f 100
        "continued worst error" % continued_worst - %.2f 100
        "curvature a (IDsat)" 1/V^2 continuation 1 %.4g 1
        "curvature b (VDsat)" 1/V^2 continuation 2 %.4g 1
        "grid points below VGS1" "" below_fit_count - %d 1
        "continued grid rms" % below_fit_rms - %.2f 100
        "continued grid worst" % below_fit_worst - %.2f 100
        iterations "" iterations - %d 1
        "ngspice CPU" s cpu - %.2f 1
    } {
        set row [list $label $unit]
        foreach type $types {
            set fit [dict get $fits $type]

            # a run's CPU time can be missing
            if {$key eq "cpu" && [dict exists $fit cpu] && [dict get $fit cpu] eq ""} {
                lappend row -
                continue
            }
            if {![dict exists $fit $key]} {
                mercs::mercs_error 1069 "report_device: the $type fit at $corner_name holds no $key"
            }
            set value [dict get $fit $key]
            if {$index ne "-"} {
                set value [lindex $value $index]
            }
            if {![finite $value]} {
                mercs::mercs_error 1069 "report_device: the $type fit at $corner_name holds $key '$value'"
            }
            lappend row [format $format [expr {$format eq "%d" ? $value : $value * $scale}]]
        }
        lappend rows $row
    }

    # TEXT
    set lines [list \
        "Device fit at $corner_name (VDD [dict get $corner voltage] V, [dict get $corner temperature] C, [file tail [dict get $corner models]])" \
        "" \
        "Made by fit_device and report_device -corner $corner_name. Errors are |model - ngspice| over the largest current of the point's curve." \
        "Under VGS1 the rows named below score the law cut off at Vt0, and the rows named continued score its continuation, in which IDsat and VDsat leave VGS1 as exponentials in VGS - VGS1 with the law's value and slope there and with curvatures a and b fitted to the grid under VGS1." \
        ""]
    lappend lines [format "%-22s %-8s" quantity unit][join [lmap type $types {format %12s $type}] ""]
    foreach row $rows {
        lappend lines [format "%-22s %-8s" {*}[lrange $row 0 1]][join [lmap value [lrange $row 2 end] {format %12s $value}] ""]
    }
    lappend lines ""
    foreach type $types {
        set fit [dict get $fits $type]
        lappend lines "$type VGS1 candidates, scored by [dict get $fit score_by]: [candidate_text $fit]" \
            "$type worst grid point: [point_text [dict get $fit fit_worst_point]]" \
            "$type worst midpoint above VGS1: [point_text [dict get $fit midpoint_worst_point]]"
        foreach key {below_worst_point continued_worst_point} label {"" ", continued"} {
            if {![dict exists $fit $key]} {
                mercs::mercs_error 1069 "report_device: the $type fit at $corner_name holds no $key"
            }
            lappend lines "$type worst midpoint below VGS1$label: [point_text [dict get $fit $key]]"
        }
    }

    # PLAYBACK
    # The classes that met the bounds at every table point; the others
    # stand on the pending list.
    lappend lines {*}[mercs::playback::report_lines $corner_name]
    return "[join $lines \n]\n"
}

# PLOT
# Every second grid VGS from VGS1 up, and VDD, at nfin 4 and 9: the grid
# points of the fit's own sweep and the model's lines.

# The gate voltages of the plot, from VDD down. They step up from VGS1, so
# that its curve is drawn whatever the number of steps to VDD.
proc mercs::device::plot_gates {vdd vgs1} {
    variable vgs_step
    variable grid_tolerance
    set gates [list]
    for {set i 0} {$vgs1 + 2 * $i * $vgs_step < $vdd - $grid_tolerance} {incr i} {
        lappend gates [expr {$vgs1 + 2 * $i * $vgs_step}]
    }
    lappend gates $vdd
    return [lreverse $gates]
}

proc mercs::device::plot_script {corner_name fits filename} {
    variable grid_tolerance
    set vdd [dict get [corner $corner_name] voltage]
    set blocks [list]
    set panels [list]
    foreach type [dict keys $fits] {
        set fit [dict get $fits $type]
        set params [dict get $fit params]
        set vgs1 [dict get $fit vgs1]
        set gate_values [plot_gates $vdd $vgs1]
        set grid [read_sweep [file join [dict get $fit dir] sweep grid]]
        foreach nfin {4 9} {
            set name [string map {_ ""} "${type}${nfin}"]
            set plots [list]
            set index 0
            set points_text ""
            set lines_text ""
            foreach vgs $gate_values {
                set count 0
                foreach point $grid {
                    lassign $point point_nfin point_vgs vds id
                    if {$point_nfin == $nfin && abs($point_vgs - $vgs) < $grid_tolerance} {
                        append points_text "$vds [expr {$id * 1e6}]\n"
                        incr count
                    }
                }
                if {!$count} {
                    mercs::mercs_error 1072 "report_device: the sweep of $type holds no nfin $nfin curve at VGS [key $vgs] V"
                }
                for {set i 0} {$i <= 140} {incr i} {
                    set vds [expr {$vdd * $i / 140.0}]
                    append lines_text "$vds [expr {[mercsnum::nthpower $params $nfin $vgs $vds] * 1e6}]\n"
                }
                append points_text "\n\n"
                append lines_text "\n\n"
                set color [expr {$index + 1}]
                lappend plots "\$${name}points index $index with points pointtype 7 pointsize 0.5 linecolor $color title 'VGS [mercs::deck::number $vgs] V'" \
                    "\$${name}lines index $index with lines linecolor $color notitle"
                incr index
            }
            lappend blocks "\$${name}points << EOD\n${points_text}EOD" "\$${name}lines << EOD\n${lines_text}EOD"
            lappend panels "set title '$type nfin $nfin, VGS1 [format %.2f $vgs1] V'\nplot [join $plots ", "]"
        }
    }
    return [join [list \
        [join $blocks \n] \
        "set terminal pngcairo noenhanced size 1200,900" \
        "set output '$filename'" \
        "set multiplot layout 2,2 title 'Device fit at $corner_name: ngspice (points) and the n-th power law (lines)'" \
        "set xlabel '|VDS| (V)'" \
        "set ylabel '|ID| (uA)'" \
        "set key left top" \
        "set xrange \[0:$vdd\]" \
        "set yrange \[0:*\]" \
        [join $panels \n] \
        "unset multiplot" \
        "set output"] \n]
}

proc mercs::device::plot {corner_name fits filename} {
    set gnuplot [require_gnuplot]
    require_mercsnum
    set script [plot_script $corner_name $fits $filename]
    file delete $filename

    # gnuplot stops on a segmentation fault at start-up when HOME is empty,
    # as it is in CI, so it runs with a home of its own under build/.
    set home [file normalize [file join $mercs::root build gnuplot]]
    file mkdir $home
    set saved [expr {[info exists ::env(HOME)] ? [list $::env(HOME)] : {}}]
    set ::env(HOME) $home
    set failed [catch {exec {*}$gnuplot << $script} message]
    if {[llength $saved]} {
        set ::env(HOME) [lindex $saved 0]
    } else {
        unset ::env(HOME)
    }
    if {$failed} {
        mercs::mercs_error 1072 "report_device: gnuplot failed on $filename: $message"
    }
    if {![file exists $filename] || [file size $filename] == 0} {
        mercs::mercs_error 1072 "report_device: gnuplot wrote no $filename"
    }
}

# REPORT_DEVICE

mercs::define_cmd_args report_device {-corner corner_name -out filename}

# Writes the report of the corner's stored fits to filename and their I-V
# curves beside it with the extension .png; returns both names.
proc mercs::report_device {args} {
    variable devices
    parse_key_args report_device args keys {-corner -out}
    check_argc report_device $args 0
    require_keys report_device $keys {-corner -out}
    set corner_name [dict get $keys -corner]
    device::corner $corner_name
    foreach type {nmos pmos} {
        if {![dict exists $devices $corner_name $type]} {
            mercs_error 1069 "report_device: no $type fit at $corner_name; run fit_device -corner $corner_name"
        }
    }
    device::require_gnuplot
    set filename [dict get $keys -out]
    set plot_name [file rootname $filename].png
    if {$plot_name eq $filename} {
        mercs_error 1073 "report_device: -out $filename would be overwritten by its own plot"
    }

    set fits [dict get $devices $corner_name]
    set text [device::report_text $corner_name $fits]
    file mkdir [file dirname $filename]
    device::write_file $filename $text
    device::plot $corner_name $fits $plot_name
    return [list $filename $plot_name]
}
