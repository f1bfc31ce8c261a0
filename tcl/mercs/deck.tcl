namespace eval mercs::deck {
    variable vdd_ramp 200e-12
    variable window_lead 20e-12
    variable lead_holds 0.5             ;# the points' first edge waits this many holds, so that its step grid starts after 0
    variable settle_min 300e-12
    variable settle_slews 10
    variable coarse_hold 1e-9           ;# the power-up deck's coarse run
    variable state_hold 1e-9            ;# every hold of the state run
    variable hold_min 100e-12
    variable hold_factor 4
    variable hold_next_factor 2         ;# the hold is at least this times the next point's span
    variable tstep 0.1e-12
    variable setup_slew ""              ;# edges that set the state; empty: the template's first slew
    variable record_drains 0            ;# the unseen-point decks also record the stage's drain currents
    variable start saved                ;# saved: the points start from the state run's node voltages; power_up: each run sets the state

    # STEP CONTROL
    variable abstol 1e-9                ;# A, against load currents of tens of uA
    variable trtol 0.15                 ;# truncation error over its estimate
    variable tmax 40e-12                ;# outside the grids
    variable receiver_tmax 20e-12       ;# the receiver decks, outside their grid
    variable coarse_tmax 20e-12         ;# the power-up deck's coarse run, which has no grids
    variable state_tmax 40e-12          ;# the state run, which has no grids
    variable slew_divisor 13            ;# output grid spacing: output transition over this
    variable output_half_count 14       ;# output grid corners each side of the expected crossing
    variable input_grid_ramp 100e-12    ;# input ramps at least this long get an input grid
    variable input_divisor 100          ;# input grid spacing: the ramp over this
    variable input_half_count 12        ;# input grid corners each side of the input crossing
}

# Full ramp of a straight edge whose thresholded time, derated, is the slew.
proc mercs::deck::ramp_time {slew header} {
    set thresholds [dict get $header thresholds]
    set span [expr {([dict get $thresholds slew_upper_threshold_pct_rise]
                     - [dict get $thresholds slew_lower_threshold_pct_rise]) / 100.0}]
    return [expr {$slew / [dict get $header slew_derate] / $span}]
}

proc mercs::deck::fill {template fields} {
    set filename [file join $mercs::root decks $template]
    set text [mercs::kit::read_file $filename]
    set text [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        mercs::mercs_error 401 "deck template $template has no value for $missing"
    }
    return $text
}

proc mercs::deck::number {value} {
    return [format %.6g $value]
}

# A time as a constant plus a count of holds, written for the deck.
proc mercs::deck::time_expr {time} {
    lassign $time constant holds
    if {$holds == 0} {
        return [number $constant]
    }
    return "\{[number $constant]+$holds*hold\}"
}

# PWL text of one input: level at the start, then edges as {time from to ramp}.
# An input that starts high rises with VDD.
proc mercs::deck::pwl {start_level edges} {
    variable vdd_ramp
    set points [list 0 0]
    if {$start_level} {
        lappend points [number $vdd_ramp] "\{vdd\}"
    }
    foreach edge $edges {
        lassign $edge time from to ramp
        lassign $time constant holds
        set level(0) 0
        set level(1) "\{vdd\}"
        lappend points [time_expr $time] $level($from) \
            [time_expr [list [expr {$constant + $ramp}] $holds]] $level($to)
    }
    return "pwl([join $points " "])"
}

# The measured ramp, the set-up edges' ramp and the settling time before
# each measured edge: 300 ps or ten set-up slews.
proc mercs::deck::edge_times {corner_header slew fast_slew} {
    variable settle_min
    variable settle_slews
    return [list [ramp_time $slew $corner_header] [ramp_time $fast_slew $corner_header] \
        [expr {max($settle_slews * $fast_slew, $settle_min)}]]
}

# CLOCKED ARC
# The state is set by one active edge, the data inputs change while the clock
# is idle, and two measured edges follow: the first makes the output fall and
# the second makes it rise. Times are a constant plus a count of holds, the
# hold being adapted per load point inside the deck.

proc mercs::deck::clocked_timeline {corner_header slew fast_slew} {
    variable vdd_ramp
    variable window_lead
    lassign [edge_times $corner_header $slew $fast_slew] ramp fast settle
    set set_edge [expr {$vdd_ramp + $settle}]
    set first [expr {$set_edge + 3 * $fast + $settle}]
    set second [expr {$first + $ramp + 2 * $fast + $settle}]
    return [dict create ramp $ramp fast $fast settle $settle \
        set_edge [list $set_edge 0] \
        set_return [list [expr {$set_edge + $fast}] 1] \
        first_data [list [expr {$set_edge + 2 * $fast}] 1] \
        first [list $first 1] \
        first_return [list [expr {$first + $ramp}] 2] \
        second_data [list [expr {$first + $ramp + $fast}] 2] \
        second [list $second 2] \
        stop [list [expr {$second + $ramp}] 3] \
        start [list [expr {$first - $window_lead}] 1] \
        fall_check [list [expr {$first - $window_lead}] 1] \
        fall_end [list [expr {$first + $ramp}] 2] \
        rise_check [list [expr {$first + $ramp}] 2]]
}

