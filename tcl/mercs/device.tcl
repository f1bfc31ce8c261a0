namespace eval mercs::device {
    variable models {nmos nmos_rvt pmos pmos_rvt}
    variable length 2e-08               ;# the kit's drawn L, as its netlists write it
    variable sweep_fins {1 2 3 4 6 9}
    variable medium_fins 4              ;# the thesis' medium device, W = 4 Wmin
    variable jobs 3

    # GRID
    variable vgs_step 0.05
    variable vds_step 0.025
    variable vgs_floor 0.2              ;# the lowest grid VGS lies at or above this
    variable grid_tolerance 1e-6        ;# V, in matching a point to a grid value

    # EFFECTIVE THRESHOLD
    variable vte_step 0.0025
    variable vte_drain_fraction 0.01

    # EXTRACTION POINTS
    variable saturation_drop 0.15       ;# VGS below VDD of the third saturation and the second linear point
    variable knee_drop 0.175            ;# VDS below VDD of the second saturation point
    variable linear_drain 0.05

    # CAPACITANCE
    variable capacitance_fins {1 4 9}
    variable capacitance_ramp 100e-12
    variable capacitance_hold 50e-12
    variable capacitance_divisor 100    ;# maximum step: the ramp over this
    variable scaling_tolerance 0.02     ;# per-fin charge of each fin count against the medium device's
    variable negligible_fraction 0.01   ;# of Cgd, below which Cdb is rounding and leakage

    # FIT
    variable fit_iterations 200
    variable library [file join $mercs::root build mercsnum mercsnum.so]
    variable unseen_bound 0.05          ;# worst midpoint error above VGS1, of its curve's largest current

    # VGS1 PER CORNER
    # The lowest grid VGS from which the worst midpoint error stays under the
    # bound. ss_0p63v_100c and ff_0p77v_0c were set by the same rule on their
    # own sweeps: 50 mV lower gives 7.6% and 5.3% (nmos), 5.5% and 6.8% (pmos).
    variable default_vgs1 {
        tt_0p70v_25c  {nmos 0.45 pmos 0.40}
        ss_0p63v_100c {nmos 0.38 pmos 0.33}
        ff_0p77v_0c   {nmos 0.47 pmos 0.42}
        ss_0p63v_125c {nmos 0.38 pmos 0.33}
        ff_0p77v_125c {nmos 0.42 pmos 0.37}
    }
}

namespace eval mercs {
    variable devices [dict create]      ;# corner, then type, to its fit
    namespace export fit_device report_device
}

# NUMBERS

proc mercs::device::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # string is double takes nan, on which expr raises
    if {[catch {expr {abs($value) < Inf}} result]} {
        return 0
    }
    return $result
}

# CORNER AND TYPE

proc mercs::device::corner {corner_name} {
    if {![dict exists $mercs::corners $corner_name]} {
        mercs::mercs_error 1041 "device: no corner named '$corner_name'; define it with define_corner"
    }
    return [dict get $mercs::corners $corner_name]
}

proc mercs::device::model {type} {
    variable models
    if {![dict exists $models $type]} {
        mercs::mercs_error 1040 "device: type '$type' is not nmos or pmos"
    }
    return [dict get $models $type]
}

# The pmos sources run from the device's source to its gate and drain, so
# that every swept value, and the current times the sign, is a magnitude.
proc mercs::device::polarity {type} {
    model $type
    if {$type eq "nmos"} {
        return [dict create sign 1 gate_nodes "g 0" drain_nodes "d 0"]
    }
    return [dict create sign -1 gate_nodes "0 g" drain_nodes "0 d"]
}

proc mercs::device::check_fins {fins} {
    if {![llength $fins]} {
        mercs::mercs_error 1042 "device: no fin counts"
    }
    foreach nfin $fins {
        if {![string is integer -strict $nfin] || $nfin < 1} {
            mercs::mercs_error 1042 "device: fin count '$nfin' is not a positive integer"
        }
    }
    if {[llength [lsort -unique -integer $fins]] != [llength $fins]} {
        mercs::mercs_error 1042 "device: fin counts $fins repeat"
    }
}

