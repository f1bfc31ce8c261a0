namespace eval mercs::playback {
    variable peak_fraction 0.99         ;# the peak's time is the middle of |i| at or above this share of it
    variable step_count 1000            ;# the maximum step is at most the span over this
    variable same_time 1e-15            ;# s, in matching the spans of the gate waveforms
    variable settle 50e-12              ;# the run starts this long before the waveforms

    # SPECIFICATION BOUNDS
    variable current_share 0.05         ;# of copy A's peak
    variable time_share 0.05            ;# of copy A's time from the reference
    variable time_floor 2e-12
    variable voltage_share 0.05         ;# of VDD

    variable results [dict create]      ;# corner, then class, to its points
    variable missed [dict create]       ;# corner to the classes left out of the report
}

# NUMBERS

proc mercs::playback::finite {value} {
    return [mercs::device::finite $value]
}

# Nine digits keep the law in a deck within about 1e-8 of the fit's.
proc mercs::playback::number {value} {
    return [format %.9g $value]
}

# PEAK
# Returns {peak time start end}: the signed current of largest magnitude
# (the first of equal samples) and the middle of the interval around it
# where |i| stays at or above 99% of the peak, its ends interpolated
# linearly. A record whose first or last sample is still in that interval
# does not hold the whole peak.

proc mercs::playback::peak {times currents} {
    variable peak_fraction
    set count [llength $times]
    if {!$count && ![llength $currents]} {
        mercs::mercs_error 1070 "peak: no samples"
    }
    if {$count != [llength $currents]} {
        mercs::mercs_error 1071 "peak: $count times and [llength $currents] currents"
    }
    foreach time $times current $currents {
        if {![finite $time] || ![finite $current]} {
            mercs::mercs_error 1072 "peak: sample '$time' '$current' is not a pair of finite numbers"
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            mercs::mercs_error 1073 "peak: time goes back at [lindex $times $i] s"
        }
    }

    # LARGEST SAMPLE
    set best 0
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $currents $i]) > abs([lindex $currents $best])} {
            set best $i
        }
    }
    set peak [expr {double([lindex $currents $best])}]
    if {$peak == 0} {
        mercs::mercs_error 1074 "peak: the current is zero at every sample"
    }
    set level [expr {$peak_fraction * abs($peak)}]

    # INTERVAL AROUND IT
    set first $best
    while {$first > 0 && abs([lindex $currents $first-1]) >= $level} {
        incr first -1
    }
    set last $best
    while {$last < $count - 1 && abs([lindex $currents $last+1]) >= $level} {
        incr last
    }
    if {$first == 0 || $last == $count - 1} {
        set side [expr {$first == 0 ? "start" : "end"}]
        mercs::mercs_error 1075 "peak: |i| is still at [format %g [expr {100 * $peak_fraction}]]% of its peak\
            [format %.4g $peak] A at the record's $side, so the record does not hold the whole peak"
    }
    set start [level_time $times $currents [expr {$first - 1}] $first $level]
    set end [level_time $times $currents $last [expr {$last + 1}] $level]
    return [list $peak [expr {($start + $end) / 2.0}] $start $end]
}

# Where |i| passes level between samples i and j, linearly.
proc mercs::playback::level_time {times currents i j level} {
    set t0 [lindex $times $i]
    set t1 [lindex $times $j]
    set a0 [expr {abs([lindex $currents $i])}]
    set a1 [expr {abs([lindex $currents $j])}]
    if {$t1 == $t0} {
        return [expr {double($t0)}]
    }
    return [expr {$t0 + ($level - $a0) * ($t1 - $t0) / ($a1 - $a0)}]
}

# RECORDED GATE WAVEFORMS
# The voltage of each gate net of the stage inside the cell instance, as
# a dict of gate net to {times volts} over [from, to], the ends
# interpolated. The nets come from a wrdata of the full cell's run holding
# v(INSTANCE.NET).