# ASYNCHRONOUS PAIR
# Each measured edge has its own related pin and state. Where the state
# leaves the output free, setting steps put it at its starting rail first:
# a preset or clear pulse, or a clock edge or an open latch storing the
# value. The first edge's steps start at power-up; between the edges every
# input moves to the second edge's first step at once. Each step has a hold
# of its own, so that the output settles before the next, and the first
# edge waits at least one hold after power-up.

proc mercs::deck::async_timeline {corner_header slew fast_slew {first_steps 1} {second_steps 1}} {
    variable vdd_ramp
    variable window_lead
    lassign [edge_times $corner_header $slew $fast_slew] ramp fast settle
    set start [expr {$vdd_ramp + $settle}]
    set timeline [dict create ramp $ramp fast $fast settle $settle]
    for {set k 1} {$k < $first_steps} {incr k} {
        dict set timeline step1_$k [list [expr {$start + ($k - 1) * $fast}] [expr {$k - 1}]]
    }
    set first_holds [expr {max($first_steps - 1, 1)}]
    set first [expr {$start + $first_holds * $fast + $settle}]
    set change [expr {$first + $ramp}]
    set change_holds [expr {$first_holds + 1}]
    for {set k 1} {$k < $second_steps} {incr k} {
        dict set timeline step2_$k [list [expr {$change + $k * $fast}] [expr {$change_holds + $k}]]
    }
    set second_holds [expr {$change_holds + max($second_steps, 1)}]
    set second [expr {$change + max($second_steps, 1) * $fast + $settle}]
    return [dict merge $timeline [dict create \
        first [list $first $first_holds] \
        change [list $change $change_holds] \
        second [list $second $second_holds] \
        stop [list [expr {$second + $ramp}] [expr {$second_holds + 1}]] \
        start [list [expr {$first - $window_lead}] $first_holds] \
        fall_check [list [expr {$first - $window_lead}] $first_holds] \
        fall_end [list $change $change_holds] \
        rise_check [list [expr {$second - $settle}] $second_holds]]]
}

# fall and rise: the measured edges, each a dict of related pin, its levels
# before and after, the levels of every input before the edge, the setting
# steps (input levels, the last of them the edge's) and the output.
proc mercs::deck::async_stimulus {definition timeline fall rise} {
    set ramp [dict get $timeline ramp]
    set fast [dict get $timeline fast]
    set edges [dict create]
    foreach pin [dict get $definition inputs] {
        dict set edges $pin {}
        foreach edge [list $fall $rise] {
            foreach step [concat [list [dict get $edge levels]] [dict get $edge steps]] {
                if {![dict exists $step $pin]} {
                    mercs::mercs_error 410 "async deck: no level for input $pin"
                }
            }
        }
    }
    foreach edge [list $fall $rise] {
        set steps [dict get $edge steps]
        if {[llength $steps] && [lindex $steps end] ne [dict get $edge levels]} {
            mercs::mercs_error 413 "async deck: the setting steps of [dict get $edge pin] end at [lindex $steps end], not at [dict get $edge levels]"
        }
    }
    set move {{time step} {
        upvar 1 levels levels edges edges fast fast
        dict for {pin to} $step {
            if {[dict get $levels $pin] != $to} {
                dict lappend edges $pin [list $time [dict get $levels $pin] $to $fast]
                dict set levels $pin $to
            }
        }
    }}

    # FIRST EDGE
    set steps [dict get $fall steps]
    set levels [expr {[llength $steps] ? [lindex $steps 0] : [dict get $fall levels]}]
    set start $levels
    for {set k 1} {$k < [llength $steps]} {incr k} {
        apply $move [dict get $timeline step1_$k] [lindex $steps $k]
    }
    foreach edge [list $fall $rise] at {first second} {
        if {$edge eq $rise} {
            set steps [dict get $rise steps]
            apply $move [dict get $timeline change] [expr {[llength $steps] ? [lindex $steps 0] : [dict get $rise levels]}]
            for {set k 1} {$k < [llength $steps]} {incr k} {
                apply $move [dict get $timeline step2_$k] [lindex $steps $k]
            }
        }
        set pin [dict get $edge pin]
        if {[dict get $levels $pin] != [dict get $edge before]} {
            mercs::mercs_error 412 "async deck: $pin is not at [dict get $edge before] before its edge"
        }
        dict lappend edges $pin [list [dict get $timeline $at] [dict get $edge before] [dict get $edge after] $ramp]
        dict set levels $pin [dict get $edge after]
    }
    set stimulus [list]
    foreach pin [dict get $definition inputs] {
        lappend stimulus [list $pin [dict get $start $pin] [dict get $edges $pin]]
    }
    return $stimulus
}

