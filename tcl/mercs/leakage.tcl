namespace eval mercs::leakage {
    variable entry_hold 1e-9            ;# after the last step of a state's entry
    variable entry_tmax 20e-12
    variable entry_points 20000         ;# timepoints at most, then the run stops short
    variable settle_time 300e-12        ;# the settled run, from the operating point
    variable settle_tmax 20e-12
    variable settle_points 3000
    variable abstol 1e-13               ;# A, against leakage currents of a few hundred pA
    variable window 100e-12             ;# the settling rule's span
    variable share 0.01                 ;# the most the supply current may change over it
    variable output_share 0.1           ;# an output within this share of VDD of its rail
}

# STATES
# Every level of the inputs with every stored value they can hold: one where
# preset, clear or an open latch force it, both elsewhere. The `when` of a
# state names every input and output.
proc mercs::leakage::states {cell} {
    set definition [dict get $::mercs::cells $cell]
    set ff [dict get $definition ff]
    if {$ff eq ""} {
        mercs::mercs_error 741 "$cell has no -ff or -latch group to hold a state"
    }
    set inputs [dict get $definition inputs]
    set count [llength $inputs]
    set states [list]
    set seen [dict create]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels [dict create]
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set levels [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        if {[mercs::forced $ff $levels]} {
            set stored_values [list [mercs::forced_level $cell $levels]]
        } else {
            set stored_values {0 1}
        }
        foreach stored $stored_values {
            set terms [lmap pin $inputs {expr {[dict get $levels $pin] ? $pin : "!$pin"}}]
            set outputs [dict create]
            foreach pin [dict get $definition outputs] {
                set value [mercs::output_level $cell $pin $levels $stored]
                dict set outputs $pin $value
                lappend terms [expr {$value ? $pin : "!$pin"}]
            }
            set when "([join $terms " * "])"
            if {[dict exists $seen $when]} {
                mercs::mercs_error 742 "$cell: two stored values give the same leakage condition $when"
            }
            dict set seen $when 1
            lappend states [dict create levels $levels stored $stored outputs $outputs when $when]
        }
    }
    return $states
}

# The input levels, in order, that enter each state from power-up with
# every input low: a forced state at once, the others through the clock as
# the table decks set a stored value.
proc mercs::leakage::plan {cell} {
    set ff [dict get $::mercs::cells $cell ff]
    set states [states $cell]
    set low [dict create]
    foreach pin [dict get $::mercs::cells $cell inputs] {
        dict set low $pin 0
    }
    set steps [list]
    foreach state $states {
        set levels [dict get $state levels]
        if {[mercs::forced $ff $levels]} {
            set entry [list $levels]
        } else {
            set entry [mercs::capture_steps $cell $levels [dict get $state stored]]
        }
        set kept [list]
        set current $low
        foreach step $entry {
            if {$step ne $current} {
                lappend kept $step
                set current $step
            }
        }
        lappend steps $kept
    }
    return [dict create states $states steps $steps]
}

# DECKS
# The entry run: the steps of one state, a settling time apart, held for
# entry_hold, at the clocked decks' tolerances; only its last picoseconds
# are written, every node with them.
proc mercs::leakage::write_entry {dir corner_name cell steps} {
    variable entry_hold
    variable entry_tmax
    variable entry_points
    set corner [dict get $::mercs::corners $corner_name]
    set header [dict get $::mercs::headers [dict get $corner header]]
    set inputs [dict get $::mercs::cells $cell inputs]
    set fast [mercs::deck::ramp_time [mercs::deck::setup_slew $header] $header]

    # STIMULUS
    set levels [dict create]
    set edges [dict create]
    foreach pin $inputs {
        dict set levels $pin 0
        dict set edges $pin {}
    }
    set time $mercs::deck::vdd_ramp
    foreach step $steps {
        set time [expr {$time + $mercs::deck::settle_min}]
        dict for {pin level} $step {
            if {$pin ni $inputs || $level ni {0 1}} {
                mercs::mercs_error 420 "leakage entry: a step sets '$pin' to '$level'"
            }
            if {[dict get $levels $pin] != $level} {
                dict lappend edges $pin [list [list $time 0] [dict get $levels $pin] $level $fast]
                dict set levels $pin $level
            }
        }
        set time [expr {$time + $fast}]
    }
    set stop [expr {$time + $entry_hold}]
    set sources [lmap pin $inputs {
        set name [string tolower $pin]
        format "v%s %s 0 %s" $name $name [mercs::deck::pwl 0 [dict get $edges $pin]]
    }]

    # FILES
    write_files $dir $cell leakage_entry.sp [list \
        @TITLE@ "$cell leakage state entry at $corner_name" \
        @MODELS@ [dict get $corner models] \
        @NETLIST@ cell.sp \
        @TEMP@ [dict get $corner temperature] \
        @ABSTOL@ [mercs::deck::number $mercs::deck::abstol] \
        @VDD@ [mercs::deck::number [dict get $corner voltage]] \
        @VDD_RAMP@ [mercs::deck::number $mercs::deck::vdd_ramp] \
        @SOURCES@ [join $sources \n] \
        @PORTS@ [mercs::deck::ports [dict get $::mercs::netlists $cell ports]] \
        @CELL@ $cell \
        @TSTOP@ [mercs::deck::number $stop] \
        @TSTART@ [mercs::deck::number [expr {$stop - $entry_tmax}]] \
        @TMAX@ [mercs::deck::number $entry_tmax] \
        @POINTS@ $entry_points \
        @TSTEP@ [mercs::deck::number $mercs::deck::tstep]]
    return [dict create dir $dir stop $stop]
}