proc mercs::playback::gate_waveforms {data stage instance from to} {
    set times [column $data time]
    if {![finite $from] || ![finite $to] || $to <= $from
            || $from < [lindex $times 0] || $to > [lindex $times end]} {
        mercs::mercs_error 1087 "gate waveforms: window '$from' to '$to' s does not lie inside the record, [lindex $times 0] to [lindex $times end] s"
    }
    set names [dict create]
    foreach name [dict keys $data] {
        dict set names [string tolower $name] $name
    }
    set waveforms [dict create]
    foreach net [gate_nets $stage] {
        set key [string tolower "v($instance.$net)"]
        if {![dict exists $names $key]} {
            mercs::mercs_error 1086 "gate waveforms: the record has no vector v($instance.$net)"
        }
        set volts [dict get $data [dict get $names $key]]
        set window_times [list $from]
        set window_volts [list [mercs::measure::value_at $times $volts $from]]
        # ngspice can write one time twice, which a PWL source refuses
        foreach time $times volt $volts {
            if {$time > $from && $time < $to && $time > [lindex $window_times end]} {
                lappend window_times $time
                lappend window_volts $volt
            }
        }
        lappend window_times $to
        lappend window_volts [mercs::measure::value_at $times $volts $to]
        dict set waveforms $net [list $window_times $window_volts]
    }
    return $waveforms
}

proc mercs::playback::column {data name} {
    if {![dict exists $data $name]} {
        mercs::mercs_error 1084 "playback data has no vector $name"
    }
    return [dict get $data $name]
}

# STAGE AND PARAMETERS

# The distinct gate nets of both sides, nmos first.
proc mercs::playback::gate_nets {stage} {
    set nets [list]
    set keys [list]
    foreach side {nmos pmos} {
        if {![dict exists $stage $side gates] || ![llength [dict get $stage $side gates]]} {
            mercs::mercs_error 1076 "stage has no $side gates"
        }
        foreach net [dict get $stage $side gates] {
            if {[string tolower $net] ni $keys} {
                lappend keys [string tolower $net]
                lappend nets $net
            }
        }
    }
    return $nets
}

proc mercs::playback::check_stage {stage} {
    foreach side {nmos pmos} {
        foreach key {gates gate_node nfin model} {
            if {![dict exists $stage $side $key]} {
                mercs::mercs_error 1076 "stage has no $side $key"
            }
        }
        set nfin [dict get $stage $side nfin]
        if {![string is integer -strict $nfin] || $nfin < 1} {
            mercs::mercs_error 1076 "stage $side nfin '$nfin' is not a whole number of fins"
        }
    }
    foreach key {wiring_cap coupling} {
        if {![dict exists $stage $key]} {
            mercs::mercs_error 1076 "stage has no $key"
        }
    }
    set values [list [dict get $stage wiring_cap] {*}[dict values [dict get $stage coupling]]]
    foreach value $values {
        if {![finite $value] || $value < 0} {
            mercs::mercs_error 1076 "stage capacitance '$value' is not a finite number of 0 or more"
        }
    }
}

# Each side's fit: params, cgd and cdb per fin (a dict as device::fit
# returns). Cdb below zero is rounding the fit accepts, so it counts as 0.
proc mercs::playback::side_fit {params side} {
    foreach key {params cgd cdb} {
        if {![dict exists $params $side $key]} {
            mercs::mercs_error 1081 "device parameters have no $side $key"
        }
    }
    mercs::device::check_params [dict get $params $side params]
    set cgd [dict get $params $side cgd]
    set cdb [dict get $params $side cdb]
    if {![finite $cgd] || $cgd <= 0 || ![finite $cdb]} {
        mercs::mercs_error 1081 "$side capacitances cgd '$cgd' and cdb '$cdb' F are not a positive and a finite number"
    }
    return [list [dict get $params $side params] $cgd [expr {max($cdb, 0.0)}]]
}