# GRID
# VGS and VDS both step down from VDD, so that the supply lies on the grid at
# every corner; the midpoints sit half a step inside it.

proc mercs::device::grid {vdd} {
    variable vgs_step
    variable vds_step
    variable vgs_floor
    set vgs_count [expr {int(floor(($vdd - $vgs_floor) / $vgs_step + 1e-9))}]
    set vds_count [expr {int(floor($vdd / $vds_step + 1e-9))}]
    set vgs_start [expr {round(($vdd - $vgs_count * $vgs_step) * 1e6) / 1e6}]
    set vds_start [expr {round(($vdd - $vds_count * $vds_step) * 1e6) / 1e6}]
    set number mercs::deck::number
    return [dict create \
        vgs_start [$number $vgs_start] vds_start [$number $vds_start] \
        mid_vgs_start [$number [expr {$vgs_start + $vgs_step / 2}]] \
        mid_vgs_stop [$number [expr {$vdd - $vgs_step / 2}]] \
        mid_vds_start [$number [expr {$vds_start + $vds_step / 2}]] \
        mid_vds_stop [$number [expr {$vdd - $vds_step / 2}]] \
        vgs_count [expr {$vgs_count + 1}] vds_count [expr {$vds_count + 1}]]
}

# DECKS

proc mercs::device::write_file {filename text} {
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder with its .spiceinit and a deck from a template, at the
# corner's models and temperature.
proc mercs::device::write_deck {dir template title corner fields} {
    file mkdir $dir
    mercs::deck::write_spiceinit $dir
    write_file [file join $dir deck.sp] [mercs::deck::fill $template [concat [list \
        @TITLE@ $title @MODELS@ [dict get $corner models] @TEMP@ [dict get $corner temperature]] $fields]]
}

proc mercs::device::write_sweep {dir corner_name type {fins ""}} {
    variable sweep_fins
    variable length
    variable vgs_step
    variable vds_step
    if {$fins eq ""} {
        set fins $sweep_fins
    }
    check_fins $fins
    set corner [corner $corner_name]
    set polarity [polarity $type]
    set sign [dict get $polarity sign]
    set vdd [dict get $corner voltage]
    set grid [grid $vdd]

    set devices [list]
    set currents [list]
    set vectors [list]
    foreach nfin $fins {
        lappend devices "vm$nfin d d$nfin 0" \
            "n$nfin d$nfin g 0 0 [model $type] L=[mercs::deck::number $length] nfin=$nfin"
        lappend currents "let id$nfin = $sign*i(vm$nfin)"
        lappend vectors id$nfin
    }

    write_deck $dir dcsweep.sp "[model $type] DC sweep, nfin $fins, at $corner_name" $corner [list \
        @GATE_NODES@ [dict get $polarity gate_nodes] \
        @DRAIN_NODES@ [dict get $polarity drain_nodes] \
        @DEVICES@ [join $devices \n] \
        @VDD@ [mercs::deck::number $vdd] \
        @VGS_STEP@ [mercs::deck::number $vgs_step] \
        @VDS_STEP@ [mercs::deck::number $vds_step] \
        @VGS_START@ [dict get $grid vgs_start] \
        @VDS_START@ [dict get $grid vds_start] \
        @MID_VGS_START@ [dict get $grid mid_vgs_start] \
        @MID_VGS_STOP@ [dict get $grid mid_vgs_stop] \
        @MID_VDS_START@ [dict get $grid mid_vds_start] \
        @MID_VDS_STOP@ [dict get $grid mid_vds_stop] \
        @SIGN@ $sign \
        @CURRENTS@ [join $currents \n] \
        @VECTORS@ [join $vectors " "]]
    return [dict create dir $dir fins $fins vdd $vdd grid $grid]
}

proc mercs::device::write_vte {dir corner_name type} {
    variable length
    variable medium_fins
    variable vte_step
    variable vte_drain_fraction
    set corner [corner $corner_name]
    set polarity [polarity $type]
    set vdd [dict get $corner voltage]
    write_deck $dir vte.sp "[model $type] effective threshold, nfin $medium_fins, at $corner_name" $corner [list \
        @GATE_NODES@ [dict get $polarity gate_nodes] \
        @DRAIN_NODES@ [dict get $polarity drain_nodes] \
        @VDS@ [mercs::deck::number [expr {$vte_drain_fraction * $vdd}]] \
        @MODEL@ [model $type] \
        @LENGTH@ [mercs::deck::number $length] \
        @NFIN@ $medium_fins \
        @VDD@ [mercs::deck::number $vdd] \
        @VGS_STEP@ [mercs::deck::number $vte_step] \
        @SIGN@ [dict get $polarity sign]]
    return [dict create dir $dir vdd $vdd]
}

# The drain rises from 0 to VDD and falls back at the same rate. Leakage is
# a function of the drain voltage alone, so it adds the same charge to both
# ramps, and half the difference of the two charges is the capacitive part.
# Each window reaches half a hold past its ramp, because the current steps at
# the ramp's corners within one time step.
proc mercs::device::write_capacitance {dir corner_name type} {
    variable length
    variable capacitance_fins
    variable capacitance_ramp
    variable capacitance_hold
    variable capacitance_divisor
    set corner [corner $corner_name]
    set vdd [dict get $corner voltage]
    set rail [expr {$type eq "pmos" ? $vdd : 0}]
    set up $capacitance_hold
    set down [expr {$up + $capacitance_ramp + $capacitance_hold}]
    set stop [expr {$down + $capacitance_ramp + $capacitance_hold}]
    set number mercs::deck::number

    set devices [list]
    set vectors [list]
    foreach nfin $capacitance_fins {
        lappend devices "vg$nfin g$nfin 0 [$number $rail]" "vb$nfin b$nfin 0 [$number $rail]" \
            "n$nfin d g$nfin s b$nfin [model $type] L=[$number $length] nfin=$nfin"
        lappend vectors i(vg$nfin) i(vb$nfin)
    }

    write_deck $dir devcap.sp "[model $type] gate-drain and drain-bulk charge, nfin $capacitance_fins, at $corner_name" \
        $corner [list \
        @RAIL@ [$number $rail] \
        @VDD@ [$number $vdd] \
        @UP@ [$number $up] \
        @UP_END@ [$number [expr {$up + $capacitance_ramp}]] \
        @DOWN@ [$number $down] \
        @DOWN_END@ [$number [expr {$down + $capacitance_ramp}]] \
        @DEVICES@ [join $devices \n] \
        @TSTEP@ [$number [expr {$capacitance_ramp / $capacitance_divisor / 10}]] \
        @TSTOP@ [$number $stop] \
        @TMAX@ [$number [expr {$capacitance_ramp / $capacitance_divisor}]] \
        @VECTORS@ [join $vectors " "]]
    set margin [expr {$capacitance_hold / 2}]
    return [dict create dir $dir vdd $vdd fins $capacitance_fins \
        up [list [expr {$up - $margin}] [expr {$up + $capacitance_ramp + $margin}]] \
        down [list [expr {$down - $margin}] [expr {$down + $capacitance_ramp + $margin}]]]
}

# Runs the decks three at a time, or count at a time; returns the CPU
# seconds of all, or an empty string where a run's time is missing.
proc mercs::device::run_decks {dirs {label ""} {count ""}} {
    variable jobs
    if {$count eq ""} {
        set count $jobs
    }
    set outcomes [mercs::pool::run $dirs $count $label]
    set cpu 0.0
    foreach dir $dirs {
        if {![dict exists $outcomes $dir]} {
            mercs::mercs_error 1043 "device run [file tail $dir] did not finish"
        }
        set outcome [dict get $outcomes $dir]
        if {[dict get $outcome status] ne "ok"} {
            mercs::mercs_error 1043 "device run [file tail $dir] failed: [dict get $outcome reason]"
        }
        set seconds [dict get $outcome cpu]
        if {$cpu ne "" && [string is double -strict $seconds]} {
            set cpu [expr {$cpu + $seconds}]
        } else {
            set cpu ""
        }
    }
    return $cpu
}

# SWEEP FILES

# A wrdata file of one DC sweep: its column names and its rows, each value a
# finite number.
proc mercs::device::read_table {filename} {
    if {![file readable $filename]} {
        mercs::mercs_error 1044 "sweep file $filename is missing"
    }
    set channel [open $filename r]
    set lines [split [read $channel] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "v-sweep"} {
        mercs::mercs_error 1045 "sweep file [file tail $filename] has no header of vector names"
    }
    set rows [list]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            mercs::mercs_error 1046 "sweep file [file tail $filename] line $number has [llength $values] values, not [llength $names]"
        }
        set row [list]
        foreach value $values {
            if {![finite $value]} {
                mercs::mercs_error 1047 "sweep file [file tail $filename] line $number holds '$value'"
            }
            lappend row [expr {double($value)}]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        mercs::mercs_error 1048 "sweep file [file tail $filename] holds no points"
    }
    return [list $names $rows]
}

