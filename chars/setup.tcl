# Kit headers, corners and cell definitions shared by the characterisation
# scripts.

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set kit_nldm [file join $flow_home platforms asap7 lib NLDM]

# HEADERS
foreach process {TT SS FF} {
    read_kit_header -name kit_[string tolower $process] \
        [file join $kit_nldm asap7sc7p5t_SEQ_RVT_${process}_nldm_220123.lib]
}

# CORNERS
define_corner tt_0p70v_25c -process tt -voltage 0.70 -temperature 25 -header kit_tt
define_corner ss_0p63v_100c -process ss -voltage 0.63 -temperature 100 -header kit_ss
define_corner ff_0p77v_0c -process ff -voltage 0.77 -temperature 0 -header kit_ff
define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
define_corner ff_0p77v_125c -process ff -voltage 0.77 -temperature 125 -header kit_ff

# CELLS
foreach cell {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R} {
    define_cell $cell -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -pin_states {CLK {D 0} D {CLK 0}}
    define_arc $cell -from CLK -to QN -type rising_edge
}

# The scan flop: QN takes SI where SE is high, else D.
define_cell SDFHx1_ASAP7_75t_R -pins {CLK D SE SI QN} -clock CLK \
    -ff {IQN IQNN} -clocked_on CLK -next_state {!((D * !SE) + (SI * SE))} -function {QN IQN} \
    -pin_states {CLK {D 0 SE 0 SI 0} D {CLK 0 SE 0 SI 0} SE {CLK 0 D 0 SI 1} SI {CLK 0 D 0 SE 1}}
define_arc SDFHx1_ASAP7_75t_R -from CLK -to QN -type rising_edge

# The asynchronous set and reset flop: RESETN low sets IQN, SETN low clears
# it, and with both low IQN and IQNN are both low.
define_cell DFFASRHQNx1_ASAP7_75t_R -pins {CLK D RESETN SETN QN} -clock CLK \
    -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
    -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L \
    -pin_states {CLK {D 0 RESETN 1 SETN 1} D {CLK 0 RESETN 1 SETN 1} \
                 RESETN {CLK 0 D 0 SETN 1} SETN {CLK 0 D 0 RESETN 1}}
define_arc DFFASRHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
define_arc DFFASRHQNx1_ASAP7_75t_R -from RESETN -to QN -type preset -sense negative_unate
define_arc DFFASRHQNx1_ASAP7_75t_R -from SETN -to QN -type clear -sense positive_unate
define_arc DFFASRHQNx1_ASAP7_75t_R -from SETN -to QN -type preset -sense positive_unate

# The latch: transparent while CLK is high.
define_cell DHLx1_ASAP7_75t_R -pins {CLK D Q} -clock CLK \
    -latch {IQ IQN} -enable CLK -data_in D -function {Q IQ} \
    -pin_states {CLK {D 0} D {CLK 0}}
define_arc DHLx1_ASAP7_75t_R -from CLK -to Q -type rising_edge
define_arc DHLx1_ASAP7_75t_R -from D -to Q -type combinational -sense positive_unate

# The integrated clock gate: its latch is open while CLK is low and holds
# ENA or SE, and GCLK passes CLK while the latch holds a 1.
define_cell ICGx2_ASAP7_75t_R -pins {CLK ENA SE GCLK} -clock CLK \
    -latch {IQ IQN} -enable !CLK -data_in {(ENA + SE)} -function {GCLK {(CLK * IQ)}} \
    -clock_gate {type latch_posedge_precontrol clock CLK enable ENA test SE out GCLK} \
    -pin_states {CLK {ENA 1 SE 0} ENA {CLK 0 SE 0} SE {CLK 0 ENA 0}}
define_arc ICGx2_ASAP7_75t_R -from CLK -to GCLK -type combinational -sense positive_unate
