# The release: every cell built so far at the five corners, with CCS and
# receiver capacitance, and the committed NLDM sample of DFFASRHQNx1, the
# cell whose arcs are written with `when` groups.
# Usage: bin/mercs chars/release.tcl [OUT] [-from_results]
# -from_results writes the libraries from build/char/release/results.tcl
# without simulating.

source [file join [file dirname [info script]] setup.tcl]

set from_results [expr {"-from_results" in $argv}]
set words [lmap word $argv {expr {$word eq "-from_results" ? [continue] : $word}}]
set out [expr {[llength $words] ? [lindex $words 0] : "build/lib/release"}]
if {$from_results} {
    load_results -dir build/char/release
} else {
    characterize -cells {DFFHQN* SDFHx1* DFFASRHQNx1* DHLx1* ICGx2*} -dir build/char/release -pending signoff/pending
}

foreach corner {tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c} {
    write_liberty -corner $corner -ccs $out/asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib
    write_liberty -corner $corner -cells DFFASRHQNx1_ASAP7_75t_R \
        $out/samples/asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib
}
