# Cost of a table point

Written by `bin/mercs bench/cost.tcl` at commit 460d47d (deck of the working tree), on a machine with 8 cores. Our deck is DFFHQNx1_ASAP7_75t_R CLK to QN at tt_0p70v_25c, slew 40 ps, all 7 loads (each point measures both output edges); signoff's is its arcs deck for the same cell and corner from `signoff run signoff/ci.toml`, with 9 runs, each counted as a point. Both run at once in each round.

| round | ours, CPU s | signoff's, CPU s | ours, CPU s a point | signoff's, CPU s a point | ratio |
|---|---|---|---|---|---|
| 1 | 7.86 | 4.47 | 1.123 | 0.497 | 2.26 |
| 2 | 8.20 | 4.46 | 1.171 | 0.496 | 2.36 |
| 3 | 8.62 | 6.10 | 1.231 | 0.678 | 1.82 |

Median ratio: 2.26 (bar 1.5). Our deck took 978 timepoints a run of a load, the coarse run included. A point's run took 1003 timepoints, 411 of them before the stored window (power-up and state setting) and 592 in it (both measured edges, the clock's return and the data change).
