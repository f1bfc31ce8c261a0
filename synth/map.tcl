# Maps designs/gated.v onto each release library with Yosys and checks
# that its gated flops take the clock gate, its latch the latch and its
# plain flop the clock itself.
# Usage: bin/mercs synth/map.tcl [LIBRARY_DIR], after make lib.

source [file join [file dirname [info script]] .. chars setup.tcl]

set dir [expr {[llength $argv] ? [lindex $argv 0] : "build/lib/release"}]
set failures [list]
foreach corner {tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c} {
    set library [file join $dir asap7sc7p5t_SEQ_RVT_${corner}_mercs.lib]
    if {[catch {mercs::synth::map $library build/synth/$corner} counts]} {
        lappend failures "$corner: $counts"
        continue
    }
    puts "yosys map at $corner: [join [lmap {type count} $counts {format "%s %d" $type $count}] ", "]"
}
mercs::finish_checks {yosys map} $failures