# Returns {start stop}, the span all the waveforms share.
proc mercs::playback::check_waveforms {waveforms stage} {
    variable same_time
    set nets [gate_nets $stage]
    set keys [lmap net $nets {string tolower $net}]
    if {[catch {dict size $waveforms}]} {
        mercs::mercs_error 1077 "waveforms are not a dict of gate net to times and volts"
    }
    foreach net [dict keys $waveforms] {
        if {[string tolower $net] ni $keys} {
            mercs::mercs_error 1077 "waveform for '$net', which is no gate of the stage ([join $nets {, }])"
        }
    }
    set span ""
    foreach net $nets {
        set found [lmap name [dict keys $waveforms] {
            if {[string tolower $name] ne [string tolower $net]} continue
            set name
        }]
        if {[llength $found] != 1} {
            mercs::mercs_error 1077 "[llength $found] waveforms for gate net $net, not one"
        }
        set waveform [dict get $waveforms [lindex $found 0]]
        if {[llength $waveform] != 2} {
            mercs::mercs_error 1078 "waveform of $net is not a pair of times and volts"
        }
        lassign $waveform times volts
        if {[llength $times] < 2 || [llength $times] != [llength $volts]} {
            mercs::mercs_error 1078 "waveform of $net has [llength $times] times and [llength $volts] volts"
        }
        foreach time $times volt $volts {
            if {![finite $time] || ![finite $volt]} {
                mercs::mercs_error 1078 "waveform of $net holds '$time' '$volt'"
            }
        }
        for {set i 1} {$i < [llength $times]} {incr i} {
            if {[lindex $times $i] <= [lindex $times $i-1]} {
                mercs::mercs_error 1078 "waveform of $net does not move forward at [lindex $times $i] s"
            }
        }
        set here [list [lindex $times 0] [lindex $times end]]
        if {$span eq ""} {
            set span $here
        } elseif {abs([lindex $here 0] - [lindex $span 0]) > $same_time
                  || abs([lindex $here 1] - [lindex $span 1]) > $same_time} {
            mercs::mercs_error 1079 "waveform of $net spans $here s, the others $span s"
        }
    }
    return $span
}

# DECK

# SPICE node of a gate net.
proc mercs::playback::gate_node {net} {
    return "g_[string tolower $net]"
}

# A node at the gate nets' mean: the one net's node, or a behavioural
# source averaging several. Returns {node lines}.
proc mercs::playback::mean_node {name nets} {
    set nodes [lsort -unique [lmap net $nets {gate_node $net}]]
    if {[llength $nodes] == 1} {
        return [list [lindex $nodes 0] {}]
    }
    # A mean node takes no .ic: a source drives it, and where nothing else
    # reaches the node ngspice's KLU cannot add the element, after which the
    # run stops out of memory.
    set sum [join [lmap node $nodes {format "v(%s)" $node}] +]
    return [list $name [list "b$name $name 0 v=($sum)/[llength $nodes]"]]
}

proc mercs::playback::pwl {name node times volts} {
    set lines [list "$name $node 0 pwl("]
    set pairs [list]
    foreach time $times volt $volts {
        lappend pairs "[format %.12g $time] [format %.9g $volt]"
        if {[llength $pairs] == 4} {
            lappend lines "+ [join $pairs " "]"
            set pairs [list]
        }
    }
    if {[llength $pairs]} {
        lappend lines "+ [join $pairs " "]"
    }
    lappend lines "+ )"
    return $lines
}

# The drain current of the modified n-th power law as a B-source
# expression of the control voltage and the drain voltage, both
# magnitudes, with the fit's numbers written in. Past its rail the device
# conducts with source and drain exchanged, as the symmetric device does.
proc mercs::playback::law {params nfin control drain} {
    lassign $params vt0w f lambda n b m k
    set number mercs::playback::number
    set vt0 [$number [expr {$vt0w + double($f) / $nfin}]]
    set overdrive "($control-$vt0)"
    set vds "max($drain,0)"
    set vdsat "([$number $k]*pow($overdrive,[$number $m]))"
    set saturation "$nfin*[$number $b]*pow($overdrive,[$number $n])*(1+[$number $lambda]*$vds)"
    return "($control>$vt0) ? ($saturation*(($vds<$vdsat) ? ((2-$vds/$vdsat)*$vds/$vdsat) : 1)) : 0"
}

