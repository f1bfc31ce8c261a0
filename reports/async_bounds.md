# OpenSTA bounds through RESETN

Written by `tclsh reports/async_bounds.tcl` from one run of `bin/mercs chars/bounds.tcl` at commit fe0b96f, on the release libraries of `make lib` at that commit. A path runs from an input port through DFFASRHQNx1_ASAP7_75t_R's RESETN to QN (QN rises) into DFFHQNx1_ASAP7_75t_R's D pin. OpenSTA's `report_checks -path_delay min` must take the table of the fastest group of RESETN states and `-path_delay max` that of the slowest, each within 5% or 2 ps of a direct ngspice run of the state that group is characterised in, at the same slew and load (the load includes the D pin's rise capacitance). Times are in ps.

## tt_0p70v_25c

```
OpenSTA min and max through DFFASRHQNx1_ASAP7_75t_R RESETN to QN at tt_0p70v_25c, slew 10 ps, load 5.76 fF with the D pin, asap7sc7p5t_SEQ_RVT_tt_0p70v_25c_mercs.lib
path state           ngspice        sta    error result
min  CLK0D0SETN1      76.082     76.056   -0.026 pass
max  CLK1D1SETN1      91.971     91.849   -0.122 pass
```

## ss_0p63v_125c

```
OpenSTA min and max through DFFASRHQNx1_ASAP7_75t_R RESETN to QN at ss_0p63v_125c, slew 10 ps, load 5.76 fF with the D pin, asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib
path state           ngspice        sta    error result
min  CLK0D0SETN1     118.398    118.399   +0.001 pass
max  CLK1D1SETN1     143.073    142.935   -0.138 pass
```
