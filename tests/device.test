source [file join [file dirname [info script]] setup.tcl]
source [file join $project tcl mercs device.tcl]
set mercs::device::jobs 2

set device_dir [file join $scratch device]

proc setup_corners {} {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $::fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    read_kit_header -name kit_ss [file join $::fixtures asap7sc7p5t_SEQ_RVT_SS_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
    define_corner nokit_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt \
        -models [file join $::cases nokit.pm]
}
setup_corners

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# The modified n-th power law written out, for synthetic data.
proc law {params nfin vgs vds} {
    lassign $params vt0w f lambda n b m k
    set vt0 [expr {$vt0w + double($f) / $nfin}]
    if {$vgs <= $vt0} {
        return 0.0
    }
    set idsat [expr {$nfin * $b * pow($vgs - $vt0, $n) * (1 + $lambda * $vds)}]
    set vdsat [expr {$k * pow($vgs - $vt0, $m)}]
    if {$vds >= $vdsat} {
        return $idsat
    }
    return [expr {$idsat * (2 - $vds / $vdsat) * $vds / $vdsat}]
}

# Grid points {nfin vgs vds id} of the law at VDD 0.7 V, as the sweep gives them.
proc synthetic {params {fins {1 4}}} {
    set points [list]
    foreach nfin $fins {
        for {set j 0} {$j <= 10} {incr j} {
            set vgs [expr {0.7 - $j * 0.05}]
            for {set i 0} {$i <= 28} {incr i} {
                set vds [expr {0.7 - $i * 0.025}]
                lappend points [list $nfin $vgs $vds [law $params $nfin $vgs $vds]]
            }
        }
    }
    return $points
}

proc without {points nfin vgs {vds ""}} {
    lmap point $points {
        lassign $point point_nfin point_vgs point_vds
        if {$point_nfin == $nfin && abs($point_vgs - $vgs) < 1e-9 && ($vds eq "" || abs($point_vds - $vds) < 1e-9)} {
            continue
        }
        set point
    }
}

proc replace_current {points nfin vgs vds id} {
    lmap point $points {
        lassign $point point_nfin point_vgs point_vds
        if {$point_nfin == $nfin && abs($point_vgs - $vgs) < 1e-9 && abs($point_vds - $vds) < 1e-9} {
            lset point 3 $id
        }
        set point
    }
}

# Vt0 of nfin 4 is 0.25 V. VDsat is 0.343 V at VGS 0.7 V and 0.258 V at 0.55 V,
# so both saturation VDS (0.7 and 0.525 V) lie in saturation and 0.05 V lies
# in the linear region.
set known {0.24 0.04 0.3 1.3 1e-4 0.7 0.6}

# GRID

test grid-1 {the grid steps down from VDD, to the floor exactly or just above it} -body {
    set result {}
    foreach vdd {0.70 0.699 0.63 0.77} {
        set grid [mercs::device::grid $vdd]
        lappend result [dict get $grid vgs_start] [dict get $grid vds_start] [dict get $grid vgs_count]
    }
    set result
} -result {0.2 0 11 0.249 0.024 10 0.23 0.005 9 0.22 0.02 12}

test grid-2 {the midpoints lie half a step inside the grid} -body {
    set grid [mercs::device::grid 0.63]
    dict filter $grid key mid_*
} -result {mid_vgs_start 0.255 mid_vgs_stop 0.605 mid_vds_start 0.0175 mid_vds_stop 0.6175}

# DECK ARGUMENTS

test deck-1 {an unknown type, corner or fin count is an error} -body {
    set dir [file join $device_dir arguments]
    list [error_of {mercs::device::write_sweep $dir tt_0p70v_25c nfet}] \
        [error_of {mercs::device::write_sweep $dir nokit_0p63v_25c nmos}] \
        [error_of {mercs::device::write_sweep $dir tt_0p70v_25c nmos {1 0}}] \
        [error_of {mercs::device::write_sweep $dir tt_0p70v_25c nmos {1 1.5}}] \
        [error_of {mercs::device::write_sweep $dir tt_0p70v_25c nmos {2 2}}]
} -match glob -result {{MERCS-1040 *} {MERCS-1041 *} {MERCS-1042 *'0'*} {MERCS-1042 *'1.5'*} {MERCS-1042 *repeat}}

test deck-2 {the pmos deck sweeps magnitudes: sources from the device's source, currents negated} -body {
    set run [mercs::device::write_sweep [file join $device_dir deck_pmos] tt_0p70v_25c pmos {1 9}]
    set text [mercs::kit::read_file [file join [dict get $run dir] deck.sp]]
    list [regexp -line {^vgs 0 g 0$} $text] [regexp -line {^vds 0 d 0$} $text] \
        [regexp -line {^n9 d9 g 0 0 pmos_rvt L=2e-08 nfin=9$} $text] \
        [regexp -line {^let id9 = -1\*i\(vm9\)$} $text] \
        [regexp -line {^dc vds 0 0.7 0.025 vgs 0.2 0.7 0.05$} $text] \
        [regexp -line {^dc vds 0.0125 0.6875 0.025 vgs 0.225 0.675 0.05$} $text] \
        [file exists [file join [dict get $run dir] .spiceinit]]
} -result {1 1 1 1 1 1 1}

# SWEEP FILES

test read-1 {a sweep file gives its points fin count by fin count} -body {
    set points [mercs::device::read_sweep [file join $cases device_sweep_good.dat]]
    list [llength $points] [lindex $points 0] [lindex $points 5] [lindex $points end]
} -result {18 {1 0.6 0.0 0.0} {1 0.65 0.05 2e-6} {2 0.7 0.05 4.5e-6}}

test read-2 {a missing sweep file is an error} -body {
    error_of {mercs::device::read_sweep [file join $cases device_sweep_none.dat]}
} -match glob -result {MERCS-1044 *missing}

test read-3 {a curve that lacks a VDS point is an error} -body {
    error_of {mercs::device::read_sweep [file join $cases device_sweep_short_curve.dat]}
} -result {MERCS-1049 sweep file device_sweep_short_curve.dat curve VGS 0.650000 V lacks VDS 0.025000 V}

test read-4 {a value that is not a number is an error} -body {
    error_of {mercs::device::read_sweep [file join $cases device_sweep_garbled.dat]}
} -result {MERCS-1047 sweep file device_sweep_garbled.dat line 6 holds 'nan'}

test read-5 {a VDS missing from every curve breaks the even step} -body {
    error_of {mercs::device::read_sweep [file join $cases device_sweep_uneven.dat]}
} -match glob -result {MERCS-1050 *steps VDS by 0.05 V after 0.025000 V, not by 0.025 V}

test read-6 {a drain voltage that is not the swept magnitude is an error} -body {
    error_of {mercs::device::read_sweep [file join $cases device_sweep_sign.dat]}
} -match glob -result {MERCS-1051 *|VDS| -0.025 V where the sweep is at 0.025 V}

test read-7 {a column that is not a drain current, and a short row, are errors} -body {
    list [error_of {mercs::device::read_sweep [file join $cases device_sweep_header.dat]}] \
        [error_of {mercs::device::read_sweep [file join $cases device_sweep_short_row.dat]}]
} -match glob -result {{MERCS-1045 *'iq2'*} {MERCS-1046 *line 5 has 4 values, not 5}}

test read-8 {a sweep file with a header and no rows is an error} -body {
    set filename [file join $device_dir empty.dat]
    file mkdir $device_dir
    set channel [open $filename w]
    puts $channel " v-sweep gate drain id1"
    close $channel
    error_of {mercs::device::read_sweep $filename}
} -match glob -result {MERCS-1048 *no points}

# EFFECTIVE THRESHOLD
# Central slopes: 5, 20, 25 and 15 per volt at 0.1 to 0.4 V. The steepest is
# at 0.3 V, where ID is 4, so the tangent meets the axis at 0.3 - 4/25 = 0.14 V.

test vte-1 {tangent intercept at the steepest point, which follows a less steep one} -body {
    format %.12g [mercs::device::effective_threshold {0 0.1 0.2 0.3 0.4 0.5} {0 0 1 4 6 7}]
} -result 0.14

test vte-2 {tangent intercept at the steepest point, which comes before a less steep one} -body {
    # slopes 15, 25, 15, 7.5: steepest at 0.2 V with ID 3, so 0.2 - 3/25
    format %.12g [mercs::device::effective_threshold {0 0.1 0.2 0.3 0.4 0.5} {0 0 3 5 6 6.5}]
} -result 0.08

test vte-3 {three points are enough, two are not} -body {
    list [mercs::device::effective_threshold {0.1 0.2 0.3} {0 1 2}] \
        [error_of {mercs::device::effective_threshold {0.1 0.2} {0 1}}]
} -match glob -result {0.1 {MERCS-1052 *fewer than 3}}

test vte-4 {unequal lists, a garbled value, a falling VGS, no rise and a far intercept are errors} -body {
    list [error_of {mercs::device::effective_threshold {0 0.1 0.2} {0 1}}] \
        [error_of {mercs::device::effective_threshold {0 0.1 0.2 0.3} {0 1 x 3}}] \
        [error_of {mercs::device::effective_threshold {0 0.2 0.1 0.3} {0 1 2 3}}] \
        [error_of {mercs::device::effective_threshold {0 0.1 0.2 0.3} {3 3 3 3}}] \
        [error_of {mercs::device::effective_threshold {0 0.1 0.2 0.3} {3 3.1 3.2 3.3}}]
} -match glob -result {{MERCS-1052 *} {MERCS-1053 *'x'} {MERCS-1053 *does not rise at 0.1 V} {MERCS-1054 *} {MERCS-1055 *}}

# START POINT
# The data are the law itself and the five points lie in the regions the
# extraction assumes, so with Vte at the medium device's Vt0 the extraction
# is exact: only rounding separates the result from the known parameters,
# and 1e-9 relative bounds it.

test extract-1 {the extraction recovers known parameters from the law's own data} -body {
    set start [mercs::device::start_point [synthetic $known] 0.7 0.25]
    lassign [dict get $start params] vt0w f lambda n b m k
    list $vt0w $f [expr {[relative $lambda 0.3] < 1e-9}] [expr {[relative $n 1.3] < 1e-9}] \
        [expr {[relative $b 1e-4] < 1e-9}] [expr {[relative $m 0.7] < 1e-9}] \
        [expr {[relative $k 0.6] < 1e-9}]
} -result {0.25 0.0 1 1 1 1 1}

test extract-2 {the extraction picks its five points of nfin 4} -body {
    set start [mercs::device::start_point [synthetic $known] 0.7 0.25]
    lmap point [dict get $start points] {
        lassign $point nfin vgs vds
        list $nfin [format %.3f $vgs] [format %.3f $vds]
    }
} -result {{4 0.700 0.700} {4 0.700 0.525} {4 0.550 0.700} {4 0.700 0.050} {4 0.550 0.050}}

test extract-3 {at VDD 0.63 V the VDS of each point is moved onto the grid} -body {
    set points [list]
    foreach vgs {0.63 0.48} {
        foreach vds {0.63 0.455 0.055} {
            lappend points [list 4 $vgs $vds [law $known 4 $vgs $vds]]
        }
    }
    set start [mercs::device::start_point $points 0.63 0.25]
    lmap point [dict get $start points] {format %.3f [lindex $point 2]}
} -result {0.630 0.455 0.630 0.055 0.055}

test extract-4 {a missing curve of the medium device is an error} -body {
    error_of {mercs::device::start_point [without [synthetic $known] 4 0.55] 0.7 0.25}
} -result {MERCS-1056 extraction needs nfin 4 at VGS 0.550000 V and VDS 0.700000 V, which the sweep lacks}

test extract-5 {a garbled current at an extraction point is an error} -body {
    error_of {mercs::device::start_point [replace_current [synthetic $known] 4 0.7 0.525 abc] 0.7 0.25}
} -match glob -result {MERCS-1057 *holds 'abc'}

test extract-6 {a current that falls with VDS in saturation gives no positive lambda0} -body {
    error_of {mercs::device::start_point [replace_current [synthetic $known] 4 0.7 0.525 1e-3] 0.7 0.25}
} -match glob -result {MERCS-1057 extraction gives lambda0 = -*}

test extract-7 {a Vte above the lower VGS is an error} -body {
    error_of {mercs::device::start_point [synthetic $known] 0.7 0.56}
} -match glob -result {MERCS-1057 extraction gives VGS - Vt0 at 0.550000 V = -0.01*}

test extract-8 {VDsat just below the second saturation VDS passes, just above it fails} -body {
    # K 0.9 puts VDsat at VGS 0.7 V at 0.515 V, K 0.93 at 0.532 V, against VDS 0.525 V
    set low [lreplace $known 6 6 0.9]
    set high [lreplace $known 6 6 0.93]
    set start [mercs::device::start_point [synthetic $low] 0.7 0.25]
    list [expr {[relative [lindex [dict get $start params] 6] 0.9] < 1e-9}] \
        [error_of {mercs::device::start_point [synthetic $high] 0.7 0.25}]
} -match glob -result {1 {MERCS-1058 *}}

# FIT POINTS
# Three curves of nfin 2 whose largest |ID| comes last, in the middle (a
# negative current) and first.

set curves {
    {2 0.6 0.0 1e-5} {2 0.6 0.025 2e-5} {2 0.6 0.05 6e-5}
    {2 0.65 0.0 1e-9} {2 0.65 0.025 -4e-5} {2 0.65 0.05 3e-5}
    {2 0.7 0.0 5e-5} {2 0.7 0.025 2e-5} {2 0.7 0.05 1e-5}
}

test points-1 {each point carries the largest |ID| of its curve} -body {
    lmap point [mercs::device::fit_points $curves 0.6] {lindex $point 4}
} -result {6e-5 6e-5 6e-5 4e-5 4e-5 4e-5 5e-5 5e-5 5e-5}

test points-2 {VGS1 on a curve keeps it, a millivolt above drops it} -body {
    list [llength [mercs::device::fit_points $curves 0.65]] [llength [mercs::device::fit_points $curves 0.651]]
} -result {6 3}

test points-3 {no point at VGS1, a garbled VGS1 and a curve without current are errors} -body {
    list [error_of {mercs::device::fit_points $curves 0.71}] [error_of {mercs::device::fit_points $curves 0.6x}] \
        [error_of {mercs::device::fit_points {{1 0.7 0 0} {1 0.7 0.025 0}} 0.6}]
} -match glob -result {{MERCS-1059 *} {MERCS-1059 *'0.6x'*} {MERCS-1060 *nfin 1, VGS 0.700000 V carries no current}}

# At {0.25 0 0.3 1.3 1e-4 0.7 0.6}, nfin 2, VGS 0.65 V and VDS 0.05 V:
# IDsat = 2e-4 * 0.4^1.3 = 60.77 uA, VDsat = 0.6 * 0.4^0.7 = 0.3159 V,
# ID = 60.77 * 1.015 * (2 - 0.1583) * 0.1583 = 17.98 uA, and the residual
# is (17.98 - 30) / 40 = -0.3005.
test points-4 {a fit residual against a hand calculation} -body {
    mercs::device::require_mercsnum
    set residuals [dict get [mercsnum::residuals {0.25 0 0.3 1.3 1e-4 0.7 0.6} \
        [mercs::device::fit_points $curves 0.6]] residuals]
    format %.4f [lindex $residuals 5]
} -result -0.3005

# MIDPOINT ERRORS
# One curve of nfin 1 at 0.675 V with two midpoints, whose errors are first
# and second of the curve's largest current (the one at 0.6875 V), and a
# second curve of nfin 3 whose one point lies 1% above the law.

set params {0.24 0.04 0.3 1.3 1e-4 0.7 0.6}

proc midpoints {first second} {
    set high [law $::params 1 0.675 0.6875]
    set low [law $::params 1 0.675 0.3875]
    set scale [expr {$high / (1 - $first)}]
    list [list 1 0.675 0.6875 $scale] \
        [list 1 0.675 0.3875 [expr {$low + $second * $scale}]] \
        [list 3 0.625 0.6875 [expr {[law $::params 3 0.625 0.6875] * 1.01}]]
}

test midpoint-1 {the worst midpoint comes second} -body {
    set result [mercs::device::midpoint_errors $params [midpoints 0.02 0.05]]
    list [format %.6f [dict get $result worst]] [lrange [dict get $result point] 0 2] \
        [format %.6f [dict get $result rms]] [dict get $result count]
} -result [list 0.050000 {1 0.675 0.3875} [format %.6f [expr {sqrt((0.02**2 + 0.05**2 + (0.01/1.01)**2) / 3)}]] 3]

test midpoint-2 {the worst midpoint comes first} -body {
    set result [mercs::device::midpoint_errors $params [midpoints 0.05 0.02]]
    list [format %.6f [dict get $result worst]] [lrange [dict get $result point] 0 2]
} -result {0.050000 {1 0.675 0.6875}}

test midpoint-3 {no midpoints, six parameters and a curve without current are errors} -body {
    list [error_of {mercs::device::midpoint_errors $params {}}] \
        [error_of {mercs::device::midpoint_errors [lrange $params 0 5] [midpoints 0 0]}] \
        [error_of {mercs::device::midpoint_errors $params {{1 0.2 0.1 0}}}]
} -match glob -result {{MERCS-1062 *} {MERCS-1061 *} {MERCS-1060 *}}

test model-1 {mercsnum's law equals the written law in cut-off, linear and saturation} -body {
    mercs::device::require_mercsnum
    set result {}
    foreach {nfin vgs vds} {3 0.25 0.5 3 0.6 0.05 3 0.6 0.6 1 0.7 0.2 9 0.45 0.3} {
        set model [mercsnum::nthpower $known $nfin $vgs $vds]
        set written [law $known $nfin $vgs $vds]
        lappend result [expr {$written == 0 ? $model == 0 : [relative $model $written] < 1e-12}]
    }
    set result
} -result {1 1 1 1 1}

# CAPACITANCE FROM A WRITTEN WAVEFORM
# The deck's drain rises over 50 to 150 ps and falls over 200 to 300 ps at
# 0.7 V; the written waveform replaces its run. Each gate source takes 70 nA
# per fin while the drain moves, on top of 1 nA of leakage, so Cgd = 70 nA *
# 100 ps / 0.7 V = 10 aF per fin; the bulk takes a fifth of that. Scale
# multiplies nfin 9's gate current.

proc capacitance_run {name {sense 1} {scale 1.0}} {
    set run [mercs::device::write_capacitance [file join $::device_dir $name] tt_0p70v_25c nmos]
    if {[dict get $run fins] ne {1 4 9} || $mercs::device::capacitance_hold != 50e-12
            || $mercs::device::capacitance_ramp != 100e-12} {
        error "the capacitance deck's timing is not the one this waveform is written for"
    }
    set channel [open [file join [dict get $run dir] capacitance] w]
    puts $channel "time v(d) i(vg1) i(vb1) i(vg4) i(vb4) i(vg9) i(vb9)"
    foreach {time slope} {0 0 50e-12 0 50e-12 1 150e-12 1 150e-12 0 200e-12 0 200e-12 -1 300e-12 -1 300e-12 0 350e-12 0} {
        set row [list $time 0]
        foreach nfin {1 4 9} {
            set gate [expr {$sense * $slope * 70e-9 * $nfin * ($nfin == 9 ? $scale : 1) + 1e-9}]
            lappend row $gate [expr {$sense * $slope * 14e-9 * $nfin + 1e-9}]
        }
        puts $channel $row
    }
    close $channel
    return $run
}

test capacitance-1 {Cgd and Cdb per fin from a written waveform, leakage cancelled} -body {
    set result [mercs::device::measure_capacitance [capacitance_run written]]
    list [format %.4e [dict get $result cgd]] [format %.4e [dict get $result cdb]] \
        [lmap {nfin ratio} [dict get $result cgd_ratio] {format %.6f $ratio}]
} -result {1.0000e-17 2.0000e-18 {1.000000 1.000000 1.000000}}

test capacitance-2 {a negative gate charge is an error} -body {
    error_of {mercs::device::measure_capacitance [capacitance_run negative -1]}
} -match glob -result {MERCS-1064 *not positive}

test capacitance-3 {per-fin Cgd 1.9% off passes, 2.1% off fails} -body {
    list [format %.4e [dict get [mercs::device::measure_capacitance [capacitance_run near 1 1.019]] cgd]] \
        [error_of {mercs::device::measure_capacitance [capacitance_run far 1 1.021]}]
} -match glob -result {1.0000e-17 {MERCS-1065 Cgd per fin at nfin 9 is 1.0210 *}}

test capacitance-4 {a missing waveform file is an error} -body {
    error_of {mercs::device::measure_capacitance [dict create dir [file join $device_dir none] vdd 0.7 \
        fins {1 4 9} up {50e-12 150e-12} down {200e-12 300e-12}]}
} -match glob -result {MERCS-0501 *}

# NGSPICE RUNS

test run-1 {a deck that ngspice cannot run is an error} -body {
    error_of {mercs::device::sweep nokit_0p70v_25c nmos [file join $device_dir nokit] {1}}
} -match glob -result {MERCS-1043 device run nokit failed: *}

test run-2 {one short sweep, about 0.1 CPU-s: nmos nfin 1 and 2 at tt_0p70v_25c} -body {
    set dir [file join $device_dir sweep_nmos]
    set sweeps [mercs::device::sweep tt_0p70v_25c nmos $dir {1 2}]
    set grid [dict get $sweeps grid]

    # the file's last row by hand: VGS = VDS = 0.7 V
    set lines [split [string trim [mercs::kit::read_file [file join $dir grid]]] \n]
    lassign [regexp -all -inline {\S+} [lindex $lines end]] - vgs vds id1 id2
    set top1 [lsearch -inline -exact $grid [list 1 0.7 0.7 [expr {double($id1)}]]]
    set top2 [lsearch -inline -exact $grid [list 2 0.7 0.7 [expr {double($id2)}]]]
    list [llength $grid] [llength [dict get $sweeps midpoints]] [expr {$top1 ne "" && $top2 ne ""}] \
        [expr {$id1 > 1e-5 && $id1 < 1e-4}] [format %.4f [expr {$id2 / $id1}]]
} -result {638 560 1 1 2.0000}

test run-3 {one short sweep, about 0.1 CPU-s: pmos nfin 1 gives positive magnitudes} -body {
    set sweeps [mercs::device::sweep tt_0p70v_25c pmos [file join $device_dir sweep_pmos] {1}]
    set top [lindex [dict get $sweeps grid] end]
    set mid [lindex [dict get $sweeps midpoints] end]
    list [lrange $top 0 2] [expr {[lindex $top 3] > 1e-5}] [lrange $mid 0 2] [expr {[lindex $mid 3] > 1e-5}]
} -result {{1 0.7 0.7} 1 {1 0.675 0.6875} 1}

# The kit's card gives cgdo 1.6e-10 F/m and no junction parameters, and one
# fin's gate width is 2 hfin + tfin = 70.5 nm at TT, so the off device's Cgd
# is 11.28 aF per fin and Cdb is nil.
test run-4 {capacitance at tt_0p70v_25c against its own integrated current and the model card} -body {
    set run [mercs::device::write_capacitance [file join $device_dir capacitance_nmos] tt_0p70v_25c nmos]
    mercs::device::run_decks [list [dict get $run dir]]
    set result [mercs::device::measure_capacitance $run]

    # trapezoids over the two ramps of the gate current of nfin 4, by hand
    set channel [open [file join [dict get $run dir] capacitance] r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    set column [lsearch -exact $names i(vg4)]
    set charge(up) 0.0
    set charge(down) 0.0
    set previous ""
    while {[gets $channel line] >= 0} {
        set row [regexp -all -inline {\S+} $line]
        if {$previous ne ""} {
            set time [lindex $row 0]
            set step [expr {0.5 * ([lindex $row $column] + [lindex $previous $column]) * ($time - [lindex $previous 0])}]
            foreach ramp {up down} {
                lassign [dict get $run $ramp] from to
                if {$time > $from + 1e-16 && $time <= $to + 1e-16} {
                    set charge($ramp) [expr {$charge($ramp) + $step}]
                }
            }
        }
        set previous $row
    }
    close $channel
    set by_hand [expr {($charge(up) - $charge(down)) / 2 / 0.7 / 4}]
    list [expr {[relative [dict get $result cgd] $by_hand] < 1e-6}] \
        [expr {[relative [dict get $result cgd] [expr {1.6e-10 * 70.5e-9}]] < 0.01}] \
        [expr {abs([dict get $result cdb]) < 0.01 * [dict get $result cgd]}] \
        [lmap {nfin ratio} [dict get $result cgd_ratio] {format %.6f $ratio}]
} -result {1 1 1 {1.000000 1.000000 1.000000}}

# WHOLE FIT
# The study of the model at tt_0p70v_25c found the worst midpoint error under
# 5% of its curve's largest current from VGS1 0.45 V (nmos) and 0.40 V (pmos).

test fit-1 {nmos at tt_0p70v_25c from VGS1 0.45 V: midpoints within 5%} -body {
    set result [mercs::device::fit tt_0p70v_25c nmos 0.45 [file join $device_dir fit_nmos]]
    list [expr {[dict get $result midpoint_worst] < 0.05}] [dict get $result midpoint_count] \
        [dict get $result fit_count] [expr {[dict get $result iterations] < 200}]
} -result {1 840 1044 1}

test fit-2 {pmos at tt_0p70v_25c from VGS1 0.40 V: midpoints within 5%} -body {
    set result [mercs::device::fit tt_0p70v_25c pmos 0.40 [file join $device_dir fit_pmos]]
    list [expr {[dict get $result midpoint_worst] < 0.05}] [dict get $result midpoint_count] \
        [dict get $result fit_count]
} -result {1 1008 1218}

test fit-3 {a VGS1 at VDD or a garbled one is an error} -body {
    list [error_of {mercs::device::fit tt_0p70v_25c nmos 0.7 [file join $device_dir fit_bad]}] \
        [error_of {mercs::device::fit tt_0p70v_25c nmos 0.4x [file join $device_dir fit_bad]}]
} -match glob -result {{MERCS-1059 *} {MERCS-1059 *}}

# UNSEEN POINTS
# A written fit whose worst midpoint lies at the bound, just inside it and
# just past it.

proc unseen {worst} {
    dict create corner tt_0p70v_25c type nmos vgs1 0.45 midpoint_worst $worst \
        midpoint_worst_point {9 0.475 0.1625 8.24e-5}
}

test unseen-1 {a worst midpoint error at or just inside 5% passes, just past it fails} -body {
    list [error_of {mercs::device::check_unseen [unseen 0.0499]}] \
        [error_of {mercs::device::check_unseen [unseen 0.05]}] \
        [error_of {mercs::device::check_unseen [unseen 0.0501]}]
} -result {{no error} {no error} {MERCS-1068 nmos at tt_0p70v_25c from VGS1 0.45 V: worst midpoint error 5.01% of its curve's largest current at nfin 9, VGS 0.475 V, VDS 0.1625 V, past the bound of 5%}}

test unseen-2 {a garbled or missing worst midpoint error is an error} -body {
    list [error_of {mercs::device::check_unseen [unseen nan]}] \
        [error_of {mercs::device::check_unseen [unseen 0.03x]}] \
        [error_of {mercs::device::check_unseen [dict remove [unseen 0.03] midpoint_worst]}]
} -match glob -result {{MERCS-1068 *'nan' is not a number} {MERCS-1068 *'0.03x' is not a number} {MERCS-1068 *holds no midpoint_worst*}}

# CANDIDATES

test choose-1 {the least score wins, whichever candidate carries it} -body {
    list [mercs::device::choose {0.4 2.0 0.45 1.0} {0.4 0.45}] \
        [mercs::device::choose {0.4 1.0 0.45 2.0} {0.4 0.45}] \
        [mercs::device::choose {0.4 2.0 0.45 1.0} {0.45 0.4}] \
        [mercs::device::choose {0.4 1.0 0.45 2.0} {0.45 0.4}]
} -result {0.45 0.4 0.45 0.4}

test choose-2 {a candidate that missed the bound is passed over; of equal scores the first stands; none passed is empty} -body {
    list [mercs::device::choose {0.4 0.5 0.45 1.0} {0.45}] \
        [mercs::device::choose {0.4 1.0 0.45 1.0} {0.4 0.45}] \
        [mercs::device::choose {0.4 1.0} {}] \
        [error_of {mercs::device::choose {0.4 1.0} {0.45}}]
} -match glob -result {0.45 0.4 {} {MERCS-1071 *0.45 V has no score}}

test candidates-1 {the corner's defaults, and given candidates sorted up} -body {
    list [mercs::device::candidates tt_0p70v_25c {}] [mercs::device::candidates ss_0p63v_125c {}] \
        [mercs::device::candidates tt_0p70v_25c {-vgs1 {pmos 0.40 nmos {0.50 0.40 0.45}}}] \
        [mercs::device::candidates ss_0p63v_125c {-candidates {nmos {0.43 0.38} pmos {0.33}}}]
} -result {{nmos 0.45 pmos 0.4} {nmos 0.38 pmos 0.33} {nmos {0.4 0.45 0.5} pmos 0.4} {nmos {0.38 0.43} pmos 0.33}}

test candidates-2 {both options, a missing or unknown type, a garbled, off-grid or repeated VGS1 and a corner without defaults are errors} -body {
    list [error_of {mercs::device::candidates tt_0p70v_25c {-vgs1 {nmos 0.45 pmos 0.4} -candidates {nmos 0.45 pmos 0.4}}}] \
        [error_of {mercs::device::candidates tt_0p70v_25c {-vgs1 {nmos 0.45}}}] \
        [error_of {mercs::device::candidates tt_0p70v_25c {-vgs1 {nmos 0.45 pmos 0.4 nfet 0.4}}}] \
        [error_of {mercs::device::candidates tt_0p70v_25c {-vgs1 {nmos 0.45 pmos}}}] \
        [error_of {mercs::device::candidates tt_0p70v_25c {-vgs1 {nmos 0.4x pmos 0.4}}}] \
        [error_of {mercs::device::candidates tt_0p70v_25c {-vgs1 {nmos 0.46 pmos 0.4}}}] \
        [error_of {mercs::device::candidates tt_0p70v_25c {-vgs1 {nmos {0.45 0.450} pmos 0.4}}}] \
        [error_of {mercs::device::candidates nokit_0p70v_25c {}}]
} -match glob -result {{MERCS-1070 *not both} {MERCS-1070 *no VGS1 for pmos} {MERCS-1070 *'nfet'*} {MERCS-1070 *not a list*} {MERCS-1059 *'0.4x'*} {MERCS-1059 *0.46 V is not a grid VGS*} {MERCS-1070 *0.450 V of nmos repeats} {MERCS-1070 *nokit_0p70v_25c has no default VGS1*}}

# FIT_DEVICE
# Real fits at tt_0p70v_25c, about 0.5 CPU-s each. The score command stands
# in for the playback: it returns the score its table gives each VGS1 and
# notes its arguments.

proc table_score {table corner type vgs1 fit} {
    lappend ::score_calls [list $corner $type $vgs1 [dict get $fit vgs1] [dict exists $fit params]]
    return [dict get $table $type $vgs1]
}

test fit_device-1 {the playback score picks the candidate, in both orders of score} -body {
    set mercs::devices [dict create]
    set ::score_calls {}
    set result {}
    foreach table {{nmos {0.45 1 0.5 2} pmos {0.4 0}} {nmos {0.45 2 0.5 1} pmos {0.4 0}}} {
        set fits [fit_device -corner tt_0p70v_25c -vgs1 {nmos {0.45 0.50} pmos 0.40} \
            -score [list table_score $table] -dir [file join $device_dir fit_device_score]]
        set nmos [dict get $fits nmos]
        lappend result [dict get $nmos vgs1] [dict get $nmos score] [dict get $nmos scores] \
            [dict get $nmos score_by] [dict get $fits pmos vgs1]
    }
    list $result [lrange $::score_calls 0 2] \
        [expr {[dict get $mercs::devices tt_0p70v_25c] eq $fits}]
} -result {{0.45 1.0 {0.45 1.0 0.5 2.0} playback 0.4 0.5 1.0 {0.45 2.0 0.5 1.0} playback 0.4} {{tt_0p70v_25c nmos 0.45 0.45 1} {tt_0p70v_25c nmos 0.5 0.5 1} {tt_0p70v_25c pmos 0.4 0.4 1}} 1}

test fit_device-2 {without a score command the least worst midpoint error wins among those within the bound} -body {
    set mercs::devices [dict create]
    set fits [fit_device -corner tt_0p70v_25c -candidates {nmos {0.40 0.45 0.50} pmos {0.35 0.40}} \
        -dir [file join $device_dir fit_device_midpoint]]
    set result {}
    foreach type {nmos pmos} {
        set fit [dict get $fits $type]
        set scores [dict get $fit scores]
        set least [lindex [lsort -real [dict values $scores]] 0]
        lappend result [dict get $fit vgs1] [dict get $fit score_by] [dict keys $scores] \
            [expr {[dict get $fit score] == [dict get $fit midpoint_worst] && [dict get $fit score] == $least}] \
            [dict keys [dict get $fit rejected]] \
            [expr {[dict get $fit rejected [lindex [dict keys $scores] 0]] > 0.05}]
    }
    set result
} -result {0.5 midpoint {0.4 0.45 0.5} 1 0.4 1 0.4 midpoint {0.35 0.4} 1 0.35 1}

test fit_device-3 {a better-scoring candidate past the bound is passed over} -body {
    set fits [fit_device -corner tt_0p70v_25c -vgs1 {nmos {0.35 0.45} pmos 0.40} \
        -score [list table_score {nmos {0.35 0 0.45 1} pmos {0.4 0}}] -dir [file join $device_dir fit_device_passed_over]]
    set nmos [dict get $fits nmos]
    list [dict get $nmos vgs1] [dict get $nmos scores] [format %.4f [dict get $nmos rejected 0.35]]
} -result {0.45 {0.35 0.0 0.45 1.0} 0.0905}

test fit_device-4 {a type past the bound fails, naming its point, and is not stored} -body {
    set mercs::devices [dict create tt_0p70v_25c {nmos old pmos old}]
    set message [error_of {fit_device -corner tt_0p70v_25c -vgs1 {nmos {0.30 0.35} pmos 0.40} \
        -dir [file join $device_dir fit_device_fails]}]
    list $message [dict exists $mercs::devices tt_0p70v_25c nmos] \
        [dict get $mercs::devices tt_0p70v_25c pmos vgs1]
} -result {{MERCS-1068 fit_device: nmos at tt_0p70v_25c from VGS1 0.3 V: worst midpoint error 16.92% of its curve's largest current at nfin 1, VGS 0.325 V, VDS 0.0625 V, past the bound of 5%; nmos at tt_0p70v_25c from VGS1 0.35 V: worst midpoint error 9.05% of its curve's largest current at nfin 1, VGS 0.375 V, VDS 0.1125 V, past the bound of 5%} 0 0.4}

test fit_device-5 {a missing or unknown corner, a stray argument, a bad job count and a missing or failing score command are errors} -body {
    list [error_of {fit_device}] [error_of {fit_device -corner nokit_0p63v_25c}] \
        [error_of {fit_device -corner tt_0p70v_25c extra}] \
        [error_of {fit_device -corner tt_0p70v_25c -jobs 0}] \
        [error_of {fit_device -corner tt_0p70v_25c -score no_such_score}] \
        [error_of {fit_device -corner tt_0p70v_25c -score {}}] \
        [error_of {fit_device -corner tt_0p70v_25c -score {table_score {nmos {0.45 x} pmos {0.4 0}}} \
            -dir [file join $device_dir fit_device_garbled]}] \
        [error_of {fit_device -corner tt_0p70v_25c -score {table_score {pmos {0.4 0}}} \
            -dir [file join $device_dir fit_device_garbled]}]
} -match glob -result {{MERCS-0104 fit_device: -corner is required*} {MERCS-1041 *} {MERCS-0103 *} {MERCS-0106 *} {MERCS-1071 *'no_such_score' does not exist} {MERCS-1071 *names no command} {MERCS-1071 *score of nmos at tt_0p70v_25c from VGS1 0.45 V is 'x', not a number} {MERCS-1071 *score of nmos * failed: *}}

# REPORT
# Cgd per fin by hand as in run-4: 1.6e-10 F/m times 70.5 nm is 11.28 aF.

proc report_row {text label} {
    foreach line [split $text \n] {
        if {[string match "$label *" $line] || $line eq $label} {
            return [lrange [regexp -all -inline {\S+} [string range $line 22 end]] end-1 end]
        }
    }
    return "no row $label"
}

test report-1 {report_device writes every figure of both stored fits and a plot beside the text} -body {
    set mercs::devices [dict create]
    set fits [fit_device -corner tt_0p70v_25c -dir [file join $device_dir report_fit]]
    set filename [file join $device_dir report device_tt.txt]
    file delete $filename [file rootname $filename].png
    set written [report_device -corner tt_0p70v_25c -out $filename]
    set text [mercs::kit::read_file $filename]
    set lines [split $text \n]

    # FIGURES
    set missing {}
    set rows {}
    foreach {label key index format scale} {
        Vt0w params 0 %.4f 1  f params 1 %.4g 1  lambda0 params 2 %.4f 1  n params 3 %.4f 1
        B params 4 %.4f 1e6  m params 5 %.4f 1  K params 6 %.4f 1  VGS1 vgs1 - %.2f 1
        score score - %.4g 1  Vte vte - %.4f 1  {Cgd per fin} cgd - %.3f 1e18
        {Cdb per fin} cdb - %.4g 1e18  {grid points} fit_count - %d 1  {grid rms error} fit_rms - %.2f 100
        {grid worst error} fit_worst - %.2f 100  {midpoints above VGS1} midpoint_count - %d 1
        {midpoint rms error} midpoint_rms - %.2f 100  {midpoint worst error} midpoint_worst - %.2f 100
        {midpoints below VGS1} below_count - %d 1  {below rms error} below_rms - %.2f 100
        {below worst error} below_worst - %.2f 100  iterations iterations - %d 1  {ngspice CPU} cpu - %.2f 1
    } {
        set expected {}
        foreach type {nmos pmos} {
            set value [dict get $fits $type $key]
            if {$index ne "-"} {
                set value [lindex $value $index]
            }
            lappend expected [format $format [expr {$format eq "%d" ? $value : $value * $scale}]]
        }
        if {[report_row $text $label] ne $expected} {
            lappend missing "$label: [report_row $text $label] against $expected"
        }
    }
    foreach type {nmos pmos} {
        set fit [dict get $fits $type]
        foreach {what key} {"grid point" fit_worst_point "midpoint above VGS1" midpoint_worst_point "midpoint below VGS1" below_worst_point} {
            set line "$type worst $what: [mercs::device::point_text [dict get $fit $key]]"
            if {$line ni $lines} {
                lappend missing $line
            }
        }
        if {![string match "$type VGS1 candidates, scored by midpoint: [format %.2f [dict get $fit vgs1]] V [format %.4g [dict get $fit score]] (chosen)" \
                [lsearch -inline -glob $lines "$type VGS1 candidates*"]]} {
            lappend missing "$type candidates"
        }
    }

    # PLOT
    set plot [lindex $written 1]
    set channel [open $plot rb]
    set signature [read $channel 4]
    close $channel
    list [lindex $lines 0] $missing [report_row $text "Cgd per fin"] [report_row $text VGS1] \
        [expr {$plot eq "[file rootname $filename].png"}] [expr {[file size $plot] > 1000}] \
        [string range $signature 1 3]
} -result {{Device fit at tt_0p70v_25c (VDD 0.70 V, 25 C, 7nm_TT.pm)} {} {11.280 11.280} {0.45 0.40} 1 1 PNG}

test report-2 {a missing corner or fit, a fit without a figure, a missing or .png -out, a lost sweep and one without nfin 4 are errors} -body {
    set mercs::devices [dict create]
    set filename [file join $device_dir report device_none.txt]
    set result [list [error_of {report_device -corner nokit_0p63v_25c -out $filename}] \
        [error_of {report_device -corner ss_0p63v_125c -out $filename}] \
        [error_of {report_device -corner tt_0p70v_25c}]]
    set fits [fit_device -corner tt_0p70v_25c -dir [file join $device_dir report_lost]]
    lappend result [error_of {report_device -corner tt_0p70v_25c -out [file join $device_dir report device.png]}]
    dict set mercs::devices tt_0p70v_25c pmos [dict remove [dict get $fits pmos] vte]
    lappend result [error_of {report_device -corner tt_0p70v_25c -out $filename}]
    dict set mercs::devices tt_0p70v_25c pmos [dict get $fits pmos]
    dict set mercs::devices tt_0p70v_25c nmos dir [file join $device_dir report_none]
    lappend result [error_of {report_device -corner tt_0p70v_25c -out $filename}]
    set short [file join $device_dir report_short]
    mercs::device::sweep tt_0p70v_25c nmos [file join $short sweep] {1 2}
    dict set mercs::devices tt_0p70v_25c nmos dir $short
    lappend result [error_of {report_device -corner tt_0p70v_25c -out $filename}]
} -match glob -result {{MERCS-1041 *} {MERCS-1069 report_device: no nmos fit at ss_0p63v_125c*} {MERCS-0104 report_device: -out is required*} {MERCS-1073 *overwritten by its own plot} {MERCS-1069 report_device: the pmos fit at tt_0p70v_25c holds no vte} {MERCS-1044 *missing} {MERCS-1072 report_device: the sweep of nmos holds no nfin 4 curve at VGS 0.700000 V}}

# Stand-ins for gnuplot: one that fails and one that writes nothing.
proc tool_folder {name body} {
    set folder [file join $::device_dir tools_$name]
    file mkdir $folder
    set filename [file join $folder gnuplot]
    set channel [open $filename w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $filename -permissions 0755
    return $folder
}

test report-3 {without gnuplot, or with one that fails or writes no plot, the report is an error, not a skip} -body {
    set mercs::devices [dict create]
    fit_device -corner tt_0p70v_25c -dir [file join $device_dir report_gnuplot]
    set saved $::env(PATH)
    set result {}
    foreach folder [list [file join $device_dir no_tools] [tool_folder fails "echo broken >&2\nexit 1"] \
            [tool_folder silent "while read -r line; do :; done"]] {
        set ::env(PATH) $folder
        unset -nocomplain ::auto_execs(gnuplot)
        lappend result [error_of {report_device -corner tt_0p70v_25c -out [file join $device_dir report device_no_plot.txt]}]
    }
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs(gnuplot)
    set result
} -match glob -result {{MERCS-1072 report_device: gnuplot is not installed} {MERCS-1072 report_device: gnuplot failed on *device_no_plot.png: broken*} {MERCS-1072 report_device: gnuplot wrote no *device_no_plot.png}}

# IDSAT BY NFIN
# The first fits nmos at tt_0p70v_25c. The second scores the parameters of
# that fit, rounded, on a fresh sweep, so that the midpoint check itself
# judges the law without the solver.

test device-nfin-1 {nmos at tt_0p70v_25c from VGS1 0.45 V: worst midpoint error under 5%} -body {
    set fit [mercs::device::fit tt_0p70v_25c nmos 0.45 [file join $device_dir nfin_fit]]
    set worst [dict get $fit midpoint_worst]
    expr {$worst < 0.05 ? "under 5%" : "[format %.2f [expr {100 * $worst}]]% at [dict get $fit midpoint_worst_point]"}
} -result {under 5%}

test device-nfin-2 {the law at fixed parameters against a fresh nmos sweep: worst midpoint error above 0.45 V under 5%} -body {
    set sweeps [mercs::device::sweep tt_0p70v_25c nmos [file join $device_dir nfin_sweep]]
    set inside [lmap point [dict get $sweeps midpoints] {
        expr {[lindex $point 1] > 0.45 ? $point : [continue]}
    }]
    set errors [mercs::device::midpoint_errors {0.3510 0 0.4063 1.0863 8.8846e-5 0.5393 0.5877} $inside]
    set worst [dict get $errors worst]
    list [dict get $errors count] \
        [expr {$worst < 0.05 ? "under 5%" : "[format %.2f [expr {100 * $worst}]]% at [dict get $errors point]"}]
} -result {840 {under 5%}}

cleanupTests