proc mercs::deck::at {time hold} {
    lassign $time constant holds
    return [expr {$constant + $holds * $hold}]
}

# The stimulus of every input for one clocked deck, as pin, starting level
# and edges.
proc mercs::deck::clocked_stimulus {definition arc timeline preset first second} {
    set clock [dict get $arc from]
    set idle [expr {[dict get $arc type] eq "falling_edge" ? 1 : 0}]
    set active [expr {!$idle}]
    set ramp [dict get $timeline ramp]
    set fast [dict get $timeline fast]
    set stimulus [list]
    foreach pin [dict get $definition inputs] {
        if {$pin eq $clock} {
            set edges [list \
                [list [dict get $timeline set_edge] $idle $active $fast] \
                [list [dict get $timeline set_return] $active $idle $fast] \
                [list [dict get $timeline first] $idle $active $ramp] \
                [list [dict get $timeline first_return] $active $idle $fast] \
                [list [dict get $timeline second] $idle $active $ramp]]
            set start $idle
        } else {
            set start [dict get $preset $pin]
            set edges [list]
            set level $start
            foreach {state time} [list $first first_data $second second_data] {
                set next [dict get $state $pin]
                if {$next != $level} {
                    lappend edges [list [dict get $timeline $time] $level $next $fast]
                    set level $next
                }
            }
        }
        lappend stimulus [list $pin $start $edges]
    }
    return $stimulus
}

# Source lines of a stimulus from power-up.
proc mercs::deck::sources {stimulus} {
    set lines [list]
    foreach input $stimulus {
        lassign $input pin start edges
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 [pwl $start $edges]"
    }
    return [join $lines \n]
}

# STATE AND POINTS
# The edges before the stored window set the state and run once; the load
# points start from the node voltages at the window's start. An edge must lie
# before or after the start whatever the hold, so its holds may not be more
# than the start's before it, nor fewer after it. The points' times are
# counted from the start, lead_holds later, as shift_timeline counts them.

proc mercs::deck::split_stimulus {stimulus start} {
    variable lead_holds
    lassign $start start_constant start_holds
    set state [list]
    set points [list]
    foreach input $stimulus {
        lassign $input pin level edges
        set before [list]
        set after [list]
        foreach edge $edges {
            lassign $edge time from to ramp
            lassign $time constant holds
            if {$holds <= $start_holds && $constant + $ramp <= $start_constant} {
                lappend before $edge
                set level $to
            } elseif {$holds >= $start_holds && $constant >= $start_constant} {
                lappend after [list [list [expr {$constant - $start_constant}] \
                    [expr {$holds - $start_holds + $lead_holds}]] $from $to $ramp]
            } else {
                mercs::mercs_error 414 "deck: the edge of $pin at [number $constant] s and $holds holds does not lie on one side of the window's start"
            }
        }
        lappend state [list $pin [lindex $input 1] $before]
        lappend points [list $pin $level $after]
    }
    return [list $state $points]
}

# Every time of a timeline counted from its start, and put lead_holds later.
proc mercs::deck::shift_timeline {timeline} {
    variable lead_holds
    lassign [dict get $timeline start] start_constant start_holds
    set shifted [dict create]
    dict for {name value} $timeline {
        if {[llength $value] == 2} {
            lassign $value constant holds
            set value [list [expr {$constant - $start_constant}] [expr {$holds - $start_holds + $lead_holds}]]
        }
        dict set shifted $name $value
    }
    return $shifted
}

proc mercs::deck::ports {ports} {
    return [string tolower [join $ports " "]]
}

# Thresholds as voltages, for the deck's own step control.
proc mercs::deck::levels {header vdd} {
    set thresholds [dict get $header thresholds]
    set levels [dict create]
    dict for {name value} $thresholds {
        dict set levels $name [number [expr {$value / 100.0 * $vdd}]]
    }
    return $levels
}

proc mercs::deck::write_clocked {dir corner_name cell arc slew loads preset first second} {
    set header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
    set timeline [clocked_timeline $header $slew [setup_slew $header]]
    set stimulus [clocked_stimulus [dict get $mercs::cells $cell] $arc $timeline $preset $first $second]
    set input_edge [expr {[dict get $arc type] eq "falling_edge" ? "fall" : "rise"}]
    set edge [dict create input [dict get $arc from] input_edge $input_edge]
    return [write_deck $dir $corner_name $cell \
        "[dict get $arc name] [dict get $arc type]" $timeline $stimulus [list $edge $edge] [dict get $arc to] \
        $slew $loads]
}