proc mercs::device::key {value} {
    return [format %.6f $value]
}

# The distinct values of a sweep, in order; each step must equal the first.
proc mercs::device::even_steps {values what filename} {
    variable grid_tolerance
    set keys [lsort -real -unique [lmap value $values {key $value}]]
    if {[llength $keys] < 2} {
        return $keys
    }
    set step [expr {[lindex $keys 1] - [lindex $keys 0]}]
    for {set i 2} {$i < [llength $keys]} {incr i} {
        set here [expr {[lindex $keys $i] - [lindex $keys $i-1]}]
        if {abs($here - $step) > $grid_tolerance} {
            mercs::mercs_error 1050 "sweep file [file tail $filename] steps $what by [format %.4g $here] V after [lindex $keys $i-1] V, not by [format %.4g $step] V"
        }
    }
    return $keys
}

# Points {nfin vgs vds id} of one sweep file (the grid or the midpoints),
# fin count by fin count. Every curve must hold every VDS of the sweep once.
proc mercs::device::read_sweep {filename} {
    variable grid_tolerance
    lassign [read_table $filename] names rows
    set fins [list]
    foreach name [lrange $names 3 end] {
        if {![regexp {^id([1-9][0-9]*)$} $name -> nfin]} {
            mercs::mercs_error 1045 "sweep file [file tail $filename] has a column '$name', not a drain current"
        }
        lappend fins $nfin
    }
    if {[lrange $names 1 2] ne {gate drain} || ![llength $fins]} {
        mercs::mercs_error 1045 "sweep file [file tail $filename] has columns '$names', not v-sweep, gate, drain and currents"
    }
    if {[llength [lsort -unique -integer $fins]] != [llength $fins]} {
        mercs::mercs_error 1045 "sweep file [file tail $filename] repeats a fin count in '$names'"
    }

    # CURVES
    set curves [dict create]
    foreach row $rows {
        lassign $row sweep vgs vds
        if {abs($sweep - $vds) > $grid_tolerance || $vds < 0} {
            mercs::mercs_error 1051 "sweep file [file tail $filename] has |VDS| $vds V where the sweep is at $sweep V"
        }
        dict lappend curves [key $vgs] [key $vds]
    }
    set vgs_keys [even_steps [lmap row $rows {lindex $row 1}] VGS $filename]
    set vds_keys [even_steps [lmap row $rows {lindex $row 2}] VDS $filename]
    foreach vgs $vgs_keys {
        set have [lsort -real [dict get $curves $vgs]]
        if {$have ne $vds_keys} {
            set missing [list]
            foreach vds $vds_keys {
                if {$vds ni $have} {
                    lappend missing $vds
                }
            }
            if {[llength $missing]} {
                mercs::mercs_error 1049 "sweep file [file tail $filename] curve VGS $vgs V lacks VDS $missing V"
            }
            mercs::mercs_error 1049 "sweep file [file tail $filename] curve VGS $vgs V repeats a VDS"
        }
    }

    set points [list]
    set column 3
    foreach nfin $fins {
        foreach row $rows {
            lappend points [list $nfin [lindex $row 1] [lindex $row 2] [lindex $row $column]]
        }
        incr column
    }
    return $points
}

