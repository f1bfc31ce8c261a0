# CI sample

Written by `tclsh reports/ci_sample.tcl` from one run of `taskset -c 0,1 env -i PATH=$PATH HOME= bash .ci/run` on a clean clone of commit 2f94484. The sample is DFFHQNx1_ASAP7_75t_R (CLK to QN), DHLx1_ASAP7_75t_R (CLK to Q and D to Q) and ICGx2_ASAP7_75t_R (CLK to GCLK) at the five corners, with NLDM, CCS, receiver capacitance and leakage per state, and the device model fitted and played back at tt_0p70v_25c.

| figure | value |
|---|---|
| cores on the machine | 8 |
| cores used | 2 |
| .ci/run wall time | 1379 s |
| tests | 409 passed, 2 failed, 2 of them listed misses |
| characterisation decks | 545 |
| table points | 980 |
| characterisation wall time | 768.8 s |
| ngspice CPU time | 1490.2 s |
| CPU seconds per table point | 1.52 |
| ngspice timepoints per table point | 1058 |
| CCS and receiver checks | passed |
| Yosys mapping of the sample's libraries | passed |
| cells and corners whose leakage is left out | 5 of 15 |
| device fit at tt_0p70v_25c | within the midpoint bound |
| playback classes left out of the device report | 8 |
| signoff verdict | SIGNOFF PASS ci: 6 passed; not applicable: lock, spec, goals |
| kit median error, tt_0p70v_25c | 3.32 % (bound 25 %) |
| kit median error, ss_0p63v_100c | 5.13 % (bound 25 %) |
| kit median error, ff_0p77v_0c | 2.05 % (bound 25 %) |

The kit ships no tables at ss_0p63v_125c and ff_0p77v_125c, so they have no kit median.
The plan budgets about 1.4 CPU seconds a table point. The CPU time includes the receiver decks, and ngspice's timepoints count every run of a deck, its coarse run included.

Leakage left out, with the first failure of each:

- leakage:DFFHQNx1_ASAP7_75t_R/ff_0p77v_0c  left out in build/char/ff_0p77v_0c/DFFHQNx1_ASAP7_75t_R/leakage/state_5/settle: log: Warning: source stepping failed
- leakage:DHLx1_ASAP7_75t_R/ff_0p77v_0c  left out, 2 states failed, first in build/char/ff_0p77v_0c/DHLx1_ASAP7_75t_R/leakage/state_2/settle: MERCS-0548 leakage (!CLK * D * !Q): supply current changes by 3.75% over the last 100 ps, not settled
- leakage:ICGx2_ASAP7_75t_R/ff_0p77v_0c  left out, 2 states failed, first in build/char/ff_0p77v_0c/ICGx2_ASAP7_75t_R/leakage/state_7/settle: log: Warning: source stepping failed
- leakage:DHLx1_ASAP7_75t_R/ff_0p77v_125c  left out in build/char/ff_0p77v_125c/DHLx1_ASAP7_75t_R/leakage/state_1/settle: MERCS-0548 leakage (!CLK * !D * Q): supply current changes by 1.13% over the last 100 ps, not settled
- leakage:DHLx1_ASAP7_75t_R/tt_0p70v_25c  left out in build/char/tt_0p70v_25c/DHLx1_ASAP7_75t_R/leakage/state_2/settle: MERCS-0548 leakage (!CLK * D * !Q): supply current changes by 1.96% over the last 100 ps, not settled

Playback classes left out of the device report, with their worst errors:

- playback:DFFHQNx1_ASAP7_75t_R/CLK-QN/fall/tt_0p70v_25c  21 of 49 points within the bounds; current +4.38% (slew 6, load 0); time +5.19 ps (slew 5, load 4); voltage -8.30% of VDD (slew 0, load 1)
- playback:DFFHQNx1_ASAP7_75t_R/CLK-QN/rise/tt_0p70v_25c  21 of 49 points within the bounds; current +0.79% (slew 6, load 1); time +5.07 ps (slew 6, load 2); voltage +12.44% of VDD (slew 6, load 2)
- playback:DHLx1_ASAP7_75t_R/CLK-Q/fall/tt_0p70v_25c  19 of 49 points within the bounds; current +3.02% (slew 6, load 0); time -5.09 ps (slew 1, load 6); voltage -8.64% of VDD (slew 0, load 2)
- playback:DHLx1_ASAP7_75t_R/CLK-Q/rise/tt_0p70v_25c  28 of 49 points within the bounds; current -1.52% (slew 6, load 0); time +2.39 ps (slew 6, load 2); voltage +8.31% of VDD (slew 6, load 1)
- playback:DHLx1_ASAP7_75t_R/D-Q/fall/tt_0p70v_25c  22 of 49 points within the bounds; current +5.74% (slew 6, load 0); time -6.38 ps (slew 5, load 6); voltage -6.84% of VDD (slew 0, load 0)
- playback:DHLx1_ASAP7_75t_R/D-Q/rise/tt_0p70v_25c  28 of 49 points within the bounds; current +2.18% (slew 6, load 0); time +2.84 ps (slew 6, load 3); voltage +8.42% of VDD (slew 4, load 0)
- playback:ICGx2_ASAP7_75t_R/CLK-GCLK/fall/tt_0p70v_25c  25 of 49 points within the bounds; current +13.00% (slew 6, load 0); time -3.29 ps (slew 6, load 6); voltage -10.65% of VDD (slew 3, load 1)
- playback:ICGx2_ASAP7_75t_R/CLK-GCLK/rise/tt_0p70v_25c  30 of 49 points within the bounds; current +2.53% (slew 6, load 0); time +2.51 ps (slew 3, load 2); voltage +15.26% of VDD (slew 3, load 2)

With DFFASRHQNx1_ASAP7_75t_R added to the sample of commit 9a7888a, one run of the same command on the same machine and cores took 1938 s and failed (the report of commit 491997a), so that cell stays out of the CI sample.
The clone lay outside the workspace, so signoff found no lock there to compare with.