# fall and rise as async_stimulus takes them, each with its arc's name.
proc mercs::deck::write_async {dir corner_name cell fall rise slew loads} {
    set header [dict get $mercs::headers [dict get $mercs::corners $corner_name header]]
    set timeline [async_timeline $header $slew [setup_slew $header] \
        [llength [dict get $fall steps]] [llength [dict get $rise steps]]]
    set stimulus [async_stimulus [dict get $mercs::cells $cell] $timeline $fall $rise]
    set edges [lmap edge [list $fall $rise] {
        dict create input [dict get $edge pin] \
            input_edge [expr {[dict get $edge after] ? "rise" : "fall"}]
    }]
    return [write_deck $dir $corner_name $cell \
        "[dict get $fall arc] fall then [dict get $rise arc] rise" $timeline $stimulus $edges \
        [dict get $fall output] $slew $loads]
}

# The slew of the edges that set the state.
proc mercs::deck::setup_slew {header} {
    variable setup_slew
    if {$setup_slew ne ""} {
        return $setup_slew
    }
    return [expr {[lindex [mercs::delay_template $header] 0 0] * [dict get $header time_scale]}]
}

# The gate nets of the output's stage, which the table decks record for the
# device model's playback; none where no stage is found, which the playback
# then reports.
proc mercs::deck::stage_gates {cell output} {
    if {[catch {mercs::stage::find [dict get $mercs::netlists $cell text] $cell $output} stage]} {
        return {}
    }
    return [lsort -unique [concat [dict get $stage nmos gates] [dict get $stage pmos gates]]]
}

# The drain-current vectors of the output stage's devices inside the cell
# instance, as OSDI gives them (@n.xdut.n11[ids]), by side.
proc mercs::deck::stage_drains {cell output} {
    set stage [mercs::stage::find [dict get $mercs::netlists $cell text] $cell $output]
    set drains [dict create]
    foreach side {nmos pmos} {
        dict set drains $side [lmap name [dict get $stage $side devices] {
            format "@%s.xdut.%s\[ids\]" [string tolower [string index $name 0]] [string tolower $name]
        }]
    }
    return $drains
}

# Writes a deck of two measured edges, the first making the output fall and
# the second making it rise; edges gives each one's related pin and edge.
proc mercs::deck::write_deck {dir corner_name cell title timeline stimulus edges output slew loads} {
    variable start
    set corner [dict get $mercs::corners $corner_name]
    set header [dict get $mercs::headers [dict get $corner header]]
    set vdd [dict get $corner voltage]
    set ramp [dict get $timeline ramp]
    foreach name {first second} edge $edges {
        set input_edge [dict get $edge input_edge]
        set crossing [expr {[dict get $header thresholds input_threshold_pct_$input_edge] / 100.0}]
        if {$input_edge eq "fall"} {
            set crossing [expr {1.0 - $crossing}]
        }
        lassign [dict get $timeline $name] constant holds
        dict set timeline ${name}_mid [list [expr {$constant + $crossing * $ramp}] $holds]
    }
    set drains [list]
    if {$mercs::deck::record_drains} {
        set drains [concat {*}[dict values [stage_drains $cell $output]]]
    }
    set gates [lmap net [stage_gates $cell $output] {string cat v(xdut. [string tolower $net] )}]
    write_cell $dir $cell

    set fields [dict create \
        @TITLE@ "$cell $title, slew [number $slew] s at $corner_name" \
        @MODELS@ [dict get $corner models] \
        @NETLIST@ cell.sp \
        @TEMP@ [dict get $corner temperature] \
        @VDD@ [number $vdd] \
        @ABSTOL@ [number $mercs::deck::abstol] \
        @TRTOL@ [number $mercs::deck::trtol] \
        @LOAD_FIRST@ [number [lindex $loads 0]] \
        @HOLD_FIRST@ [number $mercs::deck::coarse_hold] \
        @PORTS@ [ports [dict get $mercs::netlists $cell ports]] \
        @CELL@ $cell \
        @OUTPUT@ [string tolower $output] \
        @TSTEP@ [number $mercs::deck::tstep] \
        @TMAX@ [number $mercs::deck::tmax] \
        @TMAX_COARSE@ [number $mercs::deck::coarse_tmax] \
        @LOADS@ [join [lmap load $loads {number $load}] " "] \
        @HALF_COUNT@ $mercs::deck::output_half_count \
        @SLEW_DIVISOR@ $mercs::deck::slew_divisor \
        @HOLD_FACTOR@ $mercs::deck::hold_factor \
        @HOLD_NEXT_FACTOR@ $mercs::deck::hold_next_factor \
        @HOLD_MIN@ [number $mercs::deck::hold_min]]
    set levels [levels $header $vdd]
    foreach name {first second} edge $edges suffix {1 2} {
        set input_edge [dict get $edge input_edge]
        dict set fields @INPUT$suffix@ [string tolower [dict get $edge input]]
        dict set fields @INPUT_EDGE$suffix@ $input_edge
        dict set fields @IN_MID$suffix@ [dict get $levels input_threshold_pct_$input_edge]
    }
    foreach {field name} {@OUT_MID_FALL@ output_threshold_pct_fall @OUT_MID_RISE@ output_threshold_pct_rise
            @FALL_UPPER@ slew_upper_threshold_pct_fall @FALL_LOWER@ slew_lower_threshold_pct_fall
            @RISE_UPPER@ slew_upper_threshold_pct_rise @RISE_LOWER@ slew_lower_threshold_pct_rise} {
        dict set fields $field [dict get $levels $name]
    }

    switch -- $start {
        saved {
            set run [write_saved $dir $timeline $stimulus $edges $output $vdd $fields $gates $drains]
        }
        power_up {
            set run [write_power_up $dir $timeline $stimulus $edges $output $fields $gates $drains]
        }
        default {
            mercs::mercs_error 415 "deck: start '$start' is neither saved nor power_up"
        }
    }
    return [dict merge $run [dict create dir $dir loads [lmap load $loads {number $load}] timeline $timeline \
        slew $slew vdd $vdd edges $edges output $output]]
}