# The grid and the midpoints of a sweep deck's run.
proc mercs::device::read_sweeps {dir} {
    return [dict create \
        grid [read_sweep [file join $dir grid]] \
        midpoints [read_sweep [file join $dir midpoints]]]
}

# Writes and runs the sweep deck; returns its grid and midpoint points.
proc mercs::device::sweep {corner_name type dir {fins ""}} {
    set run [write_sweep $dir $corner_name $type $fins]
    run_decks [list [dict get $run dir]] "$type sweep "
    return [read_sweeps $dir]
}

# EFFECTIVE THRESHOLD
# The VGS-axis intercept of the tangent to ID at its steepest point, the
# slope at each sample taken from its two neighbours (Section 2.4).

proc mercs::device::effective_threshold {vgs_values ids} {
    set count [llength $vgs_values]
    if {$count != [llength $ids]} {
        mercs::mercs_error 1052 "threshold curve has $count VGS values and [llength $ids] currents"
    }
    if {$count < 3} {
        mercs::mercs_error 1052 "threshold curve has $count points, fewer than 3"
    }
    foreach value [concat $vgs_values $ids] {
        if {![finite $value]} {
            mercs::mercs_error 1053 "threshold curve holds '$value'"
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $vgs_values $i] <= [lindex $vgs_values $i-1]} {
            mercs::mercs_error 1053 "threshold curve's VGS does not rise at [lindex $vgs_values $i] V"
        }
    }

    # STEEPEST POINT
    set best ""
    set best_slope ""
    for {set i 1} {$i < $count - 1} {incr i} {
        set slope [expr {double([lindex $ids $i+1] - [lindex $ids $i-1])
                         / ([lindex $vgs_values $i+1] - [lindex $vgs_values $i-1])}]
        if {$best eq "" || $slope > $best_slope} {
            set best $i
            set best_slope $slope
        }
    }
    if {$best_slope <= 0} {
        mercs::mercs_error 1054 "threshold curve's current does not rise with VGS"
    }

    set vte [expr {[lindex $vgs_values $best] - [lindex $ids $best] / $best_slope}]
    if {$vte < [lindex $vgs_values 0] || $vte > [lindex $vgs_values end]} {
        mercs::mercs_error 1055 "tangent meets the VGS axis at [format %.4g $vte] V, outside the swept [lindex $vgs_values 0] to [lindex $vgs_values end] V"
    }
    return $vte
}

