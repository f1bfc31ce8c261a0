# CI sample

Written by `tclsh reports/ci_sample.tcl` from one run of `taskset -c 0,1 env -i PATH=$PATH HOME= bash .ci/run` on a clean clone of commit 08f7609. The sample is DFFHQNx1_ASAP7_75t_R, CLK to QN, at the five corners.

| figure | value |
|---|---|
| cores on the machine | 8 |
| cores used | 2 |
| .ci/run wall time | 345 s |
| tests | 106 passed, 0 failed |
| characterisation decks | 40 |
| table points | 245 |
| characterisation wall time | 276.7 s |
| ngspice CPU time | 534.5 s |
| CPU seconds per table point | 2.18 |
| signoff verdict | SIGNOFF PASS ci: 6 passed; not applicable: lock, spec, goals |
| kit median error, tt_0p70v_25c | 4.03 % (bound 25 %) |
| kit median error, ss_0p63v_100c | 6.40 % (bound 25 %) |
| kit median error, ff_0p77v_0c | 2.40 % (bound 25 %) |

The kit ships no tables at ss_0p63v_125c and ff_0p77v_125c, so they have no kit median.
The plan budgets about 1.4 CPU seconds a table point.
The clone lay outside the workspace, so signoff found no lock there to compare with.
