# Cost of a table point

Written by `bin/mercs bench/cost.tcl` at commit 19a60c5 (deck of the working tree), on a machine with 2 cores. Our deck is DFFHQNx1_ASAP7_75t_R CLK to QN at tt_0p70v_25c, slew 40 ps, all 7 loads (each point measures both output edges); signoff's is its arcs deck for the same cell and corner from `signoff run signoff/ci.toml`, with 11 runs, each counted as a point. Both run at once in each round.

| round | ours, CPU s | signoff's, CPU s | ours, CPU s a point | signoff's, CPU s a point | ratio |
|---|---|---|---|---|---|
| 1 | 3.46 | 4.04 | 0.494 | 0.367 | 1.35 |
| 2 | 2.77 | 4.11 | 0.396 | 0.374 | 1.06 |
| 3 | 3.45 | 3.45 | 0.493 | 0.314 | 1.57 |

Median ratio: 1.35 (bar 1.5, goal 1.0). The state run (power-up, state setting and both edges at the lightest load) took 739 timepoints, 106 a point; each point's falling edge took 241 and its rising edge 242, reruns included.
