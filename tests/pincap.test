source [file join [file dirname [info script]] setup.tcl]

test pincap-1 {capacitors of 0.5 fF to VSS and 0.8 fF to VDD read back by charge over swing} -setup {
    mercs::reset_all
    read_kit_header -name kit_tt [file join $fixtures asap7sc7p5t_SEQ_RVT_TT_header.lib]
    define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
    define_cell CAPCELL -pins {A B Y} -function {Y A} -netlist [file join $cases capacitor_cell.sp]
    dict set mercs::netlists CAPCELL [mercs::kit::cell_netlist [file join $cases capacitor_cell.sp] CAPCELL]
} -body {
    set run [mercs::deck::write_pincap [file join $scratch pincap] tt_0p70v_25c CAPCELL 40e-12]
    set outcome [dict get [mercs::pool::run [list [dict get $run dir]] 1] [dict get $run dir]]
    set header [dict get $mercs::headers kit_tt]
    set result [mercs::char::measure_pincap $run $header]
    # charge over swing of a linear capacitor is its value, here within 0.5%
    list [dict get $outcome status] {*}[lmap {pin edge expected} {A rise 0.5 A fall 0.5 B rise 0.8 B fall 0.8} {
        near [expr {[dict get $result $pin $edge] * 1e15}] $expected [expr {0.005 * $expected}]
    }]
} -result {ok 1 1 1 1}

cleanupTests
