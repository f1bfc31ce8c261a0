# The CCS and receiver checks of the CI sample at the two new corners: each
# vector of a fixed point list replayed in ngspice against the NLDM tables,
# receiver capacitance against a second method, and one path off the grid
# timed by OpenSTA with ccs_ceff against ngspice.
# Usage: bin/mercs chars/ccs_checks.tcl [replay] [receiver] [sta]
# With no word every check runs; the libraries are read from build/lib/ci.

source [file join [file dirname [info script]] setup.tcl]

set checks [expr {[llength $argv] ? $argv : {replay receiver sta}}]
foreach check $checks {
    if {$check ni {replay receiver sta}} {
        error "ccs_checks: unknown check '$check'; give replay, receiver or sta"
    }
}
set cell DFFHQNx1_ASAP7_75t_R
set base build/checks
set jobs [mercs::pool::core_count]
proc library {corner} {
    return build/lib/ci/asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib
}

set failures [list]
foreach corner {ss_0p63v_125c ff_0p77v_125c} {
    if {"replay" in $checks
            && [catch {replay_ccs -cells $cell -dir $base/replay/$corner -jobs $jobs [library $corner]} message]} {
        lappend failures "replay at $corner: $message"
    }
    if {"receiver" in $checks && [catch {
            set rows [mercs::receiver::check_second_method [library $corner] $corner [list $cell] $base/receiver/$corner $jobs]
            set channel [open $base/receiver/$corner/receiver.txt w]
            puts $channel "cell pin capacitance library_fF_at_160ps second_method_fF error_pct library_fF_at_40ps difference_pct"
            foreach row $rows {
                lassign $row row_cell pin name library second percent slew_value slew_percent
                puts $channel [format "%s %s %s %.4f %.4f %+.2f %.4f %+.2f" $row_cell $pin $name \
                    [expr {$library * 1e15}] [expr {$second * 1e15}] $percent [expr {$slew_value * 1e15}] $slew_percent]
            }
            close $channel
        } message]} {
        lappend failures "receiver capacitance at $corner: $message"
    }
    if {"sta" in $checks
            && [catch {mercs::replay::sta_point [library $corner] $corner 250e-12 35e-15 $base/sta_point/$corner} message]} {
        lappend failures "OpenSTA point at $corner: $message"
    }
}

mercs::finish_checks ccs_checks $failures [join $checks ", "]
