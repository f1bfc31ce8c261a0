# THRESHOLD DECK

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
