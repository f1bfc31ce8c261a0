# The CI sample: DFFHQNx1, DHLx1 and ICGx2 at the five corners, with CCS and receiver
# capacitance, and each corner's committed sample.
# Usage: bin/mercs chars/ci.tcl [OUT] [-from_results]
# -from_results writes the libraries from build/char/results.tcl without
# simulating.

source [file join [file dirname [info script]] setup.tcl]

set from_results [expr {"-from_results" in $argv}]
set words [lmap word $argv {expr {$word eq "-from_results" ? [continue] : $word}}]
set out [expr {[llength $words] ? [lindex $words 0] : "build/lib/ci"}]
if {$from_results} {
    load_results -dir build/char
} else {
    characterize -cells {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R} -dir build/char -pending signoff/pending
}

foreach corner {tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c} {
    write_liberty -corner $corner -ccs $out/asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib
    write_liberty -corner $corner -ccs -sample $out/samples/asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib
}
