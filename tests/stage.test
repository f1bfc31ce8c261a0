source [file join [file dirname [info script]] setup.tcl]
if {![llength [info commands mercs::stage::find]]} {
    source [file join $project tcl mercs stage.tcl]
}

proc kit_text {cell} {
    return [dict get [mercs::kit::cell_netlist $mercs::kit_netlist $cell] text]
}

proc case_text {cell} {
    return [dict get [mercs::kit::cell_netlist [file join $::cases stage_cells.sp] $cell] text]
}

proc side {stage side args} {
    return [lmap key $args {dict get $stage $side $key}]
}

proc femto {value} {
    return [format %.6f [expr {$value * 1e15}]]
}

# The text of one subcircuit, from its .subckt line to its .ends.
proc subcircuit_text {text name} {
    set start [string first ".subckt $name " $text]
    set end [string first ".ends" $text $start]
    return [string range $text $start $end]
}

set dffhqnx1 [kit_text DFFHQNx1_ASAP7_75t_R]

# SPICE VALUES

test value-1 {scale suffixes, with and without a unit after them} -body {
    lmap text {0.00861871f 9.89305e-20 2e-08 1.5meg 3k 2.5mil 4fF 12.5 1e3ohm .5p} {
        format %.6g [mercs::stage::value $text test]
    }
} -result {8.61871e-18 9.89305e-20 2e-08 1.5e+06 3000 6.35e-05 4e-15 12.5 1000 5e-13}

test value-2 {a garbled value or an unknown suffix is an error} -body {
    list [error_of {mercs::stage::value 0.0086q1f test}] [error_of {mercs::stage::value 3x test}] \
        [error_of {mercs::stage::value f test}]
} -match glob -result {{MERCS-1030 test: value '0.0086q1f' is not a number} {MERCS-1030 test: value '3x' has an unknown suffix} {MERCS-1030 *}}

# KIT CELLS

test kit-1 {DFFHQNx1 QN is driven by M11 and M23, three fins each} -body {
    set stage [mercs::stage::find $dffhqnx1 DFFHQNx1_ASAP7_75t_R QN]
    foreach name {nmos pmos} {
        puts "DFFHQNx1 QN $name: [dict get $stage $name]"
    }
    list [side $stage nmos devices nfin model gates gate_node drains rail] \
        [side $stage pmos devices nfin model gates gate_node drains rail] [dict get $stage parasitic]
} -result {{N11 3 nmos_rvt N_M11_g 10 N_M11_d VSS} {N23 3 pmos_rvt N_M23_g 10 N_M23_d VDD} PM_DFFHQNx1_ASAP7_75t_R%QN}

test kit-2 {DFFHQNx3 QN has three devices of three fins per side} -body {
    set stage [mercs::stage::find [kit_text DFFHQNx3_ASAP7_75t_R] DFFHQNx3_ASAP7_75t_R QN]
    foreach name {nmos pmos} {
        puts "DFFHQNx3 QN $name: [dict get $stage $name]"
    }
    list [side $stage nmos devices nfin gate_node rail] [side $stage pmos devices nfin gate_node rail]
} -result {{{N11 N12 N13} 9 10 VSS} {{N25 N26 N27} 9 10 VDD}}

test kit-3 {ICGx2 GCLK has two devices of three fins per side} -body {
    # In the kit netlist x_PM_ICGx2_ASAP7_75t_R%GCLK carries N_M12_d, N_M13_d,
    # N_M26_d and N_M27_d, and the device lines are M12 and M13 (nmos_rvt,
    # nfin=3, source VSS) and M26 and M27 (pmos_rvt, nfin=3, source VDD), so
    # 6 fins per side. Their gates are all on PM_ICGx2_ASAP7_75t_R%10.
    set stage [mercs::stage::find [kit_text ICGx2_ASAP7_75t_R] ICGx2_ASAP7_75t_R GCLK]
    foreach name {nmos pmos} {
        puts "ICGx2 GCLK $name: [dict get $stage $name]"
    }
    list [side $stage nmos devices nfin drains gate_node] [side $stage pmos devices nfin drains gate_node]
} -result {{{N12 N13} 6 {N_M12_d N_M13_d} 10} {{N26 N27} 6 {N_M26_d N_M27_d} 10}}

test kit-4 {DHLx1 Q is driven by M7 and M15} -body {
    # x_PM_DHLx1_ASAP7_75t_R%Q carries N_M7_d (M7, nmos_rvt, nfin=3) and
    # N_M15_d (M15, pmos_rvt, nfin=3).
    set stage [mercs::stage::find [kit_text DHLx1_ASAP7_75t_R] DHLx1_ASAP7_75t_R Q]
    list [side $stage nmos devices nfin] [side $stage pmos devices nfin]
} -result {{N7 3} {N15 3}}