# SAVED STATES
# One state run from power-up saves the node voltages before each measured
# edge; every load point then runs each edge on its own circuit from its
# saved state, so that power-up, state setting and the clock's return are
# simulated once a deck.

proc mercs::deck::write_saved {dir timeline stimulus edges output vdd fields gates drains} {
    variable state_hold
    variable window_lead
    set output_vector v([string tolower $output])

    # STATE RUN
    set inputs [lsort -unique [lmap edge $edges {string cat v( [string tolower [dict get $edge input]] )}]]
    set state [dict merge $fields [dict create \
        @VDD_RAMP@ [number $mercs::deck::vdd_ramp] \
        @STATE_HOLD@ [number $state_hold] \
        @STATE_TMAX@ [number $mercs::deck::state_tmax] \
        @STATE_SOURCES@ [sources $stimulus] \
        @STATE_SAVES@ [join [concat $inputs [list $output_vector]] " "] \
        @STATE_STOP@ [number [at [dict get $timeline stop] $state_hold]] \
        @STATE_FIRST@ [number [at [dict get $timeline first] $state_hold]] \
        @STATE_SECOND@ [number [at [dict get $timeline second] $state_hold]]]]

    # EDGE CIRCUITS
    set timelines [dict create]
    set files [dict create]
    foreach edge_name {fall rise} name {first second} edge $edges circuit {2 1} \
            check {fall_check rise_check} end {fall_end stop} {
        lassign [dict get $timeline $name] constant holds
        set save [list [expr {$constant - $window_lead}] $holds]
        dict set state @[string toupper $edge_name]_SAVE@ [number [at $save $state_hold]]
        lassign [split_stimulus $stimulus $save] - edge_stimulus
        set shifted [shift_timeline [dict replace $timeline start $save]]
        set edge_timeline [dict create \
            $name [dict get $shifted $name] \
            ${name}_mid [dict get $shifted ${name}_mid] \
            $check [dict get $shifted start] \
            start [dict get $shifted start] \
            $end [dict get $shifted $end]]
        dict set timelines $edge_name $edge_timeline
        dict set files $edge_name ${edge_name}_%d

        set input [string tolower [dict get $edge input]]
        set vectors [concat [list v($input)] $gates $drains [list $output_vector i(vload)]]
        lassign [edge_grids $edge_timeline $name $edge_name [dict get $timeline ramp]] grid_lines input_grid output_grid
        set setup [concat \
            [list "let tstop = [number [lindex [dict get $edge_timeline $end] 0]] + [lindex [dict get $edge_timeline $end] 1] * hold"] \
            [stimulus_alters $edge_stimulus $vdd] $grid_lines]
        set upper [dict get $fields @[string toupper $edge_name]_UPPER@]
        set lower [dict get $fields @[string toupper $edge_name]_LOWER@]
        dict set state @[string toupper $edge_name]_RUN@ [fill edge_run.sp [list \
            @NAME@ [string toupper $edge_name] \
            @EDGE@ $edge_name \
            @CIRCUIT@ $circuit \
            @SETUP@ [join [lmap line $setup {string cat "      " $line}] \n] \
            @TSTEP@ [dict get $fields @TSTEP@] \
            @TMAX@ [dict get $fields @TMAX@] \
            @EDGE_CONST@ [number [lindex [dict get $edge_timeline $name] 0]] \
            @EDGE_HOLDS@ [lindex [dict get $edge_timeline $name] 1] \
            @INPUT@ $input \
            @IN_MID@ [dict get $fields @IN_MID[expr {$name eq "first" ? 1 : 2}]@] \
            @INPUT_EDGE@ [dict get $edge input_edge] \
            @OUTPUT@ [dict get $fields @OUTPUT@] \
            @OUT_MID@ [dict get $fields @OUT_MID_[string toupper $edge_name]@] \
            @START_LEVEL@ [expr {$edge_name eq "fall" ? $upper : $lower}] \
            @END_LEVEL@ [expr {$edge_name eq "fall" ? $lower : $upper}] \
            @HALF_COUNT@ [dict get $fields @HALF_COUNT@] \
            @SLEW_DIVISOR@ [dict get $fields @SLEW_DIVISOR@] \
            @VECTORS@ [join $vectors " "]]]

        set circuit_text [fill points.sp [dict merge $fields [dict create \
            @NAME@ $edge_name \
            @STATE_HOLD@ [number $state_hold] \
            @SOURCES@ [sources_at $edge_stimulus $state_hold $vdd] \
            @SAVES@ [join $vectors " "] \
            @INPUT_GRID@ $input_grid \
            @OUTPUT_GRID@ $output_grid \
            @STATE@ $edge_name.ic]]]
        write_text [file join $dir $edge_name.cir] $circuit_text
    }
    write_text [file join $dir deck.sp] [fill clocked.sp $state]
    return [dict create timelines $timelines files $files]
}

