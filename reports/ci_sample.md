# CI sample

Written by `tclsh reports/ci_sample.tcl` from one run of `taskset -c 0,1 env -i PATH=$PATH HOME= bash .ci/run` on a clean clone of commit 6d882b0. The sample is DFFHQNx1_ASAP7_75t_R (CLK to QN) and ICGx2_ASAP7_75t_R (CLK to GCLK) at the five corners, with NLDM, CCS and receiver capacitance.

| figure | value |
|---|---|
| cores on the machine | 8 |
| cores used | 2 |
| .ci/run wall time | 728 s |
| tests | 260 passed, 2 failed, 2 of them listed misses |
| characterisation decks | 180 |
| table points | 490 |
| characterisation wall time | 428.5 s |
| ngspice CPU time | 828.0 s |
| CPU seconds per table point | 1.69 |
| ngspice timepoints per table point | 1122 |
| CCS and receiver checks | passed |
| signoff verdict | SIGNOFF PASS ci: 6 passed; not applicable: lock, spec, goals |
| kit median error, tt_0p70v_25c | 3.60 % (bound 25 %) |
| kit median error, ss_0p63v_100c | 5.22 % (bound 25 %) |
| kit median error, ff_0p77v_0c | 2.18 % (bound 25 %) |

The kit ships no tables at ss_0p63v_125c and ff_0p77v_125c, so they have no kit median.
The plan budgets about 1.4 CPU seconds a table point. The CPU time includes the receiver decks, and ngspice's timepoints count every run of a deck, its coarse run included.

With DFFASRHQNx1_ASAP7_75t_R added to `chars/ci.tcl` and `signoff/ci.toml` at commit 9a7888a, whose sample was DFFHQNx1 alone (the `[[rebuilt]]` view left out, since the samples would then hold a second cell), one run of the same command on the same machine and cores took 1938 s, exit status 1: its characterisation ran 360 decks for 1470 table points in 1446.2 s (2833.5 CPU s), and the last line was "SIGNOFF FAIL ci (not signed off): 4 passed; failed: faults; not applicable: lock, spec, rebuilt, goals". That is not under 30 minutes, so DFFASRHQNx1_ASAP7_75t_R stays out of the CI sample. Its failed items: error ccs_swap: patch exited with 1: 1 out of 1 hunk FAILED -- saving rejects to file tcl/mercs/liberty.tcl.rej; see build/signoff/ci/faults/ccs_swap/patch.log.
The clone lay outside the workspace, so signoff found no lock there to compare with.