# Two copies of CELL's output stage, driven by the same recorded gate
# waveforms: copy A the kit's devices (one instance per side with the
# side's summed fins, at the mean of the side's gate nets), copy B the fitted
# law as a current source per side with C_M from the side's gate and Cdb
# to ground. Both drive the output's wiring capacitance, its coupling (to
# the gate node's mean, to ground for any other node) and the load in
# series with vloada or vloadb. hold, when given, holds both outputs at
# that voltage by vholda and vholdb, for a check of the currents at one
# bias.
proc mercs::playback::write_deck {dir corner_name cell stage waveforms load params {hold ""}} {
    variable step_count
    variable settle
    set corner [mercs::device::corner $corner_name]
    set vdd [dict get $corner voltage]
    check_stage $stage
    lassign [check_waveforms $waveforms $stage] start stop
    if {![finite $load] || $load <= 0} {
        mercs::mercs_error 1080 "playback load '$load' F is not a positive number"
    }
    if {$hold ne "" && (![finite $hold] || $hold < 0 || $hold > $vdd)} {
        mercs::mercs_error 1080 "playback hold '$hold' V does not lie between 0 and VDD $vdd V"
    }
    set fits [dict create]
    foreach side {nmos pmos} {
        dict set fits $side [side_fit $params $side]
    }
    set number mercs::deck::number

    # START
    # Copy B's law has no conductance below Vt0, so at a rail one side is
    # open and ngspice may find no operating point. The run starts from uic
    # instead, the gates at their first level and
    # both outputs at the rail it selects, and holds the sources for a
    # settling time. The deck's time axis starts that long before the
    # waveforms and is moved back before the data is written.
    set first [list]
    set initial [list]
    # The gate nets take no .ic either: where only their source reaches
    # them, KLU cannot add the element.
    dict for {net waveform} $waveforms {
        lappend first [lindex $waveform 1 0]
    }
    set level [expr {[tcl::mathop::+ {*}$first] / [llength $first] < $vdd / 2.0 ? $vdd : 0}]
    if {$hold eq ""} {
        lappend initial "v(outa)=[$number $level]" "v(outb)=[$number $level]"
    }
    set offset [expr {$start - $settle}]

    # GATE SOURCES
    set sources [list]
    set index 0
    dict for {net waveform} $waveforms {
        lassign $waveform times volts
        lappend sources {*}[pwl vgate[incr index] [gate_node $net] [lmap time $times {
            expr {$time - $start + $settle}}] $volts]
    }
    set drives [dict create]
    foreach side {nmos pmos} {
        lassign [mean_node gate_$side [dict get $stage $side gates]] node lines
        dict set drives $side $node
        lappend sources {*}$lines
    }

    # COPY A
    set rails {nmos vss pmos vdd}
    set transistors [list]
    foreach side {nmos pmos} {
        set rail [dict get $rails $side]
        lappend transistors [format "nstage_%s outa %s %s %s %s L=%s nfin=%d" $side \
            [dict get $drives $side] $rail $rail [dict get $stage $side model] \
            [$number $mercs::device::length] [dict get $stage $side nfin]]
    }

    # COPY B
    set behavioural [list]
    set drain_cap 0.0
    foreach side {nmos pmos} {
        lassign [dict get $fits $side] side_params cgd cdb
        set nfin [dict get $stage $side nfin]
        set gate [dict get $drives $side]
        if {$side eq "nmos"} {
            set forward [law $side_params $nfin "(v($gate)-v(vss))" "(v(outb)-v(vss))"]
            set reverse [law $side_params $nfin "(v($gate)-v(outb))" "(v(vss)-v(outb))"]
            lappend behavioural "bstage_nmos outb vss i=(v(outb)>=v(vss)) ? ($forward) : -($reverse)"
        } else {
            set forward [law $side_params $nfin "(v(vdd)-v($gate))" "(v(vdd)-v(outb))"]
            set reverse [law $side_params $nfin "(v(outb)-v($gate))" "(v(outb)-v(vdd))"]
            lappend behavioural "bstage_pmos vdd outb i=(v(outb)<=v(vdd)) ? ($forward) : -($reverse)"
        }
        lappend behavioural "cmiller_$side $gate outb [$number [expr {$cgd * $nfin}]]"
        set drain_cap [expr {$drain_cap + $cdb * $nfin}]
    }
    lappend behavioural "cdrain outb 0 [$number $drain_cap]"

    # NETWORKS
    set coupled [dict create]
    foreach side {nmos pmos} {
        dict lappend coupled [dict get $stage $side gate_node] {*}[dict get $stage $side gates]
    }
    set networks [list]
    set vectors [list v(outa) v(outb) i(vloada) i(vloadb)]
    foreach copy {a b} {
        lappend networks "cwire$copy out$copy 0 [$number [dict get $stage wiring_cap]]"
        set index 0
        # The coupling to the gate node is split evenly over its gate nets,
        # which couples the output to their mean without a source that the
        # step control cannot follow.
        dict for {node value} [dict get $stage coupling] {
            set others [list 0]
            if {[dict exists $coupled $node]} {
                set others [lsort -unique [lmap net [dict get $coupled $node] {gate_node $net}]]
            }
            foreach other $others {
                lappend networks "ccouple$copy[incr index] out$copy $other [$number [expr {$value / [llength $others]}]]"
            }
        }
        lappend networks "cload$copy out$copy load$copy [$number $load]" "vload$copy load$copy 0 0"
        if {$hold ne ""} {
            lappend networks "vhold$copy out$copy 0 [$number $hold]"
            lappend vectors i(vhold$copy)
        }
    }

    file mkdir $dir
    mercs::deck::write_spiceinit $dir
    set span [expr {$stop - $start}]
    set text [mercs::deck::fill playback.sp [list \
        @TITLE@ "$cell output stage playback at $corner_name, load [$number $load] F" \
        @MODELS@ [dict get $corner models] \
        @TEMP@ [dict get $corner temperature] \
        @ABSTOL@ [$number $mercs::deck::abstol] \
        @VDD@ [$number $vdd] \
        @SOURCES@ [join $sources \n] \
        @TRANSISTORS@ [join $transistors \n] \
        @BEHAVIOURAL@ [join $behavioural \n] \
        @NETWORKS@ [join $networks \n] \
        @INITIAL@ [expr {[llength $initial] ? ".ic [join $initial " "]" : ""}] \
        @TSTEP@ [$number $mercs::deck::tstep] \
        @TSTOP@ [format %.12g [expr {$stop - $offset}]] \
        @TSTART@ [$number $settle] \
        @OFFSET@ [format %.12g $offset] \
        @TMAX@ [$number [expr {min($mercs::deck::tmax, $span / $step_count)}]] \
        @VECTORS@ [join $vectors " "]]]
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    return [dict create dir $dir vdd $vdd start $start stop $stop load $load]
}

