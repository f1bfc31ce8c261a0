# The device model at each named corner: the n-th power law fitted to both
# device types, and its playback at every table point of the cells
# characterised into CHAR_DIR. A class that misses the bounds is left out
# of the report and added to the pending list with its worst errors.
# Usage: bin/mercs chars/device.tcl CHAR_DIR REPORT_DIR CORNER...

source [file join [file dirname [info script]] setup.tcl]

lassign $argv char_dir report_dir
set corner_names [lrange $argv 2 end]
if {![llength $corner_names]} {
    error "usage: bin/mercs chars/device.tcl CHAR_DIR REPORT_DIR CORNER..."
}
load_results -dir $char_dir
mercs::char::load_netlists [dict keys [dict get $mercs::results [lindex $corner_names 0]]]
set jobs [mercs::pool::core_count]

# VGS1 SCORE
# Section 2.5.2 scores each candidate VGS1 by how well the circuit model
# then works: here the worst peak-current error of the playback of
# DFFHQNx2's output stage, a cell in no other study, at 40 ps and three
# loads, both edges, the other device type at its first VGS1.
set scorer DFFHQNx2_ASAP7_75t_R
define_cell $scorer -pins {CLK D QN} -clock CLK \
    -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
define_arc $scorer -from CLK -to QN -type rising_edge
mercs::char::load_netlists [list $scorer]

proc record_scorer {corner} {
    global scorer jobs
    lassign [mercs::char::grid $corner] slews loads
    set arc [mercs::char::arc_named $scorer CLK-QN]
    set items [list]
    dict for {edge states} [mercs::char::edge_state_lists $scorer $arc] {
        lappend items [mercs::char::item $arc $edge [lindex $states 0]]
    }
    set runs [mercs::char::pair_runs $corner $scorer $items [file join build device_score $corner] \
        $slews 3 [list [lindex $loads 0] [lindex $loads 3] [lindex $loads end]] {CLK-QN 1}]
    set outcomes [mercs::pool::run [dict keys $runs] $jobs "score run "]
    set header [dict get $mercs::headers [dict get $mercs::corners $corner header]]
    set points [list]
    dict for {dir run} $runs {
        if {[dict get $outcomes $dir status] ne "ok"} {
            error "VGS1 score run $dir failed: [dict get $outcomes $dir reason]"
        }
        set tables [mercs::char::measure_clocked $run $header]
        foreach edge {fall rise} {
            foreach point [dict get $tables recorded_$edge] {
                lappend points [dict merge $point [dict create edge $edge]]
            }
        }
    }
    return $points
}

proc score_vgs1 {corner type vgs1 fit} {
    global scorer baseline score_points jobs
    set params [dict replace $baseline $type $fit]
    set stage [mercs::stage::find [dict get $mercs::netlists $scorer text] $scorer QN]
    set vdd [dict get $mercs::corners $corner voltage]
    set runs [dict create]
    set index 0
    foreach point $score_points {
        set dir [file join build device_score $corner $type [format %.2f $vgs1] point_[incr index]]
        set reference [mercs::playback::write_point $dir $corner $scorer $stage \
            [mercs::measure::read_data [dict get $point file]] $point $params]
        dict set runs $dir [list [dict get $point edge] $reference]
    }
    set outcomes [mercs::pool::run [dict keys $runs] $jobs "score "]
    set worst 0.0
    dict for {dir run} $runs {
        if {[dict get $outcomes $dir status] ne "ok"} {
            error "VGS1 score playback $dir failed: [dict get $outcomes $dir reason]"
        }
        set result [mercs::playback::compare [mercs::measure::read_data [file join $dir playback]] $vdd {*}$run]
        set worst [expr {max($worst, abs([dict get $result current_error]))}]
    }
    return $worst
}

set rows [list]
foreach corner $corner_names {
    set baseline [fit_device -corner $corner -jobs $jobs]
    set score_points [record_scorer $corner]
    set candidates [dict create]
    foreach type {nmos pmos} {
        set first [dict get $baseline $type vgs1]
        dict set candidates $type [lmap step {0 1 2} {format %.2f [expr {$first + 0.05 * $step}]}]
    }
    fit_device -corner $corner -candidates $candidates -score score_vgs1 -jobs $jobs
    set classes [mercs::playback::table $corner build/playback $jobs]
    dict for {class points} $classes {
        set summary [mercs::playback::summary $points]
        dict set mercs::playback::results $corner $class $points
        if {[dict get $summary pass]} {
            continue
        }
        lassign $class cell timing edge
        set text "[dict get $summary passed] of [dict get $summary count] points within the bounds"
        if {[dict get $summary failed_runs]} {
            append text ", [dict get $summary failed_runs] runs failed, first: [dict get $summary first_failure]"
        }
        foreach key {current time voltage} unit {% " ps" "% of VDD"} {
            lassign [dict get $summary $key point] slew load
            append text [format "; %s %+.2f%s (slew %s, load %s)" $key [dict get $summary $key error] $unit $slew $load]
        }
        lappend rows [list "playback:$cell/$timing/$edge/$corner" $text]
        dict unset mercs::playback::results $corner $class
        dict lappend mercs::playback::missed $corner $class
    }
    set files [report_device -corner $corner -out [file join build reports device_$corner.txt]]
    file mkdir $report_dir
    set text [mercs::kit::read_file [lindex $files 0]]
    set commit [expr {[catch {exec git rev-parse --short HEAD} hash] ? "unknown" : $hash}]
    set channel [open [file join $report_dir device_$corner.txt] w]
    puts -nonewline $channel "Written by `bin/mercs chars/device.tcl $argv` at commit $commit, from the tables in $char_dir.\n\n$text"
    close $channel
    puts "device model at $corner: [file join $report_dir device_$corner.txt], [lindex $files 1]"
}
mercs::char::add_pending signoff/pending $rows
foreach row $rows {
    puts "left out of the report: [lindex $row 0]  [lindex $row 1]"
}
