# CAPACITANCE DECK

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