test kit-5 {DFFHQNx3 QN has one group of three fins a gate net, per side} -body {
    # M11, M12 and M13 (nmos, nfin=3) have gates N_M11_g, N_M12_g and N_M13_g,
    # and M25, M26 and M27 (pmos, nfin=3) have N_M25_g, N_M26_g and N_M27_g.
    set stage [mercs::stage::find [kit_text DFFHQNx3_ASAP7_75t_R] DFFHQNx3_ASAP7_75t_R QN]
    list [dict get $stage nmos groups] [dict get $stage pmos groups]
} -result {{{N_M11_g 3} {N_M12_g 3} {N_M13_g 3}} {{N_M25_g 3} {N_M26_g 3} {N_M27_g 3}}}

test kit-6 {DFFHQNx1 QN has one group per side} -body {
    set stage [mercs::stage::find $dffhqnx1 DFFHQNx1_ASAP7_75t_R QN]
    list [dict get $stage nmos groups] [dict get $stage pmos groups]
} -result {{{N_M11_g 3}} {{N_M23_g 3}}}

test kit-7 {every kit cell's output stage, with its gate node and groups} -body {
    # Each gate net of these stages lies on the one parasitic instance of
    # its node (PM_CELL%10, %8, %13 or %11) and every device has 3 fins.
    lmap {cell port} {DFFHQNx1 QN DFFHQNx2 QN DFFHQNx3 QN DHLx1 Q SDFHx1 QN DFFASRHQNx1 QN ICGx2 GCLK} {
        set name ${cell}_ASAP7_75t_R
        set stage [mercs::stage::find [kit_text $name] $name $port]
        list $cell [side $stage nmos gate_node groups] [side $stage pmos gate_node groups]
    }
} -result {{DFFHQNx1 {10 {{N_M11_g 3}}} {10 {{N_M23_g 3}}}} {DFFHQNx2 {10 {{N_M11_g 3} {N_M12_g 3}}} {10 {{N_M24_g 3} {N_M25_g 3}}}} {DFFHQNx3 {10 {{N_M11_g 3} {N_M12_g 3} {N_M13_g 3}}} {10 {{N_M25_g 3} {N_M26_g 3} {N_M27_g 3}}}} {DHLx1 {8 {{N_M7_g 3}}} {8 {{N_M15_g 3}}}} {SDFHx1 {13 {{N_M15_g 3}}} {13 {{N_M31_g 3}}}} {DFFASRHQNx1 {11 {{N_M15_g 3}}} {11 {{N_M32_g 3}}}} {ICGx2 {10 {{N_M12_g 3} {N_M13_g 3}}} {10 {{N_M26_g 3} {N_M27_g 3}}}}}

test wiring-1 {DFFHQNx1 QN wiring capacitance against a sum over its subcircuit text} -body {
    set text [subcircuit_text $dffhqnx1 PM_DFFHQNx1_ASAP7_75t_R%QN]
    set total 0.0
    foreach {- value} [regexp -all -inline -line {^c\S*\s+\S+\s+\S+\s+([0-9.e+-]+)f\s*$} $text] {
        set total [expr {$total + $value}]
    }
    set stage [mercs::stage::find $dffhqnx1 DFFHQNx1_ASAP7_75t_R QN]
    # seven capacitors from 0.0052 to 0.0384 fF, 0.111279 fF in all
    list [llength [regexp -all -inline -line {^c} $text]] [femto [dict get $stage wiring_cap]] [format %.6f $total]
} -result {7 0.111279 0.111279}

test wiring-2 {DFFHQNx1 QN coupling in the cell, by the node at the far end} -body {
    set total 0.0
    foreach {- value} [regexp -all -inline -line {^cc_\d+ N_QN_\d+ N_10_\d+ ([0-9.e+-]+)f$} $dffhqnx1] {
        set total [expr {$total + $value}]
    }
    set coupling [dict get [mercs::stage::find $dffhqnx1 DFFHQNx1_ASAP7_75t_R QN] coupling]
    # cc_54 and cc_55 reach node 9, cc_56 to cc_63 the stage's gate node 10
    list [lsort [dict keys $coupling]] [femto [dict get $coupling 9]] [femto [dict get $coupling 10]] [format %.6f $total]
} -result {{10 9} 0.002489 0.080547 0.080547}

# SMALL CELLS

test small-1 {the inverter of the conversion tests, against a hand count} -body {
    set text [dict get [mercs::kit::cell_netlist [file join $cases small_netlist.sp] INVTEST] text]
    set stage [mercs::stage::find $text INVTEST Y]
    # c1 of PM_INVTEST%Y is 0.03 fF, and cc_1 joins N_M0_d to node A with 0.0042 fF
    list [side $stage nmos devices nfin rail] [side $stage pmos devices nfin rail] \
        [femto [dict get $stage wiring_cap]] [femto [dict get $stage coupling A]]
} -result {{N0 3 VSS} {N1 3 VDD} 0.030000 0.004200}

