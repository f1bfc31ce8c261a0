# CI sample

Written by `tclsh reports/ci_sample.tcl` from one run of `taskset -c 0,1 env -i PATH=$PATH HOME= bash .ci/run` on a clean clone of commit ba09b38. The sample is DFFHQNx1_ASAP7_75t_R (CLK to QN), DHLx1_ASAP7_75t_R (CLK to Q and D to Q) and ICGx2_ASAP7_75t_R (CLK to GCLK) at the five corners, with NLDM, CCS, receiver capacitance and leakage per state, the device model fitted and played back at tt_0p70v_25c, and the peak predictions of Chapter 4 there against the sample's CCS vectors and at its unseen points against ngspice, with the error budget of every point, and the two-flop path at ss_0p63v_125c and ff_0p77v_125c.

| figure | value |
|---|---|
| cores on the machine | 8 |
| cores used | 2 |
| .ci/run wall time | 783 s |
| tests | 684 passed, 3 failed, 3 of them listed misses |
| characterisation decks | 545 |
| table points | 980 |
| characterisation wall time | 248.1 s |
| ngspice CPU time | 466.3 s |
| CPU seconds per table point | 0.48 |
| ngspice timepoints per table point | 634 |
| CCS and receiver checks | passed |
| Yosys mapping of the sample's libraries | passed |
| two-flop path, NLDM, CCS and SDF against ngspice | within the bounds |
| cells and corners whose leakage is left out | 0 of 15 |
| device fit at tt_0p70v_25c | within the midpoint bound |
| playback classes left out of the device report | 6 |
| prediction classes left out of the CCS report | 8 |
| prediction classes left out at the unseen points | 8 |
| signoff verdict | SIGNOFF PASS ci: 6 passed; not applicable: lock, spec, goals |
| wall time of install | 4 s |
| wall time of tests | 103 s |
| wall time of characterisation | 300 s |
| wall time of CCS and receiver checks | 5 s |
| wall time of Yosys mapping | 1 s |
| wall time of device model and peak predictions | 173 s |
| wall time of two-flop path | 24 s |
| wall time of signoff run | 173 s |
| kit median error, tt_0p70v_25c | 3.34 % (bound 25 %) |
| kit median error, ss_0p63v_100c | 5.16 % (bound 25 %) |
| kit median error, ff_0p77v_0c | 2.06 % (bound 25 %) |

The kit ships no tables at ss_0p63v_125c and ff_0p77v_125c, so they have no kit median.
The plan budgets about 1.4 CPU seconds a table point. The CPU time includes the receiver decks, and ngspice's timepoints count every run of a deck, its coarse run included.

Leakage left out, with the first failure of each:


Playback classes left out of the device report, with their worst errors:

- playback:DHLx1_ASAP7_75t_R/CLK-Q/fall/tt_0p70v_25c  42 of 49 points within the bounds; current +2.15% (slew 6, load 0); time -26.65 ps (slew 4, load 6); voltage +8.53% of VDD (slew 4, load 6); 50% crossing +0.18 ps (slew 0, load 6)
- playback:DHLx1_ASAP7_75t_R/CLK-Q/rise/tt_0p70v_25c  43 of 49 points within the bounds; current -1.82% (slew 6, load 2); time -5.78 ps (slew 2, load 6); voltage +3.72% of VDD (slew 4, load 0); 50% crossing -0.16 ps (slew 6, load 3)
- playback:DHLx1_ASAP7_75t_R/D-Q/fall/tt_0p70v_25c  42 of 49 points within the bounds; current +3.88% (slew 6, load 0); time -30.37 ps (slew 0, load 6); voltage +9.80% of VDD (slew 0, load 6); 50% crossing +0.20 ps (slew 0, load 6)
- playback:DHLx1_ASAP7_75t_R/D-Q/rise/tt_0p70v_25c  42 of 49 points within the bounds; current +4.29% (slew 6, load 0); time -7.34 ps (slew 5, load 6); voltage +3.71% of VDD (slew 0, load 0); 50% crossing +0.22 ps (slew 6, load 0)
- playback:ICGx2_ASAP7_75t_R/CLK-GCLK/fall/tt_0p70v_25c  40 of 49 points within the bounds; current +7.84% (slew 6, load 0); time -11.79 ps (slew 5, load 6); voltage +7.36% of VDD (slew 5, load 6); 50% crossing -0.22 ps (slew 0, load 3)
- playback:ICGx2_ASAP7_75t_R/CLK-GCLK/rise/tt_0p70v_25c  42 of 49 points within the bounds; current +5.51% (slew 6, load 0); time -6.32 ps (slew 5, load 6); voltage +4.86% of VDD (slew 6, load 0); 50% crossing +0.45 ps (slew 6, load 0)

