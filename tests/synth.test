source [file join [file dirname [info script]] setup.tcl]

set synth_dir [file join $scratch synth]
set mapped [mercs::kit::read_file [file join $cases gated_mapped.v]]

# Replaces the first `old` after `anchor` in the mapped netlist.
proc variant {edits} {
    set text $::mapped
    foreach {anchor old new} $edits {
        set start [expr {$anchor eq "" ? 0 : [string first $anchor $text]}]
        set at [string first $old $text $start]
        if {$start < 0 || $at < 0} {
            error "netlist edit: '$old' after '$anchor' is not in the netlist"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $text
}

test synth-1 {the mapped design: one clock gate before the four enabled flops, the latch on g, the plain flop on clk} -body {
    mercs::synth::check $mapped
} -result {ICGx2_ASAP7_75t_R 1 INVx1_ASAP7_75t_R 5 DFFHQNx1_ASAP7_75t_R 5 DHLx1_ASAP7_75t_R 1}

test synth-2 {a missing gate, a gated flop on clk, an unmapped latch, a latch on other data, a plain flop on the gated clock and an empty netlist are errors} -body {
    list [lindex [error_of {mercs::synth::check [variant {"" "ICGx2_ASAP7_75t_R _06_" "BUFx2_ASAP7_75t_R _06_"}]}] 0] \
        [lindex [error_of {mercs::synth::check [variant {"DFFHQNx1_ASAP7_75t_R _13_" ".CLK(_00_)" ".CLK(clk)"}]}] 0] \
        [lindex [error_of {mercs::synth::check [variant {"" "DHLx1_ASAP7_75t_R _16_" "\\\$_DLATCH_P_ _16_"}]}] 0] \
        [error_of {mercs::synth::check [variant {"DHLx1_ASAP7_75t_R _16_" ".D(d\[0\])" ".D(d\[2\])"}]}] \
        [error_of {mercs::synth::check [variant {"DFFHQNx1_ASAP7_75t_R _17_" ".CLK(clk)" ".CLK(_00_)"}]}] \
        [lindex [error_of {mercs::synth::check "module gated; endmodule"}] 0]
} -result {MERCS-0904 MERCS-0905 MERCS-0903 {MERCS-0906 yosys map: the latch's D is not on d[0]} {MERCS-0905 yosys map: the gated clock reaches flops on data d[0], d[1], d[1], d[2], d[3], not d[0] to d[3]} MERCS-0902}

# A library of the three cells at one corner, with made-up tables.
proc three_cell_library {filename cells} {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $::fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    define_cell DHLx1_ASAP7_75t_R -pins {CLK D Q} -clock CLK \
        -latch {IQ IQN} -enable CLK -data_in D -function {Q IQ}
    define_arc DHLx1_ASAP7_75t_R -from D -to Q -type combinational -sense positive_unate
    define_cell ICGx2_ASAP7_75t_R -pins {CLK ENA SE GCLK} -clock CLK \
        -latch {IQ IQN} -enable !CLK -data_in {(ENA + SE)} -function {GCLK {(CLK * IQ)}} \
        -clock_gate {type latch_posedge_precontrol clock CLK enable ENA test SE out GCLK}
    define_arc ICGx2_ASAP7_75t_R -from CLK -to GCLK -type combinational -sense positive_unate
    set tables [dict create]
    foreach group {cell_rise rise_transition cell_fall fall_transition} {
        dict set tables $group [lrepeat 7 [lrepeat 7 20e-12]]
    }
    foreach {cell arc pins} {DFFHQNx1_ASAP7_75t_R CLK-QN {CLK D} DHLx1_ASAP7_75t_R D-Q {CLK D}
                             ICGx2_ASAP7_75t_R CLK-GCLK {CLK ENA SE}} {
        if {$cell ni $cells} {
            continue
        }
        dict set mercs::results tt_0p70v_25c $cell arcs $arc $tables
        foreach pin $pins {
            dict set mercs::results tt_0p70v_25c $cell pins $pin {rise 0.5e-15 fall 0.5e-15}
        }
    }
    write_liberty -corner tt_0p70v_25c $filename
}

test synth-3 {Yosys maps the design onto a written library of the three cells, and with no latch in the library it fails, never a pass} -body {
    set full [three_cell_library [file join $synth_dir full.lib] {DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx2_ASAP7_75t_R}]
    set counts [mercs::synth::map $full [file join $synth_dir full]]
    set partial [three_cell_library [file join $synth_dir partial.lib] {DFFHQNx1_ASAP7_75t_R ICGx2_ASAP7_75t_R}]
    list [dict get $counts ICGx2_ASAP7_75t_R] [dict get $counts DHLx1_ASAP7_75t_R] [dict get $counts DFFHQNx1_ASAP7_75t_R] \
        [lindex [error_of {mercs::synth::map $partial [file join $synth_dir partial]}] 0]
} -result {1 1 5 MERCS-0901}

test synth-4 {a failing yosys and a missing library are errors} -body {
    set saved $mercs::synth::yosys_command
    set mercs::synth::yosys_command [file join $cases fake_yosys_exit.sh]
    set failed [error_of {mercs::synth::map [file join $cases ccs_small.lib] [file join $synth_dir fake]}]
    set mercs::synth::yosys_command $saved
    list $failed [lindex [error_of {mercs::synth::map [file join $synth_dir nokit.lib] [file join $synth_dir none]}] 0]
} -match glob -result {{MERCS-0901 yosys map: yosys exited with status 1; see *fake} MERCS-0900}

cleanupTests