proc mercs::deck::write_text {filename text} {
    set channel [open $filename w]
    puts -nonewline $channel $text
    close $channel
}

# Source lines of a stimulus at one hold, in numbers, for circuits that the
# control block rewrites.
proc mercs::deck::sources_at {stimulus hold vdd} {
    set lines [list]
    foreach input $stimulus {
        lassign $input pin level edges
        set points [list 0 [expr {$level ? [number $vdd] : 0}]]
        foreach corner [corners $edges] {
            lassign $corner time value
            lappend points [number [at $time $hold]] [expr {$value ? [number $vdd] : 0}]
        }
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl([join $points " "])"
    }
    return [join $lines \n]
}

# Each edge as its two corners, a time and a level.
proc mercs::deck::corners {edges} {
    set corners [list]
    foreach edge $edges {
        lassign $edge time from to ramp
        lassign $time constant holds
        lappend corners [list $time $from] [list [list [expr {$constant + $ramp}] $holds] $to]
    }
    return $corners
}

# Control lines that rewrite each input's PWL from the vector hold.
proc mercs::deck::stimulus_alters {stimulus vdd} {
    set lines [list]
    foreach input $stimulus {
        lassign $input pin level edges
        set name [string tolower $pin]
        set points [list 0 [expr {$level ? [number $vdd] : 0}]]
        set index 0
        foreach corner [corners $edges] {
            lassign $corner time value
            lassign $time constant holds
            lappend lines "let corner_${name}_$index = [number $constant] + $holds * hold"
            lappend points "\$&corner_${name}_$index" [expr {$value ? [number $vdd] : 0}]
            incr index
        }
        lappend lines "alter @v$name\[pwl\] = \[ [join $points " "] \]"
    }
    return $lines
}

# The step grids of one edge's circuit: control lines that place them from
# the vectors hold, delay_EDGE and spacing_EDGE, and their first netlist
# lines, at the coarse hold with no expected delay.
proc mercs::deck::edge_grids {timeline name edge_name ramp} {
    variable input_grid_ramp
    variable input_divisor
    variable input_half_count
    variable output_half_count
    variable state_hold
    lassign [dict get $timeline ${name}_mid] constant holds
    set lines [list "let mid = [number $constant] + $holds * hold"]

    # OUTPUT
    set points [list 0 0]
    set netlist [list 0 0]
    set spacing [expr {$ramp / 10.0}]
    set mid [at [list $constant $holds] $state_hold]
    set index 0
    for {set k -$output_half_count} {$k <= $output_half_count} {incr k} {
        lappend lines "let grid_$index = mid + delay_$edge_name + $k * spacing_$edge_name"
        lappend points "\$&grid_$index" 0
        lappend netlist [number [expr {$mid + $k * $spacing}]] 0
        incr index
    }
    lappend lines "alter @vgridout\[pwl\] = \[ [join $points " "] \]"
    set output_grid "pwl([join $netlist " "])"

    # INPUT
    set input_grid ""
    if {$ramp >= $input_grid_ramp} {
        set spacing [expr {$ramp / $input_divisor}]
        set points [list 0 0]
        set netlist [list 0 0]
        set index 0
        for {set k -$input_half_count} {$k <= $input_half_count} {incr k} {
            set time [list [expr {$constant + $k * $spacing}] $holds]
            lappend lines "let input_grid_$index = [number [lindex $time 0]] + $holds * hold"
            lappend points "\$&input_grid_$index" 0
            lappend netlist [number [at $time $state_hold]] 0
            incr index
        }
        lappend lines "alter @vgridin\[pwl\] = \[ [join $points " "] \]"
        set input_grid "vgridin gridin 0 pwl([join $netlist " "])\nrgridin gridin 0 1k"
    }
    return [list $lines $input_grid $output_grid]
}