test small-2 {an nmos whose output side is named its source} -body {
    set stage [mercs::stage::find [case_text SWAPPED] SWAPPED Y]
    list [side $stage nmos devices nfin drains rail] [side $stage pmos devices nfin drains rail]
} -result {{N0 2 N_M0_s VSS} {N1 3 N_M1_d VDD}}

# GATE GROUPS

test groups-1 {two nmos on one gate net and one on another, with unequal fins} -body {
    # N0 (2 fins) and N2 (2 fins, gate spelled n_m0_g) give 4 on N_M0_g, N1 gives 3
    set stage [mercs::stage::find [case_text GROUPS] GROUPS Y]
    list [side $stage nmos groups nfin gates] [side $stage pmos groups nfin]
} -result {{{{N_M0_g 4} {N_M1_g 3}} 7 {N_M0_g N_M1_g n_m0_g}} {{{N_M3_g 3}} 3}}

test groups-2 {the same devices in the other order, so the other spelling comes first} -body {
    set text [case_text GROUPS]
    set first "N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2"
    set last "N2 N_M2_d n_m0_g VSS VSS nmos_rvt L=2e-08 nfin=2"
    set stage [mercs::stage::find [string map [list $first $last $last $first] $text] GROUPS Y]
    list [side $stage nmos devices groups nfin]
} -result {{{N2 N1 N0} {{n_m0_g 4} {N_M1_g 3}} 7}}

# NODES OF SHARED NETS

test nodes-1 {gate nets on two instances of the same node} -body {
    # cc_1 joins N_M0_d to the pmos gate net N_M1_g with 0.0042 fF
    set stage [mercs::stage::find [case_text SAMETWO] SAMETWO Y]
    list [side $stage nmos gate_node groups] [side $stage pmos gate_node groups] \
        [dict keys [dict get $stage coupling]] [femto [dict get $stage coupling A]]
} -result {{A {{N_M0_g 2}}} {A {{N_M1_g 3}}} A 0.004200}

test nodes-2 {a net on two nodes that the stage never asks about} -body {
    set stage [mercs::stage::find [case_text UNASKED] UNASKED Y]
    list [side $stage nmos gate_node] [side $stage pmos gate_node] [dict get $stage coupling]
} -result {A A {}}

# ERRORS

test error-1 {drains on the output's subcircuit with no resistor to the port} -body {
    error_of {mercs::stage::find [case_text NOPATH] NOPATH Y}
} -result {MERCS-1023 no device of NOPATH reaches Y through PM_NOPATH%Y}

test error-2 {an output subcircuit that holds no device net} -body {
    error_of {mercs::stage::find [case_text NODEVICE] NODEVICE Y}
} -result {MERCS-1023 no device of NODEVICE reaches Y through PM_NODEVICE%Y}

test error-3 {a missing cell, a missing port and a port with no subcircuit} -body {
    set text [case_text SWAPPED]
    list [error_of {mercs::stage::find $text NOSUCH Y}] [error_of {mercs::stage::find $text SWAPPED Z}] \
        [error_of {mercs::stage::find [string map {PM_SWAPPED%Y PM_SWAPPED%W} $text] SWAPPED Y}]
} -result {{MERCS-1020 cell NOSUCH has no subcircuit in the netlist} {MERCS-1021 cell SWAPPED has no port Z} {MERCS-1021 port Y of SWAPPED has no subcircuit PM_SWAPPED%Y}}

test error-4 {a garbled or missing nfin on DFFHQNx1} -body {
    list [error_of {mercs::stage::find [string map {"nmos_rvt L=2e-08 nfin=3\n" "nmos_rvt L=2e-08 nfin=3x\n"} $dffhqnx1] DFFHQNx1_ASAP7_75t_R QN}] \
        [error_of {mercs::stage::find [string map {"N23 N_M23_d N_M23_g VDD VDD pmos_rvt L=2e-08 nfin=3" "N23 N_M23_d N_M23_g VDD VDD pmos_rvt L=2e-08"} $dffhqnx1] DFFHQNx1_ASAP7_75t_R QN}] \
        [error_of {mercs::stage::find [string map {"nfin=2\n" "nfin=0\n"} $dffhqnx1] DFFHQNx1_ASAP7_75t_R QN}]
} -result {{MERCS-1030 DFFHQNx1_ASAP7_75t_R N2: nfin '3x' is not a whole number of fins} {MERCS-1030 DFFHQNx1_ASAP7_75t_R N23: no nfin} {MERCS-1030 DFFHQNx1_ASAP7_75t_R N0: nfin '0' is not a whole number of fins}}

