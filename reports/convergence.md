# Step and hold convergence

Written by `bin/mercs bench/convergence.tcl` at commit 460d47d (deck settings of the working tree), for DFFHQNx1_ASAP7_75t_R CLK to QN. Each figure is the largest change against the chosen settings, in percent, over both edges; the bound is 0.2 %. The CCS charge is the integral of the written vector, and C dV the load's charge between the vector's ends in the same run.

| corner | slew (ps) | load (fF) | variant | delay | transition | CCS charge | C dV | result |
|---|---|---|---|---|---|---|---|---|
| ff_0p77v_0c | 5 | 0.72 | half_step | 0.014 | 0.100 | 0.328 | 0.005 | MISSED |
| ff_0p77v_0c | 5 | 0.72 | double_hold | 0.016 | 0.016 | 0.194 | 0.002 | met |
| ff_0p77v_0c | 5 | 0.72 | default_abstol | 0.012 | 0.017 | 0.366 | 0.003 | MISSED |
| ff_0p77v_0c | 5 | 46.08 | half_step | 0.017 | 0.048 | 0.085 | 0.000 | met |
| ff_0p77v_0c | 5 | 46.08 | double_hold | 0.005 | 0.003 | 0.003 | 0.000 | met |
| ff_0p77v_0c | 5 | 46.08 | default_abstol | 0.012 | 0.008 | 0.007 | 0.000 | met |
| ff_0p77v_0c | 40 | 0.72 | half_step | 0.008 | 0.077 | 0.154 | 0.003 | met |
| ff_0p77v_0c | 40 | 0.72 | double_hold | 0.025 | 0.019 | 0.008 | 0.007 | met |
| ff_0p77v_0c | 40 | 0.72 | default_abstol | 0.009 | 0.034 | 0.039 | 0.003 | met |
| ff_0p77v_0c | 40 | 46.08 | half_step | 0.020 | 0.049 | 0.094 | 0.000 | met |
| ff_0p77v_0c | 40 | 46.08 | double_hold | 0.004 | 0.004 | 0.004 | 0.000 | met |
| ff_0p77v_0c | 40 | 46.08 | default_abstol | 0.011 | 0.007 | 0.004 | 0.000 | met |
| ff_0p77v_0c | 320 | 0.72 | half_step | 0.025 | 0.075 | 0.069 | 0.002 | met |
| ff_0p77v_0c | 320 | 0.72 | double_hold | 0.009 | 0.018 | 0.024 | 0.001 | met |
| ff_0p77v_0c | 320 | 0.72 | default_abstol | 0.006 | 0.006 | 0.030 | 0.000 | met |
| ff_0p77v_0c | 320 | 46.08 | half_step | 0.014 | 0.049 | 0.101 | 0.000 | met |
| ff_0p77v_0c | 320 | 46.08 | double_hold | 0.003 | 0.002 | 0.017 | 0.000 | met |
| ff_0p77v_0c | 320 | 46.08 | default_abstol | 0.001 | 0.013 | 0.020 | 0.000 | met |
| ss_0p63v_125c | 5 | 0.72 | half_step | 0.011 | 0.135 | 0.101 | 0.002 | met |
| ss_0p63v_125c | 5 | 0.72 | double_hold | 0.123 | 0.100 | 0.065 | 0.003 | met |
| ss_0p63v_125c | 5 | 0.72 | default_abstol | 0.009 | 0.020 | 0.026 | 0.000 | met |
| ss_0p63v_125c | 5 | 46.08 | half_step | 0.012 | 0.020 | 0.037 | 0.000 | met |
| ss_0p63v_125c | 5 | 46.08 | double_hold | 0.030 | 0.001 | 0.021 | 0.001 | met |
| ss_0p63v_125c | 5 | 46.08 | default_abstol | 0.009 | 0.021 | 0.004 | 0.000 | met |
| ss_0p63v_125c | 40 | 0.72 | half_step | 0.024 | 0.145 | 0.118 | 0.020 | met |
| ss_0p63v_125c | 40 | 0.72 | double_hold | 0.068 | 0.083 | 0.019 | 0.019 | met |
| ss_0p63v_125c | 40 | 0.72 | default_abstol | 0.010 | 0.021 | 0.019 | 0.021 | met |
| ss_0p63v_125c | 40 | 46.08 | half_step | 0.002 | 0.015 | 0.077 | 0.000 | met |
| ss_0p63v_125c | 40 | 46.08 | double_hold | 0.025 | 0.002 | 0.002 | 0.001 | met |
| ss_0p63v_125c | 40 | 46.08 | default_abstol | 0.011 | 0.023 | 0.004 | 0.000 | met |
| ss_0p63v_125c | 320 | 0.72 | half_step | 0.024 | 0.091 | 0.112 | 0.000 | met |
| ss_0p63v_125c | 320 | 0.72 | double_hold | 0.017 | 0.038 | 0.027 | 0.001 | met |
| ss_0p63v_125c | 320 | 0.72 | default_abstol | 0.008 | 0.013 | 0.088 | 0.000 | met |
| ss_0p63v_125c | 320 | 46.08 | half_step | 0.027 | 0.011 | 0.044 | 0.000 | met |
| ss_0p63v_125c | 320 | 46.08 | double_hold | 0.005 | 0.000 | 0.001 | 0.000 | met |
| ss_0p63v_125c | 320 | 46.08 | default_abstol | 0.008 | 0.023 | 0.011 | 0.000 | met |

| variant | timepoints per run of a load, mean |
|---|---|
| chosen | 1054 |
| half_step | 1525 |
| double_hold | 1199 |
| default_abstol | 1057 |

Chosen settings: abstol 1e-9, tmax 20e-12, coarse_tmax 20e-12, slew_divisor 13, output_half_count 20, input_divisor 100, input_half_count 12, hold_factor 4, hold_min 100e-12, settle_min 300e-12.