# POWER-UP START
# Every run sets the state from power-up, both edges in one run: the deck
# the saved states replaced, kept as their reference.

proc mercs::deck::write_power_up {dir timeline stimulus edges output fields gates drains} {
    set ramp [dict get $timeline ramp]
    set vectors [list]
    foreach edge $edges {
        set vector v([string tolower [dict get $edge input]])
        if {$vector ni $vectors} {
            lappend vectors $vector
        }
    }
    set vectors [concat $vectors $gates $drains]
    set saves [concat $vectors [list v([string tolower $output]) i(vload)]]
    lassign [dict get $timeline first_mid] first_mid_constant first_mid_holds
    lassign [dict get $timeline second_mid] second_mid_constant second_mid_holds
    set text [fill power_up.sp [dict merge $fields [dict create \
        @VDD_RAMP@ [number $mercs::deck::vdd_ramp] \
        @SPACING_FIRST@ [number [expr {$ramp / 10.0}]] \
        @SOURCES@ [sources $stimulus] \
        @SAVES@ ".save [join $saves " "]" \
        @INPUT_GRID@ [input_grid $timeline $ramp] \
        @OUTPUT_GRID@ [output_grid $timeline] \
        @VECTORS@ [join $vectors " "] \
        @STOP_CONST@ [number [lindex [dict get $timeline stop] 0]] \
        @STOP_HOLDS@ [lindex [dict get $timeline stop] 1] \
        @START_CONST@ [number [lindex [dict get $timeline start] 0]] \
        @START_HOLDS@ [lindex [dict get $timeline start] 1] \
        @FIRST_MID_CONST@ [number $first_mid_constant] \
        @FIRST_MID_HOLDS@ $first_mid_holds \
        @SECOND_MID_CONST@ [number $second_mid_constant] \
        @SECOND_MID_HOLDS@ $second_mid_holds \
        @FIRST_CONST@ [number [lindex [dict get $timeline first] 0]] \
        @FIRST_HOLDS@ [lindex [dict get $timeline first] 1] \
        @SECOND_CONST@ [number [lindex [dict get $timeline second] 0]] \
        @SECOND_HOLDS@ [lindex [dict get $timeline second] 1]]]]
    write_text [file join $dir deck.sp] $text
    return [dict create timelines [dict create fall $timeline rise $timeline] \
        files [dict create fall point_%d rise point_%d]]
}

# STEP GRIDS
# Corners of an idle PWL source at times written for the deck: a constant
# plus holds, an offset in deck parameters, and gridshift, which moves the
# whole grid past the coarse run's end.

proc mercs::deck::grid_corner {constant holds offset} {
    set time [number $constant]
    if {$holds != 0} {
        append time "+$holds*hold"
    }
    if {$offset ne ""} {
        append time "+$offset"
    }
    return "\{$time+gridshift\} 0"
}

# Around the input's threshold crossing of each measured edge, for ramps
# long enough that the switching inside the cell is slow.
proc mercs::deck::input_grid {timeline ramp} {
    variable input_grid_ramp
    variable input_divisor
    variable input_half_count
    if {$ramp < $input_grid_ramp} {
        return ""
    }
    set spacing [expr {$ramp / $input_divisor}]
    set corners [list]
    foreach name {first_mid second_mid} {
        lassign [dict get $timeline $name] constant holds
        for {set k -$input_half_count} {$k <= $input_half_count} {incr k} {
            lappend corners [grid_corner [expr {$constant + $k * $spacing}] $holds ""]
        }
    }
    return "vgridin gridin 0 pwl(0 0 [join $corners " "])\nrgridin gridin 0 1k"
}

# Around each expected output crossing, spaced by the expected transition.
proc mercs::deck::output_grid {timeline} {
    variable output_half_count
    set corners [list]
    foreach name {first_mid second_mid} edge {1 2} {
        lassign [dict get $timeline $name] constant holds
        for {set k -$output_half_count} {$k <= $output_half_count} {incr k} {
            set offset [expr {$k < 0 ? "delay$edge-[expr {-$k}]*spacing$edge" : "delay$edge+$k*spacing$edge"}]
            lappend corners [grid_corner $constant $holds $offset]
        }
    }
    return [join $corners " "]
}

# A run folder with the cell's netlist and its own .spiceinit.
proc mercs::deck::write_cell {dir cell {least_resistance ""}} {
    file mkdir $dir
    set text [dict get $mercs::netlists $cell text]
    if {$least_resistance ne ""} {
        set text [raise_resistors $text $least_resistance]
    }
    set channel [open [file join $dir cell.sp] w]
    puts $channel $text
    close $channel
    write_spiceinit $dir
}

