# The supply current of a held state after its clock edge, from a long
# transient, against the operating point the leakage runs take.
# Usage: bin/mercs bench/leakage_tail.tcl [REPORT.md]

source [file join [file dirname [info script]] .. chars setup.tcl]

set report [expr {[llength $argv] ? [lindex $argv 0] : "build/bench/leakage_tail.md"}]
set cell DFFHQNx1_ASAP7_75t_R
set corner_name tt_0p70v_25c
set when {(!CLK * D * !QN)}
set hold 100e-9
set times {2e-9 8e-9 20e-9 60e-9 100e-9}
set base build/bench/leakage_tail
file delete -force $base
mercs::char::load_netlists [list $cell]

# STATE
set plan [mercs::leakage::plan $cell]
set index [lsearch -exact [lmap state [dict get $plan states] {dict get $state when}] $when]
set state [lindex [dict get $plan states] $index]
set steps [lindex [dict get $plan steps] $index]

# LONG TRANSIENT
# The entry run held for 100 ns with a 1 ns maximum step, every point kept.
set mercs::leakage::entry_hold $hold
set mercs::leakage::entry_tmax 1e-9
set long [file join $base long]
set entry [mercs::leakage::write_entry $long $corner_name $cell $steps]
set text [mercs::kit::read_file [file join $long deck.sp]]
regsub -line {^tran (\S+) (\S+) \S+ (\S+) uic$} $text {tran \1 \2 0 \3 uic} text
regsub -line {^wrdata entry all$} $text {wrdata entry i(vvdd)} text
set channel [open [file join $long deck.sp] w]
puts -nonewline $channel $text
close $channel

# LEAKAGE RUNS
set mercs::leakage::entry_hold 1e-9
set mercs::leakage::entry_tmax 20e-12
set short [file join $base entry]
set short_entry [mercs::leakage::write_entry $short $corner_name $cell $steps]
set outcomes [mercs::pool::run [list $long $short] 2]
set nodes [mercs::leakage::entry_nodes [file join $short entry] $cell [dict get $short_entry stop]]
set settle [file join $base settle]
set run [mercs::leakage::write_settle $settle $corner_name $cell $state $nodes]
set outcomes [dict merge $outcomes [mercs::pool::run [list $settle] 1]]
dict for {dir outcome} $outcomes {
    if {[dict get $outcome status] ne "ok"} {
        error "$dir: [dict get $outcome reason]"
    }
}
set leakage [mercs::leakage::measure [mercs::measure::read_data [file join $settle leakage]] \
    [dict get $run end] [dict get $run vdd] $state]

# REPORT
set data [mercs::measure::read_data [file join $long entry]]
set samples [mercs::measure::column $data time]
set supply [mercs::measure::column $data i(vvdd)]
set edge [expr {[dict get $entry stop] - $hold}]
set lines [list "# Supply current of a held state after its clock edge" "" \
    "Made by \`bin/mercs bench/leakage_tail.tcl\`: $cell at $corner_name in $when, one transient from power-up through the state's steps held for 100 ns (1 ns maximum step), against the operating point of the leakage runs." "" \
    "| time after the last step (ns) | supply current (nA) | against the operating point |" "|---|---|---|"]
foreach time $times {
    set current [expr {-[mercs::measure::integrate $samples $supply [expr {$edge + $time - 100e-12}] [expr {$edge + $time}]] / 100e-12}]
    lappend lines [format "| %.0f | %.4f | %+.1f%% |" [expr {$time * 1e9}] [expr {$current * 1e9}] \
        [expr {100.0 * ($current / [dict get $leakage current] - 1)}]]
}
lappend lines "" [format "Operating point: %.4f nA; the settled run's last 100 ps: %.4f nA, changed by %.2f%% from the 100 ps before." \
    [expr {[dict get $leakage current] * 1e9}] [expr {[dict get $leakage settled] * 1e9}] [expr {100 * [dict get $leakage moved]}]]
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
