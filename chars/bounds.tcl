# The early and late arrivals through DFFASRHQNx1's RESETN to QN, timed by
# OpenSTA on the release libraries, against direct ngspice runs of the
# fastest and slowest states, at tt_0p70v_25c and ss_0p63v_125c.
# Usage: bin/mercs chars/bounds.tcl, after make lib.

source [file join [file dirname [info script]] setup.tcl]

load_results -dir build/char/release
set failures [list]
foreach corner {tt_0p70v_25c ss_0p63v_125c} {
    set library build/lib/release/asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib
    if {[catch {mercs::replay::async_bounds $library $corner 10e-12 5.76e-15 build/checks/bounds/$corner} message]} {
        lappend failures "bounds at $corner: $message"
    }
}
mercs::finish_checks bounds $failures
