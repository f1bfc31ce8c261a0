# The tables without `when` of every library in a folder against their
# `when` groups, at every grid point.
# Usage: bin/mercs chars/when_tables.tcl [LIB_DIR], by default build/lib/release.

set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/lib/release"}]
set libraries [lsort [glob -nocomplain -directory $folder *.lib]]
set failures [list]
if {![llength $libraries]} {
    lappend failures "no library in $folder"
}
set arcs 0
set points 0
foreach library $libraries {
    if {[catch {mercs::liberty::check_unconditional $library} result]} {
        lappend failures "[file tail $library]: $result"
        continue
    }
    incr arcs [dict get $result arcs]
    incr points [dict get $result points]
    foreach miss [dict get $result misses] {
        lappend failures "[file tail $library]: $miss"
    }
}
mercs::finish_checks when_tables $failures \
    "[llength $libraries] libraries, $arcs arcs with `when` groups, $points grid points:"