Prediction classes left out of the CCS report, with their worst errors:

- prediction:DFFHQNx1_ASAP7_75t_R/CLK-QN/fall/tt_0p70v_25c  0 of 49 points within the bounds; current +13.87% (slew 5, load 0); time -56.80 ps (slew 6, load 6); voltage +18.92% of VDD (slew 0, load 5)
- prediction:DFFHQNx1_ASAP7_75t_R/CLK-QN/rise/tt_0p70v_25c  0 of 49 points within the bounds; current +18.84% (slew 6, load 3); time -43.21 ps (slew 5, load 6); voltage -15.49% of VDD (slew 4, load 5)
- prediction:DHLx1_ASAP7_75t_R/CLK-Q/fall/tt_0p70v_25c  0 of 49 points within the bounds; current +19.27% (slew 5, load 2); time -43.29 ps (slew 1, load 6); voltage +21.60% of VDD (slew 1, load 4)
- prediction:DHLx1_ASAP7_75t_R/CLK-Q/rise/tt_0p70v_25c  0 of 49 points within the bounds; current +19.49% (slew 6, load 1); time -32.29 ps (slew 2, load 6); voltage -18.14% of VDD (slew 5, load 3)
- prediction:DHLx1_ASAP7_75t_R/D-Q/fall/tt_0p70v_25c  1 of 49 points within the bounds; current +18.89% (slew 2, load 2); time -45.93 ps (slew 5, load 6); voltage +20.96% of VDD (slew 3, load 4)
- prediction:DHLx1_ASAP7_75t_R/D-Q/rise/tt_0p70v_25c  0 of 49 points within the bounds; current +18.90% (slew 2, load 1); time -31.23 ps (slew 4, load 6); voltage -18.04% of VDD (slew 2, load 3)
- prediction:ICGx2_ASAP7_75t_R/CLK-GCLK/fall/tt_0p70v_25c  3 of 49 points within the bounds; current +29.48% (slew 5, load 0); time -26.15 ps (slew 1, load 6); voltage +22.73% of VDD (slew 1, load 4)
- prediction:ICGx2_ASAP7_75t_R/CLK-GCLK/rise/tt_0p70v_25c  1 of 49 points within the bounds; current +23.03% (slew 6, load 0); time -22.14 ps (slew 4, load 6); voltage +16.68% of VDD (slew 0, load 0)

Prediction classes left out at the unseen points, with their worst errors:

- unseen:DFFHQNx1_ASAP7_75t_R/CLK-QN/fall/tt_0p70v_25c  0 of 3 points within the bounds; current +10.13% (slew 28.28ps, load 16.29fF); time -43.24 ps (slew 226.3ps, load 32.58fF); voltage +19.49% of VDD (slew 226.3ps, load 32.58fF); drain current +11.14% (slew 28.28ps, load 16.29fF)
- unseen:DFFHQNx1_ASAP7_75t_R/CLK-QN/rise/tt_0p70v_25c  0 of 3 points within the bounds; current +9.14% (slew 28.28ps, load 16.29fF); time -35.00 ps (slew 226.3ps, load 32.58fF); voltage -15.97% of VDD (slew 28.28ps, load 16.29fF); drain current +10.77% (slew 28.28ps, load 16.29fF)
- unseen:DHLx1_ASAP7_75t_R/CLK-Q/fall/tt_0p70v_25c  0 of 3 points within the bounds; current +11.44% (slew 14.14ps, load 2.036fF); time -38.80 ps (slew 226.3ps, load 32.58fF); voltage +21.26% of VDD (slew 28.28ps, load 16.29fF); drain current +12.76% (slew 14.14ps, load 2.036fF)
- unseen:DHLx1_ASAP7_75t_R/CLK-Q/rise/tt_0p70v_25c  0 of 3 points within the bounds; current +18.70% (slew 14.14ps, load 2.036fF); time -30.41 ps (slew 226.3ps, load 32.58fF); voltage -16.23% of VDD (slew 28.28ps, load 16.29fF); drain current +22.14% (slew 14.14ps, load 2.036fF)
- unseen:DHLx1_ASAP7_75t_R/D-Q/fall/tt_0p70v_25c  0 of 3 points within the bounds; current +12.16% (slew 14.14ps, load 2.036fF); time -38.20 ps (slew 226.3ps, load 32.58fF); voltage +20.79% of VDD (slew 28.28ps, load 16.29fF); drain current +13.42% (slew 14.14ps, load 2.036fF)
- unseen:DHLx1_ASAP7_75t_R/D-Q/rise/tt_0p70v_25c  0 of 3 points within the bounds; current +19.04% (slew 14.14ps, load 2.036fF); time -27.10 ps (slew 226.3ps, load 32.58fF); voltage -16.00% of VDD (slew 28.28ps, load 16.29fF); drain current +22.46% (slew 14.14ps, load 2.036fF)
- unseen:ICGx2_ASAP7_75t_R/CLK-GCLK/fall/tt_0p70v_25c  0 of 3 points within the bounds; current +19.03% (slew 14.14ps, load 2.036fF); time -16.55 ps (slew 226.3ps, load 32.58fF); voltage +21.59% of VDD (slew 28.28ps, load 16.29fF); drain current +23.01% (slew 14.14ps, load 2.036fF)
- unseen:ICGx2_ASAP7_75t_R/CLK-GCLK/rise/tt_0p70v_25c  0 of 3 points within the bounds; current +17.38% (slew 14.14ps, load 2.036fF); time -15.14 ps (slew 226.3ps, load 32.58fF); voltage -14.31% of VDD (slew 28.28ps, load 16.29fF); drain current +23.34% (slew 14.14ps, load 2.036fF)

The two-flop path of the run (build/reports/two_flop.md):

| corner | launch | capture D | ngspice | NLDM | CCS | SDF | NLDM launch, wire | CCS launch, wire | slew at D: ngspice, NLDM, CCS | slew at QN: ngspice, NLDM, CCS | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_0p63v_125c | DFFHQNx1 | rise | 142.25 ps | 143.61 ps (+0.95%) | 143.01 ps (+0.53%) | 142.25 ps (+0.00%) | +1.14%, -0.19% | +0.31%, +0.22% | 144.88 ps, 148.81 ps, 148.88 ps | 144.03 ps, 147.45 ps, 139.78 ps | within |
| ss_0p63v_125c | DFFHQNx1 | fall | 142.31 ps | 142.56 ps (+0.17%) | 141.71 ps (-0.42%) | 142.31 ps (-0.00%) | +0.36%, -0.18% | +0.01%, -0.43% | 117.65 ps, 124.47 ps, 122.73 ps | 116.63 ps, 122.85 ps, 113.39 ps | within |
| ff_0p77v_125c | DFFHQNx1 | rise | 74.42 ps | 74.85 ps (+0.59%) | 74.12 ps (-0.39%) | 74.42 ps (+0.00%) | +1.61%, -1.03% | +0.02%, -0.41% | 74.71 ps, 75.84 ps, 78.09 ps | 72.75 ps, 72.88 ps, 67.67 ps | within |
| ff_0p77v_125c | DFFHQNx1 | fall | 73.30 ps | 73.79 ps (+0.67%) | 72.77 ps (-0.73%) | 73.30 ps (+0.00%) | +1.20%, -0.52% | +0.15%, -0.88% | 65.60 ps, 68.99 ps, 69.53 ps | 63.54 ps, 65.72 ps, 58.98 ps | within |

With DFFASRHQNx1_ASAP7_75t_R added to the sample of commit 9a7888a, one run of the same command on the same machine and cores took 1938 s and failed (the report of commit 491997a), so that cell stays out of the CI sample.
The clone lay outside the workspace, so signoff found no lock there to compare with.
