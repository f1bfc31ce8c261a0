# CCS and receiver checks

Written by `tclsh reports/ccs_checks.tcl` from one run of `bin/mercs chars/ccs_checks.tcl` at commit 9a7888a, on the CI sample (DFFHQNx1_ASAP7_75t_R, CLK to QN). Times are in ps, capacitances in fF, and each bound is 5% or 2 ps (replay, OpenSTA) or 10% (receiver capacitance).

## ss_0p63v_125c

Replay of each vector into its load alone, against the library's NLDM entry:

```
cell                   arc         slew_ps  load_fF edge  delay_lib  delay_rep    error  trans_lib  trans_rep    error result
DFFHQNx1_ASAP7_75t_R   CLK-QN            5     0.72 rise     73.039     73.119   +0.080     30.230     30.498   +0.268 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN            5     0.72 fall     74.808     74.775   -0.034     33.581     33.882   +0.301 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN            5    46.08 rise    391.127    393.326   +2.199    695.811    706.117  +10.306 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN            5    46.08 fall    337.426    338.636   +1.210    505.318    510.748   +5.430 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN          320     0.72 rise    135.959    135.825   -0.134     30.290     30.471   +0.181 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN          320     0.72 fall    138.035    137.871   -0.164     33.763     34.072   +0.309 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN          320    46.08 rise    454.094    455.956   +1.862    695.803    704.908   +9.105 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN          320    46.08 fall    400.845    402.056   +1.211    505.298    510.631   +5.333 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN           40     5.76 rise    127.845    127.959   +0.114    103.410    104.132   +0.722 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN           40     5.76 fall    129.722    129.870   +0.148     88.830     89.401   +0.571 pass
```

OpenSTA with ccs_ceff at 250 ps and 35 fF, off the grid in both axes, against a direct ngspice run (dmp_ceff_elmore on the NLDM tables for information):

```
OpenSTA point: DFFHQNx1_ASAP7_75t_R CLK-QN at ss_0p63v_125c, slew 250 ps, load 35 fF, asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib
edge    ngspice   ccs_ceff    error  dmp_ceff_elmore    error result
rise    369.632    372.544   +2.912          368.634   -0.999 pass
fall    332.374    332.370   -0.003          331.335   -1.038 pass
```

Receiver capacitance at 160 ps against ngspice's own integration of a ramp four times slower than the 40 ps capacitance slew; the last two columns show the 40 ps entry, for information:

```
cell pin capacitance library_fF_at_160ps second_method_fF error_pct library_fF_at_40ps difference_pct
DFFHQNx1_ASAP7_75t_R CLK c1_rise 0.3308 0.3308 -0.00 0.3166 -4.30
DFFHQNx1_ASAP7_75t_R CLK c2_rise 0.6032 0.6032 -0.00 0.4461 -26.04
DFFHQNx1_ASAP7_75t_R CLK c1_fall 0.3363 0.3363 -0.00 0.3214 -4.43
DFFHQNx1_ASAP7_75t_R CLK c2_fall 0.5751 0.5751 +0.00 0.4245 -26.18
DFFHQNx1_ASAP7_75t_R D c1_rise 0.4603 0.4603 -0.00 0.4126 -10.37
DFFHQNx1_ASAP7_75t_R D c2_rise 0.6325 0.6325 -0.00 0.5978 -5.49
DFFHQNx1_ASAP7_75t_R D c1_fall 0.4841 0.4841 -0.00 0.4358 -9.99
DFFHQNx1_ASAP7_75t_R D c2_fall 0.5898 0.5898 +0.00 0.5450 -7.60
```

## ff_0p77v_125c

Replay of each vector into its load alone, against the library's NLDM entry:

```
cell                   arc         slew_ps  load_fF edge  delay_lib  delay_rep    error  trans_lib  trans_rep    error result
DFFHQNx1_ASAP7_75t_R   CLK-QN            5     0.72 rise     37.072     37.084   +0.012     15.262     15.385   +0.123 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN            5     0.72 fall     36.505     36.406   -0.098     16.247     16.364   +0.117 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN            5    46.08 rise    181.808    182.719   +0.911    324.712    327.786   +3.074 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN            5    46.08 fall    166.591    167.269   +0.678    266.090    268.576   +2.486 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN          320     0.72 rise     67.707     67.591   -0.115     15.308     15.383   +0.075 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN          320     0.72 fall     68.276     68.141   -0.135     16.678     16.869   +0.190 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN          320    46.08 rise    212.437    213.165   +0.728    324.737    327.381   +2.644 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN          320    46.08 fall    198.421    198.854   +0.433    266.115    268.241   +2.126 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN           40     5.76 rise     65.592     65.601   +0.009     50.135     50.371   +0.235 pass
DFFHQNx1_ASAP7_75t_R   CLK-QN           40     5.76 fall     65.534     65.668   +0.134     45.477     45.823   +0.346 pass
```

OpenSTA with ccs_ceff at 250 ps and 35 fF, off the grid in both axes, against a direct ngspice run (dmp_ceff_elmore on the NLDM tables for information):

```
OpenSTA point: DFFHQNx1_ASAP7_75t_R CLK-QN at ff_0p77v_125c, slew 250 ps, load 35 fF, asap7sc7p5t_SEQ_RVT_ff_0p77v_125c_mercs.lib
edge    ngspice   ccs_ceff    error  dmp_ceff_elmore    error result
rise    175.043    175.252   +0.209          174.500   -0.543 pass
fall    165.219    165.646   +0.427          164.660   -0.559 pass
```

Receiver capacitance at 160 ps against ngspice's own integration of a ramp four times slower than the 40 ps capacitance slew; the last two columns show the 40 ps entry, for information:

```
cell pin capacitance library_fF_at_160ps second_method_fF error_pct library_fF_at_40ps difference_pct
DFFHQNx1_ASAP7_75t_R CLK c1_rise 0.4277 0.4277 -0.00 0.3982 -6.90
DFFHQNx1_ASAP7_75t_R CLK c2_rise 0.6720 0.6720 -0.00 0.6390 -4.90
DFFHQNx1_ASAP7_75t_R CLK c1_fall 0.4219 0.4219 +0.00 0.4027 -4.56
DFFHQNx1_ASAP7_75t_R CLK c2_fall 0.6768 0.6768 -0.00 0.5959 -11.96
DFFHQNx1_ASAP7_75t_R D c1_rise 0.6235 0.6235 -0.00 0.5709 -8.43
DFFHQNx1_ASAP7_75t_R D c2_rise 0.7050 0.7050 -0.00 0.7292 +3.43
DFFHQNx1_ASAP7_75t_R D c1_fall 0.6032 0.6032 +0.00 0.5824 -3.46
DFFHQNx1_ASAP7_75t_R D c2_fall 0.7111 0.7111 -0.00 0.6876 -3.30
```