# The netlist with every resistor below `least` ohm raised to it. The
# extraction joins nets with 1e-05 ohm resistors, whose current near VDD a
# double resolves to about 11 pA only, a tenth of a cold corner's leakage.
proc mercs::deck::raise_resistors {text least} {
    set lines [list]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^r} [lindex $words 0]] && [llength $words] == 4
                && [string is double -strict [lindex $words 3]] && [lindex $words 3] < $least} {
            set line [join [lreplace $words 3 3 [number $least]] " "]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc mercs::deck::write_spiceinit {dir} {
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ngbehavior=hsa"
    puts $channel "osdi $mercs::kit_osdi"
    close $channel
}

# RECEIVER CAPACITANCE
# Each input in turn rises and falls while the others hold the state its
# definition names. An idle source's corners bound the step to a twentieth
# of the ramp over each measured edge; elsewhere the step is the clocked
# decks' maximum. The grid leaves out the ramp's own ends, which are corners
# of the input's source already: two corners a rounding apart stall ngspice. Each pin's voltage is written beside its source current
# so that an edge can be split at the input threshold. The windows hold the
# times as the deck writes them, and the run goes on one fast ramp past the
# last window, so that no rounding puts a window's end outside the waveform.

proc mercs::deck::write_receiver {dir corner_name cell slew} {
    variable vdd_ramp
    variable settle_min
    variable tstep
    variable receiver_tmax
    set grid_count 20
    set corner [dict get $mercs::corners $corner_name]
    set header [dict get $mercs::headers [dict get $corner header]]
    set definition [dict get $mercs::cells $cell]
    set ramp [ramp_time $slew $header]
    set scale [dict get $header time_scale]
    set fast_slew [expr {[lindex [mercs::delay_template $header] 0 0] * $scale}]
    set fast [ramp_time $fast_slew $header]
    set settle [expr {max($settle_min, 10 * $slew)}]
    set inputs [dict get $definition inputs]

    # STIMULUS
    set levels [dict create]
    set edges [dict create]
    foreach pin $inputs {
        dict set levels $pin 0
        dict set edges $pin {}
    }
    set time [expr {$vdd_ramp + $settle}]
    set windows [list]
    set grid [list]
    foreach pin $inputs {
        dict for {other value} [dict get $definition pin_states $pin] {
            if {[dict get $levels $other] != $value} {
                dict lappend edges $other [list [list $time 0] [dict get $levels $other] $value $fast]
                dict set levels $other $value
            }
        }
        set time [expr {$time + $fast + $settle}]
        if {[dict get $levels $pin] == 1} {
            dict lappend edges $pin [list [list $time 0] 1 0 $fast]
            dict set levels $pin 0
            set time [expr {$time + $fast + $settle}]
        }
        foreach {from to edge} {0 1 rise 1 0 fall} {
            dict lappend edges $pin [list [list $time 0] $from $to $ramp]
            for {set k 1} {$k < $grid_count} {incr k} {
                lappend grid [number [expr {$time + $k * $ramp / $grid_count}]] 0
            }
            lappend windows [list $pin $edge [number $time] [number [expr {$time + $ramp + $settle}]]]
            set time [expr {$time + $ramp + $settle}]
        }
    }
    set sources [list]
    set vectors [list]
    foreach pin $inputs {
        set name [string tolower $pin]
        lappend sources "v$name $name 0 [pwl 0 [dict get $edges $pin]]"
        lappend vectors v($name) i(v$name)
    }

    # FILES
    write_cell $dir $cell
    set text [fill receiver.sp [list \
        @TITLE@ "$cell receiver capacitance, slew [number $slew] s at $corner_name" \
        @MODELS@ [dict get $corner models] \
        @NETLIST@ cell.sp \
        @TEMP@ [dict get $corner temperature] \
        @VDD@ [number [dict get $corner voltage]] \
        @VDD_RAMP@ [number $vdd_ramp] \
        @SOURCES@ [join $sources \n] \
        @PORTS@ [ports [dict get $mercs::netlists $cell ports]] \
        @CELL@ $cell \
        @TSTOP@ [number [expr {$time + $fast}]] \
        @TMAX@ [number [expr {max($ramp / $grid_count, $receiver_tmax)}]] \
        @GRID@ "vgrid grid 0 pwl(0 0 [join $grid " "])\nrgrid grid 0 1k" \
        @ABSTOL@ [number $mercs::deck::abstol] \
        @TSTEP@ [number $tstep] \
        @VECTORS@ [join $vectors " "]]]
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    return [dict create dir $dir windows $windows vdd [dict get $corner voltage] slew $slew ramp $ramp]
}