proc mercs::device::read_vte {filename} {
    lassign [read_table $filename] names rows
    if {$names ne {v-sweep gate id}} {
        mercs::mercs_error 1045 "threshold file [file tail $filename] has columns '$names', not v-sweep, gate and id"
    }
    return [list [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 2}]]
}

# START POINT
# The extraction of Section 2.5.1 on the medium device: Vt0w is Vte and f is
# 0; two saturation points at VGS = VDD give lambda0, a third at a lower VGS
# gives n and B, and two linear points at the same two VGS give VDsat each,
# hence m and K.

# The point of one fin count nearest a VGS and VDS; the VDS is moved onto the
# grid, which steps down from VDD.
proc mercs::device::pick {points nfin vgs vds vdd} {
    variable vds_step
    variable grid_tolerance
    set vds [expr {$vdd - round(($vdd - $vds) / $vds_step) * $vds_step}]
    foreach point $points {
        lassign $point point_nfin point_vgs point_vds id
        if {$point_nfin == $nfin && abs($point_vgs - $vgs) < $grid_tolerance
                && abs($point_vds - $vds) < $grid_tolerance} {
            if {![finite $id]} {
                mercs::mercs_error 1057 "extraction point nfin $nfin, VGS [key $vgs] V, VDS [key $vds] V holds '$id'"
            }
            return $point
        }
    }
    mercs::mercs_error 1056 "extraction needs nfin $nfin at VGS [key $vgs] V and VDS [key $vds] V, which the sweep lacks"
}