test error-5 {a garbled capacitor in the output's subcircuit} -body {
    error_of {mercs::stage::find [string map {"c3 7 vss 0.0384315f" "c3 7 vss 0.03843,15f"} $dffhqnx1] DFFHQNx1_ASAP7_75t_R QN}
} -result {MERCS-1030 PM_DFFHQNx1_ASAP7_75t_R%QN c3: value '0.03843,15f' is not a number}

test error-6 {an output with no pmos, after a stage with one} -body {
    set one_side [string map {"N23 N_M23_d N_M23_g VDD VDD pmos_rvt L=2e-08 nfin=3" "* removed"} $dffhqnx1]
    list [error_of {mercs::stage::find [case_text OPEN] OPEN Y}] \
        [error_of {mercs::stage::find $one_side DFFHQNx1_ASAP7_75t_R QN}]
} -result {{MERCS-1024 OPEN has no pmos device on Y} {MERCS-1024 DFFHQNx1_ASAP7_75t_R has no pmos device on QN}}

test error-7 {two nmos on the output with gates on different nodes} -body {
    error_of {mercs::stage::find [case_text SPLIT] SPLIT Y}
} -result {MERCS-1025 nmos devices N0 N1 of SPLIT on Y have gates on nodes A, B, not one stage}

test error-8 {a stacked nmos and mixed pmos models} -body {
    list [error_of {mercs::stage::find [case_text STACKED] STACKED Y}] \
        [error_of {mercs::stage::find [case_text MIXED] MIXED Y}]
} -result {{MERCS-1026 STACKED N0 drives Y from N_M0_s, not from its rail VSS} {MERCS-1028 pmos devices N1 N2 of MIXED on Y have models pmos_lvt, pmos_rvt}}

test error-9 {an output subcircuit instance whose nets do not match its pins} -body {
    set text [string map {"x_PM_SWAPPED%Y vss Y N_M0_s N_M1_d PM_SWAPPED%Y" "x_PM_SWAPPED%Y vss Y N_M0_s PM_SWAPPED%Y"} [case_text SWAPPED]]
    error_of {mercs::stage::find $text SWAPPED Y}
} -result {MERCS-1022 PM_SWAPPED%Y has 4 pins but its instance in SWAPPED has 3 nets}

test error-10 {a subcircuit not closed by .ends} -body {
    set text [string trimright [case_text SWAPPED]]
    list [error_of {mercs::stage::find [string range $text 0 end-5] SWAPPED Y}] \
        [error_of {mercs::stage::find [string map {".ends\n\n.subckt SWAPPED" "\n.subckt SWAPPED"} $text] SWAPPED Y}]
} -result {{MERCS-1032 subcircuit SWAPPED is not closed by .ends} {MERCS-1032 subcircuit PM_SWAPPED%Y is not closed by .ends}}

test error-11 {an element the finder does not know, in the output's subcircuit and as a device} -body {
    set text [case_text SWAPPED]
    list [error_of {mercs::stage::find [string map {"r2 1 2 2.0" "l2 1 2 2.0n"} $text] SWAPPED Y}] \
        [error_of {mercs::stage::find [string map {"N1 N_M1_d N_M1_g VDD VDD" "N1 N_M1_d N_M1_g VDD"} $text] SWAPPED Y}]
} -result {{MERCS-1031 PM_SWAPPED%Y: element 'l2 1 2 2.0n' is not understood} {MERCS-1031 SWAPPED N1: element 'N1 N_M1_d N_M1_g VDD pmos_rvt L=2e-08 nfin=3' is not understood}}

test error-12 {a device with both sides on the output, and a model of neither kind} -body {
    set text [case_text SWAPPED]
    list [error_of {mercs::stage::find [string map {"N1 N_M1_d N_M1_g VDD" "N1 N_M1_d N_M1_g N_M0_s"} $text] SWAPPED Y}] \
        [error_of {mercs::stage::find [string map {pmos_rvt pfet} $text] SWAPPED Y}]
} -result {{MERCS-1029 SWAPPED N1 has both drain and source on Y} {MERCS-1027 SWAPPED N1 on Y has model pfet, neither nmos nor pmos}}

test error-13 {a gate net on the subcircuits of two nodes} -body {
    error_of {mercs::stage::find [case_text GATETWO] GATETWO Y}
} -result {MERCS-1033 GATETWO net N_M0_g lies on nodes A, B, not one}

test error-14 {the far net of a coupling capacitor on the subcircuits of two nodes} -body {
    error_of {mercs::stage::find [case_text COUPLETWO] COUPLETWO Y}
} -result {MERCS-1033 COUPLETWO net N_X_5 lies on nodes A, B, not one}

cleanupTests
