# The release: every cell built so far at the five corners, with CCS and
# receiver capacitance.

source [file join [file dirname [info script]] setup.tcl]

set out [expr {[llength $argv] ? [lindex $argv 0] : "build/lib/release"}]
characterize -cells {DFFHQN* SDFHx1* DFFASRHQNx1* DHLx1* ICGx2*} -dir build/char/release -pending signoff/pending

foreach corner {tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c} {
    write_liberty -corner $corner -ccs $out/asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib
}