# COMPARISON
# Copy B against copy A at the peak of the load current of one output
# edge: the peak, its time and the output voltage at that time. A time
# passes within 2 ps or within 5% of copy A's time from the reference (the
# input's threshold crossing), whichever is looser.

proc mercs::playback::compare {data vdd edge reference} {
    variable current_share
    variable time_share
    variable time_floor
    variable voltage_share
    if {![finite $vdd] || $vdd <= 0} {
        mercs::mercs_error 1082 "compare: VDD '$vdd' V is not a positive number"
    }
    if {$edge ni {rise fall}} {
        mercs::mercs_error 1082 "compare: edge '$edge' is not rise or fall"
    }
    if {![finite $reference]} {
        mercs::mercs_error 1082 "compare: reference time '$reference' s is not a number"
    }
    set times [column $data time]
    foreach name {i(vloada) i(vloadb) v(outa) v(outb)} {
        if {[llength [column $data $name]] != [llength $times]} {
            mercs::mercs_error 1084 "playback data has [llength [column $data $name]] samples of $name for [llength $times] times"
        }
    }
    set result [dict create edge $edge reference $reference]
    foreach copy {a b} {
        lassign [peak $times [column $data i(vload$copy)]] current time start end
        if {($edge eq "rise") != ($current > 0)} {
            mercs::mercs_error 1083 "compare: copy [string toupper $copy]'s peak load current [format %.4g $current] A has the wrong sign for a $edge"
        }
        set voltage [mercs::measure::value_at $times [column $data v(out$copy)] $time]
        dict set result $copy [dict create peak $current time $time start $start end $end voltage $voltage]
    }

    # Largest gap between the output waveforms, a diagnostic beside the
    # bounds: where the current's top is broad, the voltage at the peak
    # moves far for a small change of the peak's time.
    set gap 0.0
    foreach voltage_a [column $data v(outa)] voltage_b [column $data v(outb)] {
        set gap [expr {max($gap, abs($voltage_b - $voltage_a))}]
    }
    dict set result waveform_error [expr {100.0 * $gap / $vdd}]

    # ERRORS
    # Both peaks have the edge's sign, so the current error is one of
    # magnitudes: negative where copy B is low.
    set peak [expr {abs([dict get $result b peak]) - abs([dict get $result a peak])}]
    foreach key {time voltage} {
        set $key [expr {[dict get $result b $key] - [dict get $result a $key]}]
    }
    set current_bound [expr {$current_share * abs([dict get $result a peak])}]
    set time_bound [expr {max($time_floor, $time_share * abs([dict get $result a time] - $reference))}]
    set voltage_bound [expr {$voltage_share * $vdd}]
    dict set result current_error [expr {100.0 * $peak / abs([dict get $result a peak])}]
    dict set result time_error [expr {$time * 1e12}]
    dict set result voltage_error [expr {100.0 * $voltage / $vdd}]
    dict set result time_bound $time_bound
    dict set result current_pass [expr {abs($peak) <= $current_bound}]
    dict set result time_pass [expr {abs($time) <= $time_bound}]
    dict set result voltage_pass [expr {abs($voltage) <= $voltage_bound}]
    dict set result pass [expr {[dict get $result current_pass] && [dict get $result time_pass]
                                && [dict get $result voltage_pass]}]
    return $result
}