# The node voltages at the end of an entry run that reached its stop: every
# node of the cell but the supplies, the inputs and the device models'
# internal nodes.
proc mercs::leakage::entry_nodes {filename cell stop} {
    set data [mercs::measure::read_data $filename]
    set last [lindex [dict get $data time] end]
    if {$last < $stop * (1 - 1e-6)} {
        mercs::mercs_error 543 "leakage entry [file tail $filename] stops at $last s, short of $stop s"
    }
    set skipped [list time vdd vss {*}[lmap pin [dict get $::mercs::cells $cell inputs] {string tolower $pin}]]
    set nodes [dict create]
    dict for {name values} $data {
        if {$name in $skipped || [string match *#* $name] || [string match {*(*} $name]} {
            continue
        }
        dict set nodes $name [lindex $values end]
    }
    foreach pin [dict get $::mercs::cells $cell outputs] {
        if {![dict exists $nodes [string tolower $pin]]} {
            mercs::mercs_error 544 "leakage entry [file tail $filename] has no voltage of $pin"
        }
    }
    return $nodes
}

# The settled run: the inputs at the state's levels, started from the
# operating point next to the entered state.
proc mercs::leakage::write_settle {dir corner_name cell state nodes} {
    variable settle_time
    variable settle_tmax
    variable settle_points
    variable abstol
    set corner [dict get $::mercs::corners $corner_name]
    set vdd [dict get $corner voltage]
    set sources [list]
    set vectors [list i(vvdd)]
    foreach pin [dict get $::mercs::cells $cell inputs] {
        set name [string tolower $pin]
        lappend sources "v$name $name 0 [expr {[dict get $state levels $pin] ? {{vdd}} : 0}]"
        lappend vectors i(v$name)
    }
    foreach pin [dict get $::mercs::cells $cell outputs] {
        lappend vectors v([string tolower $pin])
    }
    set nodesets [list]
    dict for {name value} $nodes {
        lappend nodesets ".nodeset v($name)=$value"
    }
    write_files $dir $cell leakage.sp [list \
        @TITLE@ "$cell leakage [dict get $state when] at $corner_name" \
        @MODELS@ [dict get $corner models] \
        @NETLIST@ cell.sp \
        @TEMP@ [dict get $corner temperature] \
        @ABSTOL@ [mercs::deck::number $abstol] \
        @VDD@ [mercs::deck::number $vdd] \
        @SOURCES@ [join $sources \n] \
        @PORTS@ [mercs::deck::ports [dict get $::mercs::netlists $cell ports]] \
        @CELL@ $cell \
        @NODESETS@ [join $nodesets \n] \
        @TSTOP@ [mercs::deck::number $settle_time] \
        @TMAX@ [mercs::deck::number $settle_tmax] \
        @POINTS@ $settle_points \
        @TSTEP@ [mercs::deck::number $mercs::deck::tstep] \
        @VECTORS@ [join $vectors " "]]
    return [dict create dir $dir end $settle_time vdd $vdd]
}

proc mercs::leakage::write_files {dir cell template fields} {
    mercs::deck::write_cell $dir $cell
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel [mercs::deck::fill $template $fields]
    close $channel
}

# MEASUREMENT
# The state's leakage is its operating point's: the current drawn from VDD,
# and the power that every source delivers, VDD and the inputs held high.
# The run from that point shows the state held: the supply current, as the
# charge drawn over a window over its span, may change by no more than
# `share` from the window before to the last, and each output sits at the
# state's rail at both ends. The step-to-step current is not compared,
# because it carries the integration's charge noise of some 3%.
proc mercs::leakage::measure {data end vdd state} {
    variable window
    variable share
    variable output_share
    set times [mercs::measure::column $data time]
    set supply [mercs::measure::column $data i(vvdd)]
    set when [dict get $state when]
    if {[lindex $times 0] != 0 || ![string is double -strict $end] || $end > [lindex $times end]
            || $end - 2 * $window < 0} {
        mercs::mercs_error 546 "leakage $when: the run does not start at its operating point or the windows ending at '$end' lie outside it"
    }

    # OPERATING POINT
    set current [expr {-[lindex $supply 0]}]
    if {!($current > 0)} {
        mercs::mercs_error 547 "leakage $when: supply current [format %.4g $current] A is not drawn from VDD"
    }
    set drawn $current
    dict for {pin level} [dict get $state levels] {
        if {$level} {
            set drawn [expr {$drawn - [lindex [mercs::measure::column $data i(v[string tolower $pin])] 0]}]
        }
    }

    # SETTLING
    set start [expr {$end - $window}]
    set last [expr {-[mercs::measure::integrate $times $supply $start $end] / $window}]
    set before [expr {-[mercs::measure::integrate $times $supply [expr {$start - $window}] $start] / $window}]
    if {!($last > 0)} {
        mercs::mercs_error 547 "leakage $when: supply current [format %.4g $last] A over the last window is not drawn from VDD"
    }
    set moved [expr {abs($last - $before) / $last}]
    if {$moved > $share} {
        mercs::mercs_error 548 "leakage $when: supply current changes by [format %.3g [expr {100.0 * $moved}]]% over the last 100 ps, not settled"
    }

    # OUTPUTS
    dict for {pin value} [dict get $state outputs] {
        set levels [mercs::measure::column $data v([string tolower $pin])]
        set rail [expr {$value ? $vdd : 0.0}]
        foreach level [list [lindex $levels 0] [mercs::measure::value_at $times $levels $end]] {
            if {abs($level - $rail) > $output_share * $vdd} {
                mercs::mercs_error 549 "leakage $when: $pin is at [format %.4g $level] V, not at its rail [format %.4g $rail] V"
            }
        }
    }
    return [dict create when $when current $current settled $last moved $moved power [expr {$vdd * $drawn}]]
}
