# SWEEP DECK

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