proc mercs::device::positive {name value} {
    if {![finite $value] || $value <= 0} {
        mercs::mercs_error 1057 "extraction gives $name = $value, not a finite positive number"
    }
    return $value
}

proc mercs::device::start_point {points vdd vte} {
    variable medium_fins
    variable saturation_drop
    variable knee_drop
    variable linear_drain
    set nfin $medium_fins
    set vt0 $vte
    set lower [expr {$vdd - $saturation_drop}]
    set picked [list \
        [pick $points $nfin $vdd $vdd $vdd] \
        [pick $points $nfin $vdd [expr {$vdd - $knee_drop}] $vdd] \
        [pick $points $nfin $lower $vdd $vdd] \
        [pick $points $nfin $vdd $linear_drain $vdd] \
        [pick $points $nfin $lower $linear_drain $vdd]]
    lassign $picked saturation1 saturation2 saturation3 linear4 linear5
    lassign $saturation1 - vgs1 vds1 id1
    lassign $saturation2 - - vds2 id2
    lassign $saturation3 - vgs3 vds3 id3
    positive "VGS - Vt0 at [key $vgs3] V" [expr {$vgs3 - $vt0}]

    # SATURATION
    set lambda [positive lambda0 [expr {double($id1 - $id2) / ($id2 * $vds1 - $id1 * $vds2)}]]
    set sat1 [positive "IDsat at [key $vgs1] V" [expr {$id1 / (1 + $lambda * $vds1)}]]
    set sat3 [positive "IDsat at [key $vgs3] V" [expr {$id3 / (1 + $lambda * $vds3)}]]
    set n [positive n [expr {log($sat1 / $sat3) / log(($vgs1 - $vt0) / ($vgs3 - $vt0))}]]
    set b [positive B [expr {$sat1 / ($nfin * pow($vgs1 - $vt0, $n))}]]

    # LINEAR
    set saturation_voltages [list]
    foreach point [list $linear4 $linear5] {
        lassign $point - vgs vds id
        set idsat [expr {$nfin * $b * pow($vgs - $vt0, $n) * (1 + $lambda * $vds)}]
        set ratio [expr {double($id) / $idsat}]
        if {!($ratio > 0 && $ratio < 1)} {
            mercs::mercs_error 1057 "extraction: linear point VGS [key $vgs] V, VDS [key $vds] V carries [format %.4g $ratio] of its saturation current, not between 0 and 1"
        }
        lappend saturation_voltages [positive "VDsat at [key $vgs] V" [expr {$vds / (1 - sqrt(1 - $ratio))}]]
    }
    lassign $saturation_voltages vdsat4 vdsat5
    set m [positive m [expr {log($vdsat4 / $vdsat5) / log(($vdd - $vt0) / ($lower - $vt0))}]]
    set k [positive K [expr {$vdsat4 / pow($vdd - $vt0, $m)}]]

    # REGIONS
    foreach point [list $saturation1 $saturation2 $saturation3] {
        lassign $point - vgs vds
        set vdsat [expr {$k * pow($vgs - $vt0, $m)}]
        if {$vds < $vdsat} {
            mercs::mercs_error 1058 "extraction: saturation point VGS [key $vgs] V, VDS [key $vds] V lies below its VDsat [format %.4g $vdsat] V"
        }
    }
    return [dict create params [list $vt0 0.0 $lambda $n $b $m $k] points $picked]
}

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
    set scales [curve_scales $chosen]
    return [lmap point $chosen {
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
    if {[llength $params] != 7} {
        mercs::mercs_error 1061 "model parameters '$params' are not the seven of Vt0w f lambda0 n B m K"
    }
    foreach value $params {
        if {![finite $value]} {
            mercs::mercs_error 1061 "model parameters '$params' hold '$value'"
        }
    }
}

# Worst and rms of |model - ID| over the largest current of the midpoint's
# own curve, with the point that gave the worst; the first of equal errors
# stands.
proc mercs::device::midpoint_errors {params points} {
    check_params $params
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
        set model [mercsnum::nthpower $params $nfin $vgs $vds]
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

# CAPACITANCE
# Cgd and Cdb per fin from the gate and bulk charge over the drain's swing,
# each over VDD (Section 3.6).

proc mercs::device::measure_capacitance {run} {
    variable medium_fins
    variable scaling_tolerance
    variable negligible_fraction
    set data [mercs::measure::read_data [file join [dict get $run dir] capacitance]]
    set times [mercs::measure::column $data time]
    set vdd [dict get $run vdd]
    set per_fin [dict create cgd {} cdb {}]
    foreach nfin [dict get $run fins] {
        foreach name {cgd cdb} vector [list i(vg$nfin) i(vb$nfin)] {
            set currents [mercs::measure::column $data $vector]
            set up [mercs::measure::integrate $times $currents {*}[dict get $run up]]
            set down [mercs::measure::integrate $times $currents {*}[dict get $run down]]
            dict set per_fin $name $nfin [expr {($up - $down) / 2.0 / $vdd / $nfin}]
        }
    }
    if {![dict exists $per_fin cgd $medium_fins]} {
        mercs::mercs_error 1064 "capacitance run holds no nfin $medium_fins device"
    }
    set cgd [dict get $per_fin cgd $medium_fins]
    set cdb [dict get $per_fin cdb $medium_fins]
    if {!($cgd > 0)} {
        mercs::mercs_error 1064 "gate charge over the drain swing gives Cgd [format %.4g $cgd] F, not positive"
    }
    set floor [expr {$negligible_fraction * $cgd}]
    if {$cdb < -$floor} {
        mercs::mercs_error 1064 "bulk charge over the drain swing gives Cdb [format %.4g $cdb] F, negative"
    }

    # SCALING
    set ratios [dict create]
    dict for {nfin value} [dict get $per_fin cgd] {
        set ratio [expr {$value / $cgd}]
        dict set ratios $nfin $ratio
        if {abs($ratio - 1) > $scaling_tolerance} {
            mercs::mercs_error 1065 "Cgd per fin at nfin $nfin is [format %.4f $ratio] of nfin $medium_fins's"
        }
    }
    if {$cdb >= $floor} {
        dict for {nfin value} [dict get $per_fin cdb] {
            if {abs($value / $cdb - 1) > $scaling_tolerance} {
                mercs::mercs_error 1065 "Cdb per fin at nfin $nfin is [format %.4f [expr {$value / $cdb}]] of nfin $medium_fins's"
            }
        }
    }
    return [dict create cgd $cgd cdb $cdb cgd_ratio $ratios \
        cgd_per_fin [dict get $per_fin cgd] cdb_per_fin [dict get $per_fin cdb]]
}


# FIT
# Sweep, threshold and capacitance decks run once per corner and type. Each
# VGS1 then takes the grid from VGS1 up, and the midpoints score the fit
# inside and below that range.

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
        mercs::mercs_error 1067 "fit of $type at $corner_name from VGS1 $vgs1 V: $result"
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
    if {[llength $below]} {
        set errors [midpoint_errors $params $below]
        dict set summary below_count [dict get $errors count]
        dict set summary below_rms [dict get $errors rms]
        dict set summary below_worst [dict get $errors worst]
        dict set summary below_worst_point [dict get $errors point]
    }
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
    set where "[dict get $fit type] at [dict get $fit corner] from VGS1 [dict get $fit vgs1] V"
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
    set where "[dict get $fit type] at [dict get $fit corner] from VGS1 [dict get $fit vgs1] V"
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

# Fits one type from each candidate and keeps the best of those that meet
# the unseen-points bound.
proc mercs::device::fit_type {corner_name type candidates dir score_command {count ""}} {
    set measured [measure $corner_name $type $dir $count]
    set fits [dict create]
    set scores [dict create]
    set passed [list]
    set rejected [dict create]
    set messages [list]
    foreach vgs1 $candidates {
        set fit [fit_measured $measured $vgs1]
        dict set fits $vgs1 $fit
        dict set scores $vgs1 [score_of $score_command $fit]
        if {[catch {check_unseen $fit} message]} {
            dict set rejected $vgs1 [dict get $fit midpoint_worst]
            lappend messages [regsub {^MERCS-[0-9]+ } $message ""]
        } else {
            lappend passed $vgs1
        }
    }

    set chosen [choose $scores $passed]
    if {$chosen eq ""} {
        mercs::mercs_error 1068 [join $messages "; "]
    }
    set fit [dict get $fits $chosen]
    dict set fit score [dict get $scores $chosen]
    dict set fit scores $scores
    dict set fit rejected $rejected
    dict set fit score_by [expr {$score_command eq "" ? "midpoint" : "playback"}]
    return $fit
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

proc mercs::device::percent {fraction} {
    return [format %.2f [expr {100 * $fraction}]]
}

# The candidates of one fit as "VGS1 score" pairs, the chosen and the
# rejected ones marked.
proc mercs::device::candidate_text {fit} {
    set words [list]
    dict for {vgs1 score} [dict get $fit scores] {
        set word "[format %.2f $vgs1] V [format %.4g $score]"
        if {$vgs1 eq [dict get $fit vgs1]} {
            append word " (chosen)"
        } elseif {[dict exists $fit rejected $vgs1]} {
            append word " (midpoints [percent [dict get $fit rejected $vgs1]]%, past the bound)"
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
        iterations "" iterations - %d 1
        "ngspice CPU" s cpu - %.2f 1
    } {
        set row [list $label $unit]
        foreach type $types {
            set fit [dict get $fits $type]

            # the lowest grid VGS leaves no midpoint below VGS1, and a run's
            # CPU time can be missing
            if {![dict exists $fit $key] && [string match below_* $key]
                    || $key eq "cpu" && [dict exists $fit cpu] && [dict get $fit cpu] eq ""} {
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
        if {[dict exists $fit below_worst_point]} {
            lappend lines "$type worst midpoint below VGS1: [point_text [dict get $fit below_worst_point]]"
        }
    }

    # PLAYBACK
    # The classes that met the bounds at every table point; the others
    # stand on the pending list.
    if {[dict exists $mercs::playback::results $corner_name]} {
        lappend lines "" "Playback at every table point, the law's stage against the transistors' (worst errors, slew and load index):" ""
        lappend lines [format "%-24s %-22s %-5s %6s %24s %24s %24s" cell timing edge points current time voltage]
        dict for {class points} [dict get $mercs::playback::results $corner_name] {
            lassign $class cell timing edge
            set summary [mercs::playback::summary $points]
            set figures [list]
            foreach key {current time voltage} unit {% ps %VDD} {
                lappend figures [format "%+.2f %s (%s)" [dict get $summary $key error] $unit [join [dict get $summary $key point] ,]]
            }
            lappend lines [format "%-24s %-22s %-5s %6d %24s %24s %24s" [string map {_ASAP7_75t_R ""} $cell] \
                $timing $edge [dict get $summary count] {*}$figures]
        }
        if {[dict exists $mercs::playback::missed $corner_name]} {
            lappend lines "" "Left out, with their errors on signoff/pending:"
            foreach class [dict get $mercs::playback::missed $corner_name] {
                lappend lines "  [join $class " "]"
            }
        }
    }
    return "[join $lines \n]\n"
}

# PLOT
# Every second grid VGS from VDD down to VGS1, at nfin 4 and 9: the grid
# points of the fit's own sweep and the model's lines.

proc mercs::device::plot_script {corner_name fits filename} {
    variable vgs_step
    variable grid_tolerance
    set vdd [dict get [corner $corner_name] voltage]
    set blocks [list]
    set panels [list]
    foreach type [dict keys $fits] {
        set fit [dict get $fits $type]
        set params [dict get $fit params]
        set vgs1 [dict get $fit vgs1]
        set gate_values [list]
        for {set vgs $vdd} {$vgs >= $vgs1 - $grid_tolerance} {set vgs [expr {$vgs - 2 * $vgs_step}]} {
            lappend gate_values $vgs
        }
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
