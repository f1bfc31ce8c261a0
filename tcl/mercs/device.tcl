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
    variable below_iterations 200       ;# of the continuation below VGS1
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

proc mercs::device::key {value} {
    return [format %.6f $value]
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
