# CI sample

Written by `tclsh reports/ci_sample.tcl` from one run of `taskset -c 0,1 env -i PATH=$PATH HOME= bash .ci/run` on a clean clone of commit a96295e. The sample is DFFHQNx1_ASAP7_75t_R, CLK to QN, at the five corners, with NLDM, CCS and receiver capacitance.

| figure | value |
|---|---|
| cores on the machine | 8 |
| cores used | 2 |
| .ci/run wall time | 318 s |
| tests | 202 passed, 0 failed |
| characterisation decks | 70 |
| table points | 245 |
| characterisation wall time | 202.0 s |
| ngspice CPU time | 400.9 s |
| CPU seconds per table point | 1.64 |
| ngspice timepoints per table point | 1180 |
| CCS and receiver checks | passed |
| signoff verdict | SIGNOFF PASS ci: 6 passed; not applicable: lock, spec, goals |
| kit median error, tt_0p70v_25c | 4.04 % (bound 25 %) |
| kit median error, ss_0p63v_100c | 6.30 % (bound 25 %) |
| kit median error, ff_0p77v_0c | 2.36 % (bound 25 %) |

The kit ships no tables at ss_0p63v_125c and ff_0p77v_125c, so they have no kit median.
The plan budgets about 1.4 CPU seconds a table point. The CPU time includes the receiver decks, and ngspice's timepoints count every run of a deck, its coarse run included.
The clone lay outside the workspace, so signoff found no lock there to compare with.
