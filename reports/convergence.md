# Step and hold convergence

Written by `bin/mercs bench/convergence.tcl` at commit 19a60c5 (deck settings of the working tree), for DFFHQNx1_ASAP7_75t_R CLK to QN. Each figure is the largest change against the chosen settings, in percent, over both edges; the bound is 0.2 %. The CCS charge is the integral of the written vector, and C dV the load's charge between the vector's ends in the same run.

| corner | slew (ps) | load (fF) | variant | delay | transition | CCS charge | C dV | result |
|---|---|---|---|---|---|---|---|---|
| ff_0p77v_0c | 5 | 0.72 | half_step | 0.009 | 0.111 | 0.012 | 0.006 | met |
| ff_0p77v_0c | 5 | 0.72 | half_lte_step | 0.019 | 0.039 | 0.028 | 0.006 | met |
| ff_0p77v_0c | 5 | 0.72 | double_hold | 0.023 | 0.019 | 0.004 | 0.007 | met |
| ff_0p77v_0c | 5 | 0.72 | default_abstol | 0.004 | 0.012 | 0.002 | 0.003 | met |
| ff_0p77v_0c | 5 | 0.72 | power_up | 0.034 | 0.007 | 0.032 | 0.011 | met |
| ff_0p77v_0c | 5 | 46.08 | half_step | 0.018 | 0.053 | 0.046 | 0.000 | met |
| ff_0p77v_0c | 5 | 46.08 | half_lte_step | 0.018 | 0.035 | 0.025 | 0.000 | met |
| ff_0p77v_0c | 5 | 46.08 | double_hold | 0.008 | 0.001 | 0.000 | 0.000 | met |
| ff_0p77v_0c | 5 | 46.08 | default_abstol | 0.011 | 0.007 | 0.001 | 0.000 | met |
| ff_0p77v_0c | 5 | 46.08 | power_up | 0.007 | 0.006 | 0.052 | 0.000 | met |
| ff_0p77v_0c | 40 | 0.72 | half_step | 0.009 | 0.091 | 0.016 | 0.003 | met |
| ff_0p77v_0c | 40 | 0.72 | half_lte_step | 0.053 | 0.018 | 0.040 | 0.019 | met |
| ff_0p77v_0c | 40 | 0.72 | double_hold | 0.007 | 0.027 | 0.037 | 0.011 | met |
| ff_0p77v_0c | 40 | 0.72 | default_abstol | 0.002 | 0.013 | 0.006 | 0.002 | met |
| ff_0p77v_0c | 40 | 0.72 | power_up | 0.016 | 0.027 | 0.031 | 0.012 | met |
| ff_0p77v_0c | 40 | 46.08 | half_step | 0.020 | 0.051 | 0.030 | 0.000 | met |
| ff_0p77v_0c | 40 | 46.08 | half_lte_step | 0.019 | 0.030 | 0.040 | 0.001 | met |
| ff_0p77v_0c | 40 | 46.08 | double_hold | 0.005 | 0.003 | 0.012 | 0.000 | met |
| ff_0p77v_0c | 40 | 46.08 | default_abstol | 0.012 | 0.008 | 0.005 | 0.000 | met |
| ff_0p77v_0c | 40 | 46.08 | power_up | 0.004 | 0.003 | 0.056 | 0.000 | met |
| ff_0p77v_0c | 320 | 0.72 | half_step | 0.032 | 0.095 | 0.035 | 0.002 | met |
| ff_0p77v_0c | 320 | 0.72 | half_lte_step | 0.009 | 0.042 | 0.011 | 0.001 | met |
| ff_0p77v_0c | 320 | 0.72 | double_hold | 0.008 | 0.013 | 0.006 | 0.001 | met |
| ff_0p77v_0c | 320 | 0.72 | default_abstol | 0.007 | 0.022 | 0.019 | 0.001 | met |
| ff_0p77v_0c | 320 | 0.72 | power_up | 0.023 | 0.021 | 0.033 | 0.012 | met |
| ff_0p77v_0c | 320 | 46.08 | half_step | 0.013 | 0.049 | 0.047 | 0.000 | met |
| ff_0p77v_0c | 320 | 46.08 | half_lte_step | 0.018 | 0.011 | 0.024 | 0.000 | met |
| ff_0p77v_0c | 320 | 46.08 | double_hold | 0.002 | 0.002 | 0.012 | 0.000 | met |
| ff_0p77v_0c | 320 | 46.08 | default_abstol | 0.005 | 0.014 | 0.013 | 0.000 | met |
| ff_0p77v_0c | 320 | 46.08 | power_up | 0.002 | 0.003 | 0.086 | 0.000 | met |
| ss_0p63v_125c | 5 | 0.72 | half_step | 0.003 | 0.141 | 0.029 | 0.007 | met |
| ss_0p63v_125c | 5 | 0.72 | half_lte_step | 0.020 | 0.068 | 0.009 | 0.004 | met |
| ss_0p63v_125c | 5 | 0.72 | double_hold | 0.134 | 0.092 | 0.008 | 0.003 | met |
| ss_0p63v_125c | 5 | 0.72 | default_abstol | 0.007 | 0.010 | 0.000 | 0.000 | met |
| ss_0p63v_125c | 5 | 0.72 | power_up | 0.098 | 0.113 | 0.045 | 0.013 | met |
| ss_0p63v_125c | 5 | 46.08 | half_step | 0.015 | 0.066 | 0.029 | 0.000 | met |
| ss_0p63v_125c | 5 | 46.08 | half_lte_step | 0.005 | 0.033 | 0.029 | 0.002 | met |
| ss_0p63v_125c | 5 | 46.08 | double_hold | 0.029 | 0.001 | 0.002 | 0.000 | met |
| ss_0p63v_125c | 5 | 46.08 | default_abstol | 0.009 | 0.015 | 0.008 | 0.000 | met |
| ss_0p63v_125c | 5 | 46.08 | power_up | 0.067 | 0.062 | 0.025 | 0.001 | met |
| ss_0p63v_125c | 40 | 0.72 | half_step | 0.039 | 0.119 | 0.051 | 0.008 | met |
| ss_0p63v_125c | 40 | 0.72 | half_lte_step | 0.128 | 0.054 | 0.008 | 0.012 | met |
| ss_0p63v_125c | 40 | 0.72 | double_hold | 0.099 | 0.102 | 0.008 | 0.001 | met |
| ss_0p63v_125c | 40 | 0.72 | default_abstol | 0.006 | 0.025 | 0.001 | 0.001 | met |
| ss_0p63v_125c | 40 | 0.72 | power_up | 0.089 | 0.094 | 0.023 | 0.003 | met |
| ss_0p63v_125c | 40 | 46.08 | half_step | 0.010 | 0.060 | 0.051 | 0.000 | met |
| ss_0p63v_125c | 40 | 46.08 | half_lte_step | 0.021 | 0.017 | 0.042 | 0.000 | met |
| ss_0p63v_125c | 40 | 46.08 | double_hold | 0.026 | 0.016 | 0.037 | 0.000 | met |
| ss_0p63v_125c | 40 | 46.08 | default_abstol | 0.010 | 0.045 | 0.022 | 0.000 | met |
| ss_0p63v_125c | 40 | 46.08 | power_up | 0.059 | 0.051 | 0.054 | 0.001 | met |
| ss_0p63v_125c | 320 | 0.72 | half_step | 0.017 | 0.114 | 0.010 | 0.003 | met |
| ss_0p63v_125c | 320 | 0.72 | half_lte_step | 0.045 | 0.068 | 0.034 | 0.012 | met |
| ss_0p63v_125c | 320 | 0.72 | double_hold | 0.017 | 0.037 | 0.005 | 0.000 | met |
| ss_0p63v_125c | 320 | 0.72 | default_abstol | 0.007 | 0.007 | 0.042 | 0.003 | met |
| ss_0p63v_125c | 320 | 0.72 | power_up | 0.049 | 0.097 | 0.031 | 0.002 | met |
| ss_0p63v_125c | 320 | 46.08 | half_step | 0.028 | 0.042 | 0.055 | 0.000 | met |
| ss_0p63v_125c | 320 | 46.08 | half_lte_step | 0.021 | 0.005 | 0.035 | 0.000 | met |
| ss_0p63v_125c | 320 | 46.08 | double_hold | 0.008 | 0.015 | 0.011 | 0.000 | met |
| ss_0p63v_125c | 320 | 46.08 | default_abstol | 0.008 | 0.036 | 0.019 | 0.000 | met |
| ss_0p63v_125c | 320 | 46.08 | power_up | 0.011 | 0.051 | 0.032 | 0.000 | met |

| variant | timepoints a load point, state or coarse run included, mean |
|---|---|
| chosen | 662 |
| half_step | 1009 |
| half_lte_step | 827 |
| double_hold | 732 |
| default_abstol | 671 |
| power_up | 1205 |

Chosen settings: start saved, abstol 1e-9, trtol 0.15, tmax 40e-12, state_tmax 40e-12, slew_divisor 13, output_half_count 14, input_divisor 100, input_half_count 12, hold_factor 4, hold_min 100e-12, settle_min 300e-12, state_hold 1e-9.
