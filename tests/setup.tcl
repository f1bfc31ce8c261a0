package require tcltest 2
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set project [file dirname $test_dir]
lappend auto_path [file join $project tcl]
package require mercs
namespace import mercs::*

set fixtures [file join $test_dir fixtures]
set cases [file join $test_dir cases]
set scratch [file join $project build tests]
file mkdir $scratch

# the message of an error, or "no error"
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}
