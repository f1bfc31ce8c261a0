# Writes reports/side_states.md from the results of a finished release
# characterisation (build/char/release/results.tcl).
# Usage: tclsh reports/side_states.tcl COMMAND

lassign $argv command
source [file join [file dirname [info script]] run_file.tcl]
set filename build/char/release/results.tcl
set saved [run_file "side states" $filename "make lib"]
if {[catch {dict get $saved results} results]} {
    error "side states report: $filename holds no results"
}

proc ps {value} {
    return [format %.1f [expr {$value * 1e12}]]
}

set commit [exec git rev-parse --short HEAD]
set lines [list \
    "# Side states" \
    "" \
    "Written by `tclsh reports/side_states.tcl` from the results of one run of `$command` at commit $commit. For every arc whose edge moves the output in more than one state of the other inputs, each state's delay at the four corners of the delay table (slew 5 and 320 ps, load 0.72 and 46.08 fF, in that order, in ps), and the group it falls in: states within 5% or 2 ps of their group's slowest at all four corners share a group and a \`when\`, and each group is characterised in its slowest state. Where an edge has more than one group, the table without \`when\` takes at each of the 49 grid points the tables of the group whose delay is largest there, and the line under the table counts the points each group gives it. The spread is the largest difference between the slowest and the fastest state at any of the four corners, in ps and as a share of the slowest state's delay at that corner, each taken at the corner where it is largest."]
foreach corner [lsort [dict keys $results]] {
    lappend lines "" "## $corner"
    foreach cell [lsort [dict keys [dict get $results $corner]]] {
        if {![dict exists $results $corner $cell sides]} {
            continue
        }
        dict for {arc pick} [dict get $results $corner $cell sides] {
            dict for {edge edge_pick} $pick {
                set delays [dict get $edge_pick delays]
                if {![llength $delays]} {
                    continue
                }
                set groups [dict get $edge_pick groups]
                set spread 0.0
                set share 0.0
                for {set point 0} {$point < 4} {incr point} {
                    set values [lmap {code values} $delays {lindex $values $point}]
                    set high [tcl::mathfunc::max {*}$values]
                    set low [tcl::mathfunc::min {*}$values]
                    set spread [expr {max($spread, $high - $low)}]
                    set share [expr {max($share, 100.0 * ($high - $low) / $high)}]
                }
                lappend lines "" "$cell $arc, $edge: [llength [dict get $edge_pick states]] states, [llength $groups] group[expr {[llength $groups] == 1 ? "" : "s"}], spread up to [ps $spread] ps and up to [format %.1f $share]% of the slowest" "" \
                    "| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |" \
                    "|---|---|---|---|---|---|"
                foreach {code values} $delays {
                    set group ""
                    set index 0
                    foreach members $groups {
                        incr index
                        foreach state $members {
                            set text ""
                            dict for {pin value} $state {
                                append text $pin$value
                            }
                            if {$text eq $code} {
                                set group [expr {$state eq [lindex $members 0] ? "$index, slowest" : $index}]
                            }
                        }
                    }
                    lappend lines "| $code | [join [lmap value $values {ps $value}] " | "] | $group |"
                }
                if {[llength $groups] > 1} {
                    set taken [concat {*}[dict get $edge_pick taken]]
                    set counts [list]
                    for {set index 0} {$index < [llength $groups]} {incr index} {
                        lappend counts "group [expr {$index + 1}] at [llength [lsearch -all -exact $taken $index]]"
                    }
                    lappend lines "" "The table without \`when\` takes [join $counts ", "] of the [llength $taken] points."
                }
            }
        }
    }
}
set channel [open reports/side_states.md w]
puts $channel [join $lines \n]
close $channel