# ONE POINT
# Writes, runs and compares one playback; adds the run's CPU seconds.
proc mercs::playback::run_point {dir corner_name cell stage waveforms load params edge reference} {
    set run [write_deck $dir $corner_name $cell $stage $waveforms $load $params]
    set outcome [dict get [mercs::pool::run [list $dir] 1 "playback "] $dir]
    if {[dict get $outcome status] ne "ok"} {
        mercs::mercs_error 1085 "playback of $cell at $corner_name failed in [mercs::pool::relative $dir]: [dict get $outcome reason]"
    }
    set data [mercs::measure::read_data [file join $dir playback]]
    set result [compare $data [dict get $run vdd] $edge $reference]
    dict set result cpu [dict get $outcome cpu]
    return $result
}

# TABLE POINTS
# The playback of every table point of the characterised cells at a
# corner, from the gate waveforms the table decks recorded, with the
# corner's stored device fits. Returns a dict of class (cell, timing,
# edge) to its points, each with its slew and load index and comparison.

proc mercs::playback::table {corner_name base jobs} {
    variable results
    if {![dict exists $mercs::devices $corner_name nmos] || ![dict exists $mercs::devices $corner_name pmos]} {
        mercs::mercs_error 1088 "playback: no device fit at $corner_name; run fit_device -corner $corner_name"
    }
    if {![dict exists $mercs::results $corner_name]} {
        mercs::mercs_error 1088 "playback: no characterised cell at $corner_name"
    }
    set params [dict get $mercs::devices $corner_name]
    set vdd [dict get $mercs::corners $corner_name voltage]
    set runs [dict create]
    set cached ""
    dict for {cell result} [dict get $mercs::results $corner_name] {
        dict for {timing tables} [dict get $result arcs] {
            set arc [mercs::char::arc_named $cell [dict get $tables arc]]
            set stage [mercs::stage::find [dict get $mercs::netlists $cell text] $cell [dict get $arc to]]
            foreach edge {fall rise} {
                if {![dict exists $tables recorded_$edge]} {
                    continue
                }
                set slew_index 0
                foreach row [dict get $tables recorded_$edge] {
                    set load_index 0
                    foreach point $row {
                        set file [dict get $point file]
                        if {$file ne $cached} {
                            set data [mercs::measure::read_data $file]
                            set cached $file
                        }
                        set dir [file join $base $corner_name $cell $timing $edge s${slew_index}_l$load_index]
                        set reference [write_point $dir $corner_name $cell $stage $data $point $params]
                        dict set runs $dir [dict create class [list $cell $timing $edge] slew $slew_index \
                            load $load_index edge $edge reference $reference]
                        incr load_index
                    }
                    incr slew_index
                }
            }
        }
    }
    set outcomes [mercs::pool::run [dict keys $runs] $jobs "playback "]
    set classes [dict create]
    dict for {dir run} $runs {
        set outcome [dict get $outcomes $dir]
        if {[dict get $outcome status] ne "ok"} {
            set comparison [dict create error "run failed: [dict get $outcome reason]"]
        } elseif {[catch {
            compare [mercs::measure::read_data [file join $dir playback]] $vdd [dict get $run edge] [dict get $run reference]
        } comparison]} {
            set comparison [dict create error [lindex [split $comparison \n] 0]]
        }
        dict lappend classes [dict get $run class] [dict merge [dict remove $run class] $comparison]
    }
    dict set results $corner_name $classes
    return $classes
}

# The playback deck of one recorded table point, from its data; returns the
# reference of its edge, the input's 50% crossing in the point's window.
proc mercs::playback::write_point {dir corner_name cell stage data point params} {
    set vdd [dict get $mercs::corners $corner_name voltage]
    set from [dict get $point from]
    set to [dict get $point to]
    set input v([string tolower [dict get $point input]])
    set reference [mercs::measure::crossing [mercs::measure::column $data time] \
        [mercs::measure::column $data $input] [expr {$vdd / 2.0}] [dict get $point input_edge] $from $to]
    if {$reference eq ""} {
        mercs::mercs_error 1089 "playback: $input does not cross VDD/2 in [file tail [dict get $point file]] between $from and $to s"
    }
    write_deck $dir $corner_name $cell $stage [gate_waveforms $data $stage xdut $from $to] [dict get $point load] $params
    return $reference
}

# The worst of each figure over a class's points, as absolute errors with
# the point that gave each, and the count that pass; a point whose run or
# comparison failed fails its class.
proc mercs::playback::summary {points} {
    set summary [dict create count [llength $points] passed 0 failed_runs 0]
    foreach key {current time voltage} {
        dict set summary $key [dict create error 0.0 point ""]
    }
    foreach point $points {
        if {[dict exists $point error]} {
            dict incr summary failed_runs
            dict set summary first_failure [dict get $point error]
            continue
        }
        if {[dict get $point pass]} {
            dict incr summary passed
        }
        foreach key {current time voltage} {
            set error [dict get $point ${key}_error]
            if {abs($error) > abs([dict get $summary $key error]) || [dict get $summary $key point] eq ""} {
                dict set summary $key [dict create error $error point [list [dict get $point slew] [dict get $point load]]]
            }
        }
    }
    dict set summary pass [expr {[dict get $summary passed] == [dict get $summary count]}]
    return $summary
}
