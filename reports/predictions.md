# Peak predictions

Written by `bin/mercs chars/device.tcl build/char/release build/lib/release reports tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c` at commit 5832af9, from the tables in build/char/release and the libraries in build/lib/release. Each point is predicted by Chapter 4 of the thesis from the stage's recorded gate waveforms through the equivalent ramp (second_slope). Table points are compared with the CCS vector of the same point, and the unseen points, three per class off the grid in both axes, with their own ngspice run of the table deck, which also gives the driving side's drain current: currents within 5% of the reference, the peak's time within 5% or 2 ps, and the output voltage there within 5% of VDD. Errors are signed, prediction less reference. The histograms of each corner are also drawn in build/reports/predictions_CORNER.png.

## tt_0p70v_25c

0 of 24 classes (cell, arc, edge) lie within the bounds at every table point, against the CCS vectors of the library.

0 of 24 classes (cell, arc, edge) lie within the bounds at every unseen point, against ngspice on the transistors.

Over all 1176 compared points of the corner, every class included: current median +6.88 %, worst +81.30 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 5, load 0); time median +1.18 ps, worst -60.73 ps (DFFASRHQNx1_ASAP7_75t_R CLK-QN fall, slew 3, load 6); voltage median -2.17 % VDD, worst +22.73 % VDD (ICGx2_ASAP7_75t_R CLK-GCLK fall, slew 1, load 4).

The largest predicted peak supply current (Section 4.3.1 for a rising output, I_Pmax of Section 4.2.2 for a falling one) is 261.41 uA, at DFFHQNx3_ASAP7_75t_R CLK-QN rise, slew 1, load 6.

A prediction costs 0.96 ms of CPU per point (1176 points), against 0.49 s of ngspice CPU per table point.

Over all 75 unseen points compared with ngspice, every class included: current median +5.37 %, worst +42.24 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 14.14ps, load 2.036fF); time median -18.85 ps, worst -45.17 ps (DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall, slew 226.3ps, load 32.58fF); voltage median -2.45 % VDD, worst +21.59 % VDD (ICGx2_ASAP7_75t_R CLK-GCLK fall, slew 28.28ps, load 16.29fF); drain current median +6.89 %, worst +37.05 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 14.14ps, load 2.036fF).

Left out, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 7 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 7 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 1 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 1 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 0 of 49 points within the bounds, 27 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~3 fall: 1 of 49 points within the bounds, 27 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q fall: 0 of 49 points within the bounds, 34 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 49 points within the bounds, 42 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q fall: 1 of 49 points within the bounds, 32 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q rise: 0 of 49 points within the bounds, 34 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 3 of 49 points within the bounds, 32 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 1 of 49 points within the bounds, 34 at the end of the ramp

Left out of the unseen points, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 0 of 6 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~3 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q rise: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 0 of 3 unseen points within the bounds

### Error budget

The error of each figure is split into four steps on the way from the transistors on the recorded gate waveforms to the analytic result. The input step is the transistors on the equivalent ramp less those on the recorded gates, the device step is the law with its continuation less the transistors on the ramp, the cutoff step is the law cut off at Vt0 less the continued law, and the model step is the analytic result of Chapter 4 less the cut-off law. The four add up to the whole.

Every class of the corner is listed, those left out of the predictions as well, because the budget shows where their error comes from. Each cell holds the median and the worst (signed, of largest magnitude) over the class's table and unseen points. Currents are in % of the recorded stage's peak, times in ps and voltages in % of VDD.

| Class | Figure | Points | Failed | Input | Device | Cutoff | Model | Whole |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| DFFHQNx1 CLK-QN fall | current (%) | 52 | 8 | +6.76 / +15.26 | +3.34 / +5.93 | +1.36 / +4.24 | -1.85 / -5.01 | +9.85 / +13.90 |
|  | time (ps) |  |  | +6.09 / -17.80 | +0.61 / -11.58 | +0.43 / +0.67 | -1.23 / -8.83 | +6.49 / -30.40 |
|  | voltage (% VDD) |  |  | -3.23 / +11.26 | -1.62 / +7.45 | +0.53 / +1.12 | +1.00 / +8.49 | -3.11 / +19.38 |
| DFFHQNx1 CLK-QN rise | current (%) | 52 | 8 | +8.68 / +21.36 | +2.31 / +6.46 | +1.27 / +4.40 | -2.79 / -5.92 | +7.83 / +18.66 |
|  | time (ps) |  |  | +5.17 / -24.22 | +0.86 / -4.91 | +0.24 / +0.64 | -1.73 / -4.63 | +5.14 / -27.01 |
|  | voltage (% VDD) |  |  | +4.30 / -13.88 | +1.86 / +2.71 | -0.79 / -1.62 | -1.17 / -4.60 | +3.01 / -16.06 |
| DFFHQNx3 CLK-QN fall | current (%) | 52 | 0 | +18.75 / +44.69 | +5.55 / +10.33 | +3.85 / +20.03 | -1.79 / +6.90 | +19.96 / +81.18 |
|  | time (ps) |  |  | +7.82 / +27.57 | +1.49 / +2.73 | +1.24 / +1.52 | -0.79 / -5.99 | +8.49 / +25.79 |
|  | voltage (% VDD) |  |  | -9.16 / -14.04 | -2.11 / -4.81 | +0.98 / +2.20 | -0.85 / +3.45 | -8.09 / -19.67 |
| DFFHQNx3 CLK-QN rise | current (%) | 52 | 0 | +7.21 / +21.71 | +6.30 / +8.27 | +4.14 / +15.99 | -4.22 / -7.23 | +16.68 / +39.43 |
|  | time (ps) |  |  | +8.61 / +20.13 | +2.01 / +2.77 | +1.22 / +1.66 | -1.42 / -6.93 | +11.89 / +19.96 |
|  | voltage (% VDD) |  |  | +9.53 / +11.50 | +2.15 / +5.31 | -1.43 / -3.22 | +1.54 / +4.91 | +12.46 / +18.13 |
| SDFHx1 CLK-QN fall | current (%) | 52 | 8 | +6.34 / +15.64 | +3.32 / +5.96 | +1.42 / +4.40 | -1.85 / -4.95 | +9.50 / +13.66 |
|  | time (ps) |  |  | +5.94 / -17.86 | +0.63 / -10.94 | +0.46 / +0.69 | -1.51 / -9.07 | +6.67 / -30.52 |
|  | voltage (% VDD) |  |  | -3.57 / +11.22 | -1.62 / +7.03 | +0.52 / +1.19 | +1.11 / +8.37 | -3.41 / +19.42 |
| SDFHx1 CLK-QN rise | current (%) | 52 | 8 | +8.70 / +21.37 | +2.34 / +6.49 | +1.31 / +4.48 | -2.79 / -5.88 | +7.98 / +18.65 |
|  | time (ps) |  |  | +5.08 / -24.26 | +0.91 / -4.60 | +0.25 / +0.65 | -1.72 / -4.69 | +5.10 / -27.25 |
|  | voltage (% VDD) |  |  | +4.29 / -13.82 | +1.96 / +2.71 | -0.79 / -1.69 | -1.12 / -4.63 | +3.20 / -15.95 |
| DFFASRHQNx1 CLK-QN fall | current (%) | 52 | 8 | +6.09 / +16.75 | +3.30 / +6.58 | +1.60 / +5.00 | -1.85 / -4.56 | +9.44 / +16.73 |
|  | time (ps) |  |  | +5.53 / -15.00 | +0.78 / -3.95 | +0.62 / +0.83 | -2.36 / -10.68 | +6.93 / -28.48 |
|  | voltage (% VDD) |  |  | -2.45 / +9.51 | -1.66 / +2.53 | +0.55 / +1.31 | +1.98 / +8.63 | -2.61 / +18.05 |
| DFFASRHQNx1 CLK-QN rise | current (%) | 52 | 8 | +7.79 / +21.39 | +3.26 / +6.63 | +1.50 / +4.70 | -3.08 / -5.80 | +7.61 / +20.13 |
|  | time (ps) |  |  | +6.98 / -21.60 | +1.06 / -3.80 | +0.35 / +0.76 | -1.85 / -5.31 | +7.81 / -27.61 |
|  | voltage (% VDD) |  |  | +5.76 / -12.57 | +1.94 / +2.82 | -0.86 / -1.81 | -0.58 / -4.88 | +6.46 / -16.17 |
| DFFASRHQNx1 RESETN-QN-preset rise | current (%) | 52 | 15 | +7.79 / +21.59 | +4.97 / +6.31 | +1.93 / +4.12 | -2.97 / -5.87 | +8.96 / +18.48 |
|  | time (ps) |  |  | +5.92 / -16.25 | +0.90 / -2.17 | +0.38 / +0.61 | -2.10 / -4.37 | +7.38 / -21.06 |
|  | voltage (% VDD) |  |  | +7.94 / -12.30 | +1.93 / +2.68 | -0.91 / -1.64 | -2.26 / -4.38 | +9.48 / -16.25 |
| DFFASRHQNx1 RESETN-QN-preset~1 rise | current (%) | 52 | 15 | +7.79 / +21.59 | +4.97 / +6.31 | +1.93 / +4.12 | -2.97 / -5.87 | +8.96 / +18.48 |
|  | time (ps) |  |  | +5.92 / -16.25 | +0.90 / -2.17 | +0.38 / +0.61 | -2.10 / -4.37 | +7.38 / -21.06 |
|  | voltage (% VDD) |  |  | +7.94 / -12.30 | +1.93 / +2.68 | -0.91 / -1.64 | -2.26 / -4.38 | +9.48 / -16.25 |
| DFFASRHQNx1 RESETN-QN-preset~2 rise | current (%) | 52 | 15 | +12.80 / +19.31 | +3.87 / +5.78 | +0.87 / +3.57 | -3.01 / -7.15 | +9.72 / +17.01 |
|  | time (ps) |  |  | +5.19 / -18.86 | +0.60 / -2.83 | +0.12 / +0.46 | -0.99 / -3.07 | +4.92 / -20.85 |
|  | voltage (% VDD) |  |  | +7.62 / -14.33 | +2.00 / +2.62 | -0.90 / -1.42 | -0.59 / -5.48 | +8.77 / -16.05 |
| DFFASRHQNx1 SETN-QN-clear fall | current (%) | 52 | 8 | +7.02 / +15.18 | +3.31 / +6.25 | +1.53 / +5.04 | -1.87 / -6.27 | +10.20 / +22.31 |
|  | time (ps) |  |  | +5.34 / -17.54 | +0.64 / -13.30 | +0.47 / +0.76 | -1.51 / -8.10 | +4.69 / -29.85 |
|  | voltage (% VDD) |  |  | -1.92 / +11.55 | -1.64 / +8.55 | +0.51 / +1.12 | +1.38 / +8.79 | -1.71 / +19.55 |
| DFFASRHQNx1 SETN-QN-clear~1 fall | current (%) | 52 | 8 | +7.02 / +15.18 | +3.31 / +6.25 | +1.53 / +5.04 | -1.87 / -6.27 | +10.20 / +22.31 |
|  | time (ps) |  |  | +5.34 / -17.54 | +0.64 / -13.30 | +0.47 / +0.76 | -1.51 / -8.10 | +4.69 / -29.85 |
|  | voltage (% VDD) |  |  | -1.92 / +11.55 | -1.64 / +8.55 | +0.51 / +1.12 | +1.38 / +8.79 | -1.71 / +19.55 |
| DFFASRHQNx1 SETN-QN-clear~2 fall | current (%) | 52 | 16 | +3.68 / +19.78 | +3.25 / +5.20 | +1.31 / +3.74 | -2.18 / -6.00 | +4.87 / +18.24 |
|  | time (ps) |  |  | +4.44 / +8.27 | +0.48 / -2.21 | +0.32 / +0.61 | -1.52 / -7.79 | +5.31 / -15.12 |
|  | voltage (% VDD) |  |  | -5.92 / +9.97 | -1.97 / +2.67 | +0.53 / +1.05 | +2.32 / +8.86 | -6.35 / +18.95 |
| DFFASRHQNx1 SETN-QN-clear~3 fall | current (%) | 52 | 16 | +8.43 / +15.36 | +3.40 / +5.32 | +1.24 / +4.32 | -2.12 / -4.13 | +7.77 / +24.11 |
|  | time (ps) |  |  | +2.31 / -6.50 | +0.44 / -1.92 | +0.26 / +0.55 | -1.51 / -7.72 | +2.50 / -13.65 |
|  | voltage (% VDD) |  |  | -2.05 / +9.20 | -1.98 / -2.46 | +0.53 / +0.94 | +2.92 / +8.89 | -0.93 / +18.11 |
| DFFASRHQNx1 SETN-QN-preset rise | current (%) | 52 | 13 | +7.85 / +21.60 | +4.77 / +6.73 | +1.93 / +4.74 | -2.99 / -5.86 | +8.64 / +18.82 |
|  | time (ps) |  |  | +5.53 / -25.94 | +0.91 / -4.51 | +0.38 / +0.77 | -2.10 / -5.28 | +7.13 / -29.83 |
|  | voltage (% VDD) |  |  | +6.65 / -14.00 | +1.96 / +2.76 | -0.92 / -1.88 | -1.53 / -4.83 | +8.44 / -16.34 |
| DFFASRHQNx1 SETN-QN-preset~1 rise | current (%) | 52 | 13 | +7.85 / +21.60 | +4.77 / +6.73 | +1.93 / +4.74 | -2.99 / -5.86 | +8.64 / +18.82 |
|  | time (ps) |  |  | +5.53 / -25.94 | +0.91 / -4.51 | +0.38 / +0.77 | -2.10 / -5.28 | +7.13 / -29.83 |
|  | voltage (% VDD) |  |  | +6.65 / -14.00 | +1.96 / +2.76 | -0.92 / -1.88 | -1.53 / -4.83 | +8.44 / -16.34 |
| DFFASRHQNx1 SETN-QN-preset~2 rise | current (%) | 52 | 14 | +12.38 / +19.69 | +3.88 / +6.67 | +0.86 / +4.48 | -3.00 / -8.09 | +9.75 / +17.01 |
|  | time (ps) |  |  | +5.04 / -23.12 | +0.62 / -4.65 | +0.12 / +0.66 | -0.99 / -4.77 | +4.93 / -26.91 |
|  | voltage (% VDD) |  |  | +6.82 / -14.34 | +1.99 / +2.68 | -0.89 / -1.65 | -0.65 / -5.42 | +7.93 / -16.08 |
| DHLx1 CLK-Q fall | current (%) | 52 | 22 | +8.53 / +21.27 | +3.22 / +4.33 | +0.88 / +2.56 | -2.73 / -5.75 | +7.96 / +19.10 |
|  | time (ps) |  |  | +3.23 / -10.44 | +0.34 / -7.06 | +0.13 / +0.30 | -0.73 / -4.20 | +3.26 / -16.77 |
|  | voltage (% VDD) |  |  | -5.33 / +12.70 | -2.20 / +8.64 | +0.56 / +0.75 | +2.28 / +9.62 | -4.97 / +20.64 |
| DHLx1 CLK-Q rise | current (%) | 52 | 23 | +22.15 / +24.04 | -0.79 / +5.04 | +0.61 / +2.43 | -5.01 / -6.63 | +16.50 / +19.14 |
|  | time (ps) |  |  | +1.82 / -6.53 | +0.22 / +0.37 | +0.01 / +0.20 | -1.31 / -1.91 | +0.86 / -8.66 |
|  | voltage (% VDD) |  |  | +2.11 / -13.75 | +2.00 / +3.01 | -0.85 / -1.08 | -4.14 / -6.69 | -2.61 / -18.36 |
| DHLx1 D-Q fall | current (%) | 52 | 20 | +7.69 / +20.61 | +3.23 / +4.34 | +1.19 / +3.69 | -2.68 / -5.90 | +6.63 / +18.68 |
|  | time (ps) |  |  | +3.17 / -9.49 | +0.35 / -6.83 | +0.18 / +0.48 | -0.98 / -6.74 | +2.88 / -15.82 |
|  | voltage (% VDD) |  |  | -3.25 / +12.19 | -2.15 / +8.39 | +0.54 / +0.81 | +2.41 / +9.57 | -3.36 / +20.13 |
| DHLx1 D-Q rise | current (%) | 52 | 20 | +14.90 / +24.54 | +0.05 / +6.03 | +0.64 / +4.02 | -4.46 / -8.11 | +10.22 / +18.74 |
|  | time (ps) |  |  | +1.94 / -15.35 | +0.24 / -1.52 | +0.03 / +0.50 | -1.28 / -3.80 | +1.13 / -15.89 |
|  | voltage (% VDD) |  |  | +2.14 / -16.59 | +1.94 / +3.00 | -0.87 / -1.32 | -2.07 / -6.69 | -0.82 / -18.31 |
| ICGx2 CLK-GCLK fall | current (%) | 52 | 20 | +6.50 / +22.88 | +2.86 / +5.55 | +1.36 / +3.94 | -2.60 / -6.85 | +6.72 / +28.52 |
|  | time (ps) |  |  | +0.46 / -4.08 | +0.17 / -1.95 | +0.10 / +0.26 | -0.60 / -4.01 | -0.22 / -7.82 |
|  | voltage (% VDD) |  |  | -1.10 / +14.78 | -2.60 / +4.32 | +0.58 / +1.08 | +2.79 / +10.58 | -0.26 / +21.28 |
| ICGx2 CLK-GCLK rise | current (%) | 52 | 18 | +12.48 / +25.97 | +1.53 / +8.41 | +0.75 / +5.84 | -4.75 / -9.88 | +8.16 / +22.74 |
|  | time (ps) |  |  | +1.38 / -8.23 | +0.22 / -1.78 | +0.04 / +0.46 | -0.34 / -2.92 | +1.58 / -11.92 |
|  | voltage (% VDD) |  |  | +3.21 / +15.38 | +2.03 / +3.98 | -0.96 / -2.06 | -1.79 / -8.68 | +4.86 / -17.19 |

304 of 1248 budget points failed. The first was DFFHQNx1 CLK-QN fall at slew 0 and load 6 (MERCS-0519 peak: the vertex of the least-squares parabola at 7.20775e-10 s lies outside the 90% span 8.13255e-10 s to 9.58927e-10 s).

## ss_0p63v_100c

0 of 24 classes (cell, arc, edge) lie within the bounds at every table point, against the CCS vectors of the library.

0 of 24 classes (cell, arc, edge) lie within the bounds at every unseen point, against ngspice on the transistors.

Over all 1176 compared points of the corner, every class included: current median +5.93 %, worst +54.43 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 6, load 0); time median -2.21 ps, worst -100.65 ps (DFFASRHQNx1_ASAP7_75t_R CLK-QN fall, slew 6, load 6); voltage median -2.29 % VDD, worst +24.31 % VDD (ICGx2_ASAP7_75t_R CLK-GCLK fall, slew 1, load 4).

The largest predicted peak supply current (Section 4.3.1 for a rising output, I_Pmax of Section 4.2.2 for a falling one) is 144.50 uA, at DFFHQNx3_ASAP7_75t_R CLK-QN rise, slew 1, load 6.

A prediction costs 1.30 ms of CPU per point (1176 points), against 0.49 s of ngspice CPU per table point.

Over all 73 unseen points compared with ngspice, every class included: current median +4.84 %, worst +28.36 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 14.14ps, load 2.036fF); time median -32.65 ps, worst -72.60 ps (DFFASRHQNx1_ASAP7_75t_R CLK-QN fall, slew 226.3ps, load 32.58fF); voltage median -2.41 % VDD, worst +23.62 % VDD (ICGx2_ASAP7_75t_R CLK-GCLK fall, slew 28.28ps, load 16.29fF); drain current median +6.37 %, worst +26.99 % (ICGx2_ASAP7_75t_R CLK-GCLK fall, slew 14.14ps, load 2.036fF).

2 of 75 unseen points have no comparison with ngspice. Their classes are left out.

Left out, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 7 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 7 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 1 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 1 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~3 fall: 3 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q fall: 0 of 49 points within the bounds, 35 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 49 points within the bounds, 42 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q fall: 1 of 49 points within the bounds, 33 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q rise: 0 of 49 points within the bounds, 39 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 3 of 49 points within the bounds, 32 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 2 of 49 points within the bounds, 36 at the end of the ramp

Left out of the unseen points, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds, 1 failed
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds, 1 failed
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 0 of 6 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~3 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q rise: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 0 of 3 unseen points within the bounds

### Error budget

The error of each figure is split into four steps on the way from the transistors on the recorded gate waveforms to the analytic result. The input step is the transistors on the equivalent ramp less those on the recorded gates, the device step is the law with its continuation less the transistors on the ramp, the cutoff step is the law cut off at Vt0 less the continued law, and the model step is the analytic result of Chapter 4 less the cut-off law. The four add up to the whole.

Every class of the corner is listed, those left out of the predictions as well, because the budget shows where their error comes from. Each cell holds the median and the worst (signed, of largest magnitude) over the class's table and unseen points. Currents are in % of the recorded stage's peak, times in ps and voltages in % of VDD.

| Class | Figure | Points | Failed | Input | Device | Cutoff | Model | Whole |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| DFFHQNx1 CLK-QN fall | current (%) | 52 | 15 | +8.53 / +17.77 | +2.78 / +5.10 | +0.73 / +0.98 | -5.28 / -7.53 | +6.80 / +15.90 |
|  | time (ps) |  |  | +11.94 / -17.25 | +0.95 / -4.66 | +0.06 / +0.27 | -3.53 / -11.64 | +9.09 / -32.08 |
|  | voltage (% VDD) |  |  | -5.16 / +9.91 | -1.59 / +2.68 | +0.25 / +0.38 | +2.35 / +8.36 | -3.76 / +18.35 |
| DFFHQNx1 CLK-QN rise | current (%) | 52 | 15 | +11.63 / +21.63 | +3.92 / +4.50 | +1.55 / +2.14 | -6.59 / -7.88 | +9.80 / +18.25 |
|  | time (ps) |  |  | +10.63 / -28.84 | +0.77 / -6.97 | +0.41 / +0.53 | -4.69 / -5.21 | +9.94 / -34.77 |
|  | voltage (% VDD) |  |  | +10.19 / -13.70 | +1.97 / -3.13 | -0.58 / -0.75 | -3.07 / -4.51 | +7.41 / -16.62 |
| DFFHQNx3 CLK-QN fall | current (%) | 52 | 0 | +21.27 / +44.95 | +3.58 / +10.65 | +0.88 / +7.33 | -5.87 / -8.40 | +21.83 / +54.34 |
|  | time (ps) |  |  | +11.97 / +46.74 | +1.31 / +4.28 | -0.33 / -2.51 | -3.32 / -11.41 | +9.59 / +40.95 |
|  | voltage (% VDD) |  |  | -9.67 / -13.65 | -1.94 / -3.73 | +0.31 / +0.83 | +0.07 / +4.74 | -8.01 / -19.38 |
| DFFHQNx3 CLK-QN rise | current (%) | 52 | 0 | +2.92 / +22.34 | +4.24 / +5.30 | +1.99 / +4.76 | -7.14 / -9.87 | +2.46 / +20.93 |
|  | time (ps) |  |  | +12.09 / +29.14 | +2.03 / +2.55 | +0.31 / +1.03 | -3.79 / -10.06 | +11.60 / +24.39 |
|  | voltage (% VDD) |  |  | +10.24 / +10.94 | +2.12 / +4.94 | -0.73 / -1.17 | +0.47 / -4.33 | +11.42 / +18.12 |
| SDFHx1 CLK-QN fall | current (%) | 51 | 14 | +6.95 / +17.62 | +2.74 / +4.87 | +0.78 / +1.04 | -5.19 / -7.09 | +5.49 / +15.86 |
|  | time (ps) |  |  | +11.92 / -17.21 | +0.95 / -4.07 | +0.05 / +0.27 | -3.55 / -11.65 | +9.74 / -32.07 |
|  | voltage (% VDD) |  |  | -5.68 / +9.80 | -1.62 / +2.34 | +0.25 / +0.38 | +2.29 / +8.30 | -4.05 / +18.24 |
| SDFHx1 CLK-QN rise | current (%) | 51 | 14 | +11.49 / +21.59 | +3.91 / +4.48 | +1.56 / +2.12 | -6.57 / -7.86 | +9.66 / +18.24 |
|  | time (ps) |  |  | +10.24 / -28.34 | +0.79 / -6.58 | +0.42 / +0.54 | -4.75 / -5.49 | +9.56 / -34.57 |
|  | voltage (% VDD) |  |  | +9.79 / -13.41 | +1.99 / -2.96 | -0.58 / -0.75 | -3.18 / -4.40 | +7.30 / -16.47 |
| DFFASRHQNx1 CLK-QN fall | current (%) | 52 | 8 | +9.85 / +18.97 | +2.37 / +4.51 | +0.67 / +1.12 | -5.14 / -6.10 | +8.93 / +17.36 |
|  | time (ps) |  |  | +9.27 / -28.76 | +0.84 / -13.04 | +0.04 / -0.45 | -4.89 / -15.15 | +7.63 / -48.92 |
|  | voltage (% VDD) |  |  | -2.75 / +11.29 | -1.47 / +5.33 | +0.28 / +0.39 | +2.19 / +7.96 | -2.07 / +19.42 |
| DFFASRHQNx1 CLK-QN rise | current (%) | 52 | 15 | +7.56 / +22.39 | +3.98 / +4.45 | +1.65 / +2.02 | -6.62 / -7.62 | +5.75 / +20.19 |
|  | time (ps) |  |  | +11.33 / -24.23 | +0.95 / -4.66 | +0.46 / +0.62 | -3.89 / -7.51 | +10.73 / -33.52 |
|  | voltage (% VDD) |  |  | +10.51 / -11.89 | +2.06 / +2.84 | -0.60 / -0.74 | -1.67 / -4.30 | +8.00 / -16.33 |
| DFFASRHQNx1 RESETN-QN-preset rise | current (%) | 52 | 15 | +14.25 / +21.52 | +3.33 / +4.35 | +1.76 / +2.09 | -6.47 / -9.36 | +10.45 / +17.87 |
|  | time (ps) |  |  | +8.42 / -31.96 | +0.73 / -7.30 | +0.34 / +0.51 | -4.27 / -5.31 | +7.70 / -36.38 |
|  | voltage (% VDD) |  |  | +7.92 / -14.44 | +1.71 / -3.23 | -0.57 / -0.76 | -2.59 / -5.04 | +7.17 / -16.60 |
| DFFASRHQNx1 RESETN-QN-preset~1 rise | current (%) | 52 | 15 | +14.25 / +21.52 | +3.33 / +4.35 | +1.76 / +2.09 | -6.47 / -9.36 | +10.45 / +17.87 |
|  | time (ps) |  |  | +8.42 / -31.96 | +0.73 / -7.30 | +0.34 / +0.51 | -4.27 / -5.31 | +7.70 / -36.38 |
|  | voltage (% VDD) |  |  | +7.92 / -14.44 | +1.71 / -3.23 | -0.57 / -0.76 | -2.59 / -5.04 | +7.17 / -16.60 |
| DFFASRHQNx1 RESETN-QN-preset~2 rise | current (%) | 52 | 16 | +11.94 / +21.84 | +2.27 / +4.19 | +0.56 / +2.03 | -5.80 / -7.39 | +8.54 / +18.89 |
|  | time (ps) |  |  | +5.87 / -20.72 | +0.51 / -4.15 | +0.13 / +0.39 | -1.83 / -4.74 | +4.96 / -25.45 |
|  | voltage (% VDD) |  |  | +5.44 / -13.01 | +1.91 / +2.57 | -0.64 / -0.77 | -0.85 / -5.15 | +6.47 / -16.17 |
| DFFASRHQNx1 SETN-QN-clear fall | current (%) | 52 | 14 | +10.06 / +20.09 | +2.67 / +4.64 | +0.70 / +0.89 | -5.26 / -7.09 | +8.25 / +18.40 |
|  | time (ps) |  |  | +8.21 / -28.28 | +0.95 / -20.94 | +0.10 / -0.40 | -3.26 / -11.55 | +6.69 / -47.47 |
|  | voltage (% VDD) |  |  | -2.36 / -11.30 | -1.68 / +8.57 | +0.29 / +0.39 | +1.71 / +8.37 | -2.46 / +19.20 |
| DFFASRHQNx1 SETN-QN-clear~1 fall | current (%) | 52 | 14 | +10.06 / +20.09 | +2.67 / +4.64 | +0.70 / +0.89 | -5.26 / -7.09 | +8.25 / +18.40 |
|  | time (ps) |  |  | +8.21 / -28.28 | +0.95 / -20.94 | +0.10 / -0.40 | -3.26 / -11.55 | +6.69 / -47.47 |
|  | voltage (% VDD) |  |  | -2.36 / -11.30 | -1.68 / +8.57 | +0.29 / +0.39 | +1.71 / +8.37 | -2.46 / +19.20 |
| DFFASRHQNx1 SETN-QN-clear~2 fall | current (%) | 52 | 16 | +8.26 / +22.82 | +2.24 / +3.57 | +0.68 / +0.84 | -4.39 / -5.59 | +6.92 / +21.96 |
|  | time (ps) |  |  | +7.97 / -15.40 | +0.53 / -6.99 | +0.07 / +0.25 | -3.09 / -10.08 | +7.14 / -26.01 |
|  | voltage (% VDD) |  |  | -6.54 / +11.92 | -1.82 / +5.63 | +0.27 / +0.41 | +2.59 / +7.58 | -6.22 / +20.46 |
| DFFASRHQNx1 SETN-QN-clear~3 fall | current (%) | 52 | 16 | +9.15 / +16.95 | +2.52 / +4.23 | +0.69 / +0.90 | -4.63 / -5.91 | +7.74 / +14.53 |
|  | time (ps) |  |  | +5.08 / -12.43 | +0.52 / -6.50 | +0.06 / +0.23 | -3.03 / -9.69 | +3.73 / -23.05 |
|  | voltage (% VDD) |  |  | -2.19 / +10.82 | -1.88 / +5.16 | +0.27 / +0.41 | +3.02 / +7.51 | -0.72 / +19.32 |
| DFFASRHQNx1 SETN-QN-preset rise | current (%) | 52 | 15 | +14.18 / +21.58 | +3.35 / +4.60 | +1.73 / +2.06 | -6.46 / -9.37 | +10.46 / +18.82 |
|  | time (ps) |  |  | +8.46 / -31.96 | +0.74 / -7.38 | +0.34 / +0.57 | -4.22 / -6.73 | +7.74 / -36.35 |
|  | voltage (% VDD) |  |  | +7.89 / -14.46 | +1.70 / -3.28 | -0.57 / -0.79 | -2.61 / -5.07 | +7.19 / -16.67 |
| DFFASRHQNx1 SETN-QN-preset~1 rise | current (%) | 52 | 15 | +14.18 / +21.58 | +3.35 / +4.60 | +1.73 / +2.06 | -6.46 / -9.37 | +10.46 / +18.82 |
|  | time (ps) |  |  | +8.46 / -31.96 | +0.74 / -7.38 | +0.34 / +0.57 | -4.22 / -6.73 | +7.74 / -36.35 |
|  | voltage (% VDD) |  |  | +7.89 / -14.46 | +1.70 / -3.28 | -0.57 / -0.79 | -2.61 / -5.07 | +7.19 / -16.67 |
| DFFASRHQNx1 SETN-QN-preset~2 rise | current (%) | 52 | 16 | +11.97 / +21.87 | +2.34 / +4.45 | +0.57 / +2.01 | -5.93 / -9.65 | +8.59 / +18.87 |
|  | time (ps) |  |  | +5.88 / -20.69 | +0.52 / -4.10 | +0.13 / +0.51 | -2.61 / -5.28 | +4.98 / -25.42 |
|  | voltage (% VDD) |  |  | +5.45 / -13.01 | +1.92 / +2.67 | -0.64 / -0.76 | -1.67 / -5.23 | +6.46 / -16.24 |
| DHLx1 CLK-Q fall | current (%) | 52 | 23 | +15.16 / +25.25 | +2.38 / +4.29 | +0.59 / +1.04 | -3.99 / -7.40 | +12.37 / +22.58 |
|  | time (ps) |  |  | +6.08 / +8.05 | +0.51 / -0.76 | +0.09 / +0.14 | -1.65 / -5.84 | +5.43 / -12.26 |
|  | voltage (% VDD) |  |  | -6.16 / +10.65 | -2.17 / -2.48 | +0.27 / +0.42 | +3.10 / +8.67 | -5.30 / +19.44 |
| DHLx1 CLK-Q rise | current (%) | 52 | 23 | +21.95 / +25.28 | -0.85 / +4.42 | +0.43 / +1.73 | -5.96 / -7.19 | +15.13 / +19.71 |
|  | time (ps) |  |  | +1.08 / -12.97 | +0.27 / -2.81 | +0.03 / +0.20 | -1.38 / -2.61 | -0.71 / -15.26 |
|  | voltage (% VDD) |  |  | -1.06 / -16.07 | +2.12 / -3.17 | -0.65 / -0.90 | -3.14 / -6.05 | -5.71 / -18.90 |
| DHLx1 D-Q fall | current (%) | 52 | 22 | +9.86 / +24.06 | +2.42 / +4.57 | +0.66 / +1.12 | -4.04 / -8.09 | +8.55 / +21.57 |
|  | time (ps) |  |  | +5.60 / -12.45 | +0.52 / -5.42 | +0.09 / +0.20 | -1.86 / -6.22 | +4.07 / -23.19 |
|  | voltage (% VDD) |  |  | -4.23 / +10.50 | -2.17 / +4.17 | +0.25 / +0.45 | +3.19 / +8.88 | -3.54 / +19.17 |
| DHLx1 D-Q rise | current (%) | 52 | 22 | +14.19 / +25.09 | +0.11 / +4.39 | +0.48 / +2.10 | -5.84 / -9.81 | +9.26 / +19.52 |
|  | time (ps) |  |  | +2.11 / -18.15 | +0.26 / -4.35 | +0.04 / +0.35 | -1.41 / -4.72 | +0.86 / -23.30 |
|  | voltage (% VDD) |  |  | +0.78 / -16.11 | +1.90 / -3.18 | -0.62 / -0.90 | -2.97 / -6.02 | -0.87 / -18.94 |
| ICGx2 CLK-GCLK fall | current (%) | 52 | 24 | +7.44 / +27.91 | +2.73 / +4.31 | +0.78 / +0.94 | -4.00 / -6.86 | +7.50 / +22.38 |
|  | time (ps) |  |  | +1.06 / -6.04 | +0.27 / -3.26 | +0.06 / +0.12 | -0.80 / -4.84 | +0.68 / -11.77 |
|  | voltage (% VDD) |  |  | -2.75 / +14.27 | -2.78 / +4.78 | +0.29 / +0.54 | +3.49 / +10.62 | -2.21 / +21.73 |
| ICGx2 CLK-GCLK rise | current (%) | 52 | 25 | +17.79 / +26.47 | +0.60 / +5.25 | +0.62 / +2.35 | -6.58 / -12.97 | +10.58 / +16.86 |
|  | time (ps) |  |  | +2.52 / -9.39 | +0.20 / -1.22 | +0.05 / +0.32 | -1.05 / -3.58 | +1.90 / -11.70 |
|  | voltage (% VDD) |  |  | +4.78 / +14.52 | +2.61 / +3.72 | -0.67 / -0.86 | -2.53 / -7.86 | +5.78 / +15.15 |

372 of 1246 budget points failed. The first was DFFHQNx1 CLK-QN fall at slew 0 and load 5 (MERCS-0519 peak: the vertex of the least-squares parabola at 8.11711e-10 s lies outside the 90% span 8.15968e-10 s to 9.26676e-10 s).

## ff_0p77v_0c

0 of 23 classes (cell, arc, edge) lie within the bounds at every table point, against the CCS vectors of the library.

0 of 23 classes (cell, arc, edge) lie within the bounds at every unseen point, against ngspice on the transistors.

Over all 1127 compared points of the corner, every class included: current median +5.22 %, worst +76.65 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 5, load 0); time median +1.94 ps, worst -38.05 ps (DFFASRHQNx1_ASAP7_75t_R CLK-QN fall, slew 5, load 6); voltage median -1.06 % VDD, worst -20.68 % VDD (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 1, load 0).

The largest predicted peak supply current (Section 4.3.1 for a rising output, I_Pmax of Section 4.2.2 for a falling one) is 422.65 uA, at DFFHQNx3_ASAP7_75t_R CLK-QN rise, slew 0, load 6.

A prediction costs 0.96 ms of CPU per point (1127 points), against 0.49 s of ngspice CPU per table point.

Over all 81 unseen points compared with ngspice, every class included: current median +4.97 %, worst +36.88 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 14.14ps, load 2.036fF); time median -9.87 ps, worst -27.01 ps (SDFHx1_ASAP7_75t_R CLK-QN fall, slew 226.3ps, load 32.58fF); voltage median +8.08 % VDD, worst +19.38 % VDD (DHLx1_ASAP7_75t_R CLK-Q fall, slew 28.28ps, load 16.29fF); drain current median +6.90 %, worst +26.99 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 14.14ps, load 2.036fF).

Left out, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 0 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 7 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 49 points within the bounds, 27 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 4 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 4 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 5 of 49 points within the bounds, 26 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 49 points within the bounds, 25 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 49 points within the bounds, 25 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 49 points within the bounds, 27 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q fall: 1 of 49 points within the bounds, 28 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 49 points within the bounds, 35 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q fall: 4 of 49 points within the bounds, 27 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q rise: 1 of 49 points within the bounds, 33 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 3 of 49 points within the bounds, 29 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 0 of 49 points within the bounds, 30 at the end of the ramp

Left out of the unseen points, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 0 of 9 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 0 of 9 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q rise: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 0 of 3 unseen points within the bounds

### Error budget

The error of each figure is split into four steps on the way from the transistors on the recorded gate waveforms to the analytic result. The input step is the transistors on the equivalent ramp less those on the recorded gates, the device step is the law with its continuation less the transistors on the ramp, the cutoff step is the law cut off at Vt0 less the continued law, and the model step is the analytic result of Chapter 4 less the cut-off law. The four add up to the whole.

Every class of the corner is listed, those left out of the predictions as well, because the budget shows where their error comes from. Each cell holds the median and the worst (signed, of largest magnitude) over the class's table and unseen points. Currents are in % of the recorded stage's peak, times in ps and voltages in % of VDD.

| Class | Figure | Points | Failed | Input | Device | Cutoff | Model | Whole |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| DFFHQNx1 CLK-QN fall | current (%) | 52 | 7 | +4.48 / +13.95 | +2.75 / +5.75 | +0.97 / +3.33 | -1.47 / -4.21 | +5.68 / +12.75 |
|  | time (ps) |  |  | +2.72 / -16.54 | +0.41 / -13.97 | +0.28 / +0.37 | -0.97 / -7.24 | +3.65 / -27.34 |
|  | voltage (% VDD) |  |  | -3.49 / +10.74 | -1.66 / +8.97 | +0.43 / +1.12 | +0.98 / +8.59 | -3.47 / +17.80 |
| DFFHQNx1 CLK-QN rise | current (%) | 52 | 7 | +7.28 / +16.32 | +3.16 / +5.92 | +0.74 / +4.13 | -2.42 / -5.08 | +5.84 / +15.43 |
|  | time (ps) |  |  | +4.51 / -18.30 | +0.69 / -4.14 | +0.11 / +0.42 | -0.79 / -4.08 | +5.17 / -21.47 |
|  | voltage (% VDD) |  |  | +4.40 / -11.54 | +2.34 / +3.04 | -0.86 / -2.05 | +0.67 / -4.78 | +7.52 / +14.37 |
| DFFHQNx3 CLK-QN fall | current (%) | 52 | 0 | +13.35 / +41.51 | +5.41 / +13.36 | +2.90 / +16.45 | -2.82 / +6.54 | +13.35 / +76.44 |
|  | time (ps) |  |  | +4.21 / +17.05 | +0.99 / +2.01 | +0.46 / +0.72 | -0.38 / -4.19 | +5.22 / +15.81 |
|  | voltage (% VDD) |  |  | -8.53 / -13.45 | -2.16 / -5.19 | +0.92 / +2.21 | -1.47 / -3.93 | -7.87 / -20.35 |
| DFFHQNx3 CLK-QN rise | current (%) | 52 | 0 | +3.38 / +20.69 | +5.81 / +7.35 | +3.94 / +15.52 | -4.16 / -5.99 | +10.77 / +43.94 |
|  | time (ps) |  |  | +5.12 / +15.32 | +1.67 / +1.82 | +0.75 / +0.86 | -0.64 / -4.24 | +7.57 / +15.19 |
|  | voltage (% VDD) |  |  | +9.40 / +11.64 | +2.48 / +5.65 | -1.69 / -4.02 | +3.23 / +6.94 | +13.43 / +20.03 |
| SDFHx1 CLK-QN fall | current (%) | 52 | 7 | +3.96 / +14.17 | +2.76 / +5.79 | +1.00 / +3.13 | -1.49 / -4.17 | +5.85 / +13.04 |
|  | time (ps) |  |  | +2.64 / -16.68 | +0.42 / -13.28 | +0.29 / +0.37 | -0.96 / -7.28 | +3.61 / -27.55 |
|  | voltage (% VDD) |  |  | -3.81 / +10.78 | -1.66 / +8.55 | +0.44 / +1.13 | +0.93 / +8.60 | -3.83 / +17.89 |
| SDFHx1 CLK-QN rise | current (%) | 52 | 7 | +7.47 / +15.94 | +3.43 / +5.94 | +0.75 / +4.10 | -2.36 / -5.17 | +6.02 / +14.90 |
|  | time (ps) |  |  | +4.39 / -18.39 | +0.70 / -4.07 | +0.12 / +0.43 | -0.89 / -4.13 | +5.20 / -21.72 |
|  | voltage (% VDD) |  |  | +4.70 / -11.52 | +2.34 / +3.06 | -0.89 / -2.04 | +0.54 / -4.77 | +7.61 / -13.98 |
| DFFASRHQNx1 CLK-QN fall | current (%) | 52 | 7 | +0.45 / +13.93 | +2.66 / +6.37 | +1.09 / +3.58 | -1.55 / -3.89 | +6.82 / +14.50 |
|  | time (ps) |  |  | +3.72 / -14.15 | +0.53 / -5.92 | +0.35 / +0.44 | -2.02 / -9.56 | +3.96 / -26.34 |
|  | voltage (% VDD) |  |  | -2.86 / +9.21 | -1.72 / +3.76 | +0.47 / +1.24 | +1.19 / +8.18 | -3.21 / +17.13 |
| DFFASRHQNx1 CLK-QN rise | current (%) | 52 | 7 | +8.43 / +16.25 | +4.11 / +6.03 | +1.80 / +4.35 | -2.51 / -7.41 | +7.11 / +14.16 |
|  | time (ps) |  |  | +5.03 / -16.69 | +0.86 / -3.15 | +0.25 / +0.49 | -1.93 / -4.68 | +6.42 / -22.13 |
|  | voltage (% VDD) |  |  | +6.36 / -10.65 | +2.20 / +3.22 | -0.81 / -2.10 | -0.81 / -4.63 | +7.29 / +14.84 |
| DFFASRHQNx1 RESETN-QN-preset rise | current (%) | 52 | 7 | +7.75 / +17.48 | +2.56 / +5.73 | +0.70 / +4.00 | -2.36 / -4.93 | +6.25 / +15.55 |
|  | time (ps) |  |  | +3.74 / -21.09 | +0.68 / -4.28 | +0.10 / +0.41 | -0.74 / -3.91 | +4.95 / -23.48 |
|  | voltage (% VDD) |  |  | +5.56 / -12.73 | +2.34 / +3.00 | -0.84 / -1.88 | -0.02 / -4.88 | +8.78 / -14.42 |
| DFFASRHQNx1 RESETN-QN-preset~1 rise | current (%) | 52 | 7 | +7.75 / +16.29 | +2.99 / +5.76 | +0.73 / +4.00 | -2.36 / -4.93 | +6.25 / +15.55 |
|  | time (ps) |  |  | +3.74 / -21.09 | +0.69 / -4.28 | +0.11 / +0.43 | -0.74 / -3.91 | +4.95 / -23.48 |
|  | voltage (% VDD) |  |  | +5.75 / -12.73 | +2.33 / +3.00 | -0.88 / -2.04 | +1.13 / -4.88 | +9.01 / -14.42 |
| DFFASRHQNx1 RESETN-QN-preset~2 rise | current (%) | 52 | 8 | +6.13 / +17.78 | +1.91 / +5.28 | +1.07 / +3.45 | -2.73 / -5.15 | +5.66 / +14.99 |
|  | time (ps) |  |  | +2.46 / -14.14 | +0.53 / -2.66 | +0.14 / +0.32 | -0.96 / -3.19 | +2.41 / -16.66 |
|  | voltage (% VDD) |  |  | +3.86 / -11.97 | +2.26 / +2.89 | -0.78 / -1.88 | -0.82 / -4.87 | +4.44 / -14.27 |
| DFFASRHQNx1 SETN-QN-clear fall | current (%) | 52 | 7 | +5.36 / +12.66 | +2.74 / +6.70 | +1.01 / +4.06 | -1.46 / -4.37 | +6.21 / +22.98 |
|  | time (ps) |  |  | +2.40 / -13.21 | +0.45 / -8.39 | +0.29 / +0.41 | -2.17 / -9.49 | +2.83 / -25.04 |
|  | voltage (% VDD) |  |  | -2.62 / -10.37 | -1.65 / +5.37 | +0.46 / +1.06 | +1.91 / +8.59 | -1.86 / +16.82 |
| DFFASRHQNx1 SETN-QN-clear~1 fall | current (%) | 52 | 7 | +5.36 / +12.66 | +2.74 / +6.70 | +1.01 / +4.06 | -1.46 / -4.37 | +6.21 / +22.98 |
|  | time (ps) |  |  | +2.40 / -13.21 | +0.45 / -8.39 | +0.29 / +0.41 | -2.17 / -9.49 | +2.83 / -25.04 |
|  | voltage (% VDD) |  |  | -2.62 / -10.37 | -1.65 / +5.37 | +0.46 / +1.06 | +1.91 / +8.59 | -1.86 / +16.82 |
| DFFASRHQNx1 SETN-QN-clear~2 fall | current (%) | 52 | 13 | +3.39 / +16.88 | +2.98 / +6.07 | +1.09 / +3.16 | -2.08 / -5.38 | +3.97 / +25.82 |
|  | time (ps) |  |  | +1.40 / -9.04 | +0.32 / -6.92 | +0.19 / +0.30 | -1.02 / -5.31 | +0.90 / -17.54 |
|  | voltage (% VDD) |  |  | -1.33 / +8.64 | -2.06 / +6.21 | +0.48 / +0.95 | +2.27 / +8.90 | -1.17 / +16.89 |
| DFFASRHQNx1 SETN-QN-preset rise | current (%) | 52 | 6 | +6.63 / +16.33 | +3.88 / +6.37 | +1.49 / +4.77 | -2.43 / -7.33 | +6.28 / +15.60 |
|  | time (ps) |  |  | +3.75 / -27.33 | +0.72 / -6.39 | +0.26 / +0.55 | -1.15 / -5.26 | +4.97 / -30.43 |
|  | voltage (% VDD) |  |  | +5.53 / -11.60 | +2.32 / +3.28 | -0.87 / -2.29 | +0.38 / -4.92 | +8.67 / -14.48 |
| DFFASRHQNx1 SETN-QN-preset~1 rise | current (%) | 52 | 6 | +6.63 / +16.33 | +3.88 / +6.37 | +1.49 / +4.77 | -2.43 / -7.33 | +6.28 / +15.60 |
|  | time (ps) |  |  | +3.75 / -27.33 | +0.72 / -6.39 | +0.26 / +0.55 | -1.15 / -5.26 | +4.97 / -30.43 |
|  | voltage (% VDD) |  |  | +5.53 / -11.60 | +2.32 / +3.28 | -0.87 / -2.29 | +0.38 / -4.92 | +8.67 / -14.48 |
| DFFASRHQNx1 SETN-QN-preset~2 rise | current (%) | 52 | 7 | +7.44 / +17.74 | +3.78 / +6.00 | +1.22 / +4.86 | -2.59 / -7.02 | +5.99 / +15.19 |
|  | time (ps) |  |  | +2.61 / -18.35 | +0.54 / -4.12 | +0.17 / +0.46 | -1.14 / -4.25 | +3.21 / -21.68 |
|  | voltage (% VDD) |  |  | +3.89 / -11.97 | +2.32 / +3.03 | -0.85 / -1.98 | -0.33 / -4.91 | +7.56 / -14.30 |
| DHLx1 CLK-Q fall | current (%) | 52 | 16 | +7.52 / +13.53 | +2.69 / +3.90 | +0.95 / +2.51 | -2.55 / -6.79 | +5.32 / +10.85 |
|  | time (ps) |  |  | +2.30 / -6.21 | +0.21 / -2.79 | +0.08 / +0.20 | -0.94 / -3.62 | +2.27 / -10.73 |
|  | voltage (% VDD) |  |  | -6.36 / +11.25 | -2.17 / +4.68 | +0.46 / +0.70 | +3.01 / +9.30 | -5.20 / +19.27 |
| DHLx1 CLK-Q rise | current (%) | 52 | 16 | +9.69 / +20.40 | -0.19 / +4.71 | +0.57 / +3.17 | -3.81 / -6.54 | +5.84 / +15.52 |
|  | time (ps) |  |  | +1.43 / -8.16 | +0.28 / -0.51 | +0.02 / +0.18 | -1.06 / -1.84 | +0.68 / -9.68 |
|  | voltage (% VDD) |  |  | +1.97 / -13.79 | +2.31 / +3.23 | -0.56 / -1.13 | -2.05 / -5.76 | -1.45 / -16.30 |
| DHLx1 D-Q fall | current (%) | 52 | 15 | +5.64 / +13.41 | +2.77 / +4.58 | +0.91 / +3.04 | -2.26 / -6.83 | +5.15 / +11.78 |
|  | time (ps) |  |  | +1.98 / -9.42 | +0.24 / -6.76 | +0.12 / +0.29 | -0.99 / -5.30 | +1.72 / -17.92 |
|  | voltage (% VDD) |  |  | -3.37 / +10.87 | -2.14 / +6.04 | +0.47 / +0.81 | +3.05 / +9.24 | -3.58 / +18.85 |
| DHLx1 D-Q rise | current (%) | 52 | 14 | +9.42 / +20.02 | +0.90 / +5.99 | +0.63 / +3.37 | -3.69 / -7.22 | +5.82 / +15.42 |
|  | time (ps) |  |  | +1.54 / -12.16 | +0.29 / -3.04 | +0.04 / +0.35 | -1.02 / -3.42 | +1.26 / -14.36 |
|  | voltage (% VDD) |  |  | +2.44 / -13.42 | +2.35 / +3.32 | -0.79 / -1.87 | -1.73 / -5.81 | +2.70 / -16.00 |
| ICGx2 CLK-GCLK fall | current (%) | 52 | 15 | +7.01 / +19.63 | +2.69 / +7.69 | +1.19 / +4.02 | -2.21 / -7.64 | +5.71 / +35.19 |
|  | time (ps) |  |  | +0.86 / -7.17 | +0.11 / -6.92 | +0.07 / +0.24 | -0.40 / -4.78 | +0.86 / -13.02 |
|  | voltage (% VDD) |  |  | -2.84 / +14.88 | -2.42 / +8.70 | +0.51 / +1.25 | +2.55 / +10.93 | -3.56 / +18.83 |
| ICGx2 CLK-GCLK rise | current (%) | 52 | 12 | +8.21 / +20.96 | +2.67 / +8.01 | +1.09 / +6.35 | -3.39 / -9.49 | +4.87 / +28.44 |
|  | time (ps) |  |  | +1.06 / -10.65 | +0.21 / -2.91 | +0.04 / +0.33 | -0.44 / -3.02 | +1.26 / -13.00 |
|  | voltage (% VDD) |  |  | +2.76 / +14.06 | +2.62 / +4.47 | -0.89 / -2.35 | -1.15 / -7.47 | +5.58 / +16.78 |

198 of 1196 budget points failed. The first was DFFHQNx1 CLK-QN fall at slew 0 and load 6 (MERCS-0519 peak: the vertex of the least-squares parabola at 5.30106e-10 s lies outside the 90% span 5.61686e-10 s to 6.58946e-10 s).

## ss_0p63v_125c

0 of 25 classes (cell, arc, edge) lie within the bounds at every table point, against the CCS vectors of the library.

0 of 25 classes (cell, arc, edge) lie within the bounds at every unseen point, against ngspice on the transistors.

Over all 1225 compared points of the corner, every class included: current median +5.19 %, worst +60.34 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 6, load 0); time median -0.63 ps, worst -99.58 ps (DFFASRHQNx1_ASAP7_75t_R CLK-QN fall, slew 6, load 6); voltage median -2.13 % VDD, worst +23.68 % VDD (ICGx2_ASAP7_75t_R CLK-GCLK fall, slew 0, load 4).

The largest predicted peak supply current (Section 4.3.1 for a rising output, I_Pmax of Section 4.2.2 for a falling one) is 141.94 uA, at DFFHQNx3_ASAP7_75t_R CLK-QN rise, slew 1, load 6.

A prediction costs 1.62 ms of CPU per point (1225 points), against 0.49 s of ngspice CPU per table point.

Over all 75 unseen points compared with ngspice, every class included: current median +4.49 %, worst +28.80 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 14.14ps, load 2.036fF); time median -31.46 ps, worst -71.40 ps (DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall, slew 226.3ps, load 32.58fF); voltage median -2.38 % VDD, worst +23.05 % VDD (ICGx2_ASAP7_75t_R CLK-GCLK fall, slew 28.28ps, load 16.29fF); drain current median +6.21 %, worst +25.44 % (ICGx2_ASAP7_75t_R CLK-GCLK fall, slew 14.14ps, load 2.036fF).

Left out, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 7 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 7 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 21 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 2 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 1 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 1 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 0 of 49 points within the bounds, 27 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~3 fall: 3 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~4 fall: 1 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 49 points within the bounds, 28 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q fall: 0 of 49 points within the bounds, 34 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 49 points within the bounds, 35 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q fall: 1 of 49 points within the bounds, 32 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q rise: 1 of 49 points within the bounds, 34 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 3 of 49 points within the bounds, 32 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 1 of 49 points within the bounds, 34 at the end of the ramp

Left out of the unseen points, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~3 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~4 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q rise: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 0 of 3 unseen points within the bounds

### Error budget

The error of each figure is split into four steps on the way from the transistors on the recorded gate waveforms to the analytic result. The input step is the transistors on the equivalent ramp less those on the recorded gates, the device step is the law with its continuation less the transistors on the ramp, the cutoff step is the law cut off at Vt0 less the continued law, and the model step is the analytic result of Chapter 4 less the cut-off law. The four add up to the whole.

Every class of the corner is listed, those left out of the predictions as well, because the budget shows where their error comes from. Each cell holds the median and the worst (signed, of largest magnitude) over the class's table and unseen points. Currents are in % of the recorded stage's peak, times in ps and voltages in % of VDD.

| Class | Figure | Points | Failed | Input | Device | Cutoff | Model | Whole |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| DFFHQNx1 CLK-QN fall | current (%) | 52 | 8 | +8.50 / +17.37 | +2.40 / +4.55 | +0.54 / +1.03 | -5.24 / -6.57 | +7.10 / +15.50 |
|  | time (ps) |  |  | +10.30 / -30.79 | +0.62 / -22.22 | -0.11 / -0.69 | -3.36 / -12.23 | +8.21 / -49.39 |
|  | voltage (% VDD) |  |  | -3.13 / +12.19 | -1.45 / +9.18 | +0.28 / +0.40 | +2.03 / +8.12 | -1.99 / +19.84 |
| DFFHQNx1 CLK-QN rise | current (%) | 52 | 15 | +8.38 / +20.94 | +3.76 / +4.21 | +1.48 / +1.57 | -6.72 / -7.82 | +6.22 / +17.67 |
|  | time (ps) |  |  | +9.83 / -26.67 | +0.79 / -5.95 | +0.24 / +0.48 | -4.95 / -6.08 | +8.82 / -33.65 |
|  | voltage (% VDD) |  |  | +9.99 / -12.53 | +2.05 / +2.88 | -0.53 / -0.77 | -3.47 / -4.49 | +7.69 / -15.90 |
| DFFHQNx3 CLK-QN fall | current (%) | 52 | 0 | +20.34 / +44.00 | +3.64 / +10.23 | +0.82 / +13.63 | -5.98 / -7.06 | +21.58 / +60.24 |
|  | time (ps) |  |  | +13.80 / +46.51 | +1.27 / +4.11 | -1.12 / -3.42 | -3.56 / -11.42 | +10.04 / +39.74 |
|  | voltage (% VDD) |  |  | -9.58 / -13.03 | -1.95 / -3.76 | +0.30 / +1.06 | +0.10 / +4.48 | -7.64 / -18.69 |
| DFFHQNx3 CLK-QN rise | current (%) | 52 | 0 | +2.12 / +21.31 | +3.99 / +4.64 | +1.52 / +5.41 | -7.29 / -9.09 | +0.66 / +18.92 |
|  | time (ps) |  |  | +11.01 / +28.47 | +1.87 / +2.80 | -0.02 / +0.93 | -4.96 / -10.68 | +9.83 / +23.17 |
|  | voltage (% VDD) |  |  | +9.98 / +10.78 | +2.28 / +4.98 | -0.74 / -1.36 | -0.40 / -4.42 | +11.53 / +18.07 |
| SDFHx1 CLK-QN fall | current (%) | 52 | 8 | +7.92 / +17.85 | +2.38 / +4.39 | +0.53 / +1.28 | -5.20 / -6.50 | +6.61 / +15.96 |
|  | time (ps) |  |  | +10.23 / -30.96 | +0.62 / -20.77 | -0.11 / -0.71 | -3.38 / -12.77 | +8.21 / -49.76 |
|  | voltage (% VDD) |  |  | -3.64 / +12.15 | -1.44 / +8.62 | +0.26 / +0.40 | +1.97 / +8.00 | -2.46 / +19.89 |
| SDFHx1 CLK-QN rise | current (%) | 52 | 15 | +8.31 / +20.92 | +3.76 / +4.23 | +1.48 / +1.57 | -6.71 / -7.81 | +6.15 / +17.67 |
|  | time (ps) |  |  | +9.47 / -26.31 | +0.82 / -5.56 | +0.24 / +0.50 | -4.88 / -6.30 | +8.46 / -33.48 |
|  | voltage (% VDD) |  |  | +9.63 / -12.30 | +2.07 / +2.89 | -0.54 / -0.77 | -3.60 / -4.44 | +7.55 / -15.75 |
| DFFASRHQNx1 CLK-QN fall | current (%) | 52 | 8 | +8.27 / +19.04 | +2.43 / +4.48 | +0.52 / +1.47 | -5.21 / -6.00 | +7.11 / +17.50 |
|  | time (ps) |  |  | +8.84 / -27.12 | +0.80 / -8.81 | -0.12 / -1.02 | -5.21 / -15.93 | +6.53 / -47.35 |
|  | voltage (% VDD) |  |  | -2.76 / +10.51 | -1.43 / +3.57 | +0.29 / +0.40 | +3.02 / +8.20 | -1.89 / +18.58 |
| DFFASRHQNx1 CLK-QN rise | current (%) | 52 | 8 | +6.85 / +21.20 | +2.42 / +4.19 | +0.91 / +1.62 | -5.12 / -7.58 | +4.67 / +19.31 |
|  | time (ps) |  |  | +8.84 / -39.54 | +0.80 / -10.05 | +0.20 / +0.58 | -3.49 / -8.00 | +7.60 / -46.02 |
|  | voltage (% VDD) |  |  | +5.63 / -13.37 | +1.65 / -3.18 | -0.56 / -0.75 | -1.19 / -4.47 | +5.13 / -15.71 |
| DFFASRHQNx1 RESETN-QN-preset rise | current (%) | 52 | 15 | +9.49 / +20.99 | +3.51 / +4.17 | +1.45 / +1.60 | -6.59 / -7.85 | +6.67 / +17.41 |
|  | time (ps) |  |  | +7.85 / -29.29 | +0.75 / -6.57 | +0.25 / +0.47 | -4.82 / -5.33 | +6.83 / -35.34 |
|  | voltage (% VDD) |  |  | +7.61 / -13.05 | +1.95 / -2.89 | -0.54 / -0.78 | -3.10 / -4.53 | +7.23 / -15.95 |
| DFFASRHQNx1 RESETN-QN-preset~1 rise | current (%) | 52 | 15 | +9.49 / +20.99 | +3.51 / +4.17 | +1.45 / +1.60 | -6.59 / -7.85 | +6.67 / +17.41 |
|  | time (ps) |  |  | +7.85 / -29.29 | +0.75 / -6.57 | +0.25 / +0.47 | -4.82 / -5.33 | +6.83 / -35.34 |
|  | voltage (% VDD) |  |  | +7.61 / -13.05 | +1.95 / -2.89 | -0.54 / -0.78 | -3.10 / -4.53 | +7.23 / -15.95 |
| DFFASRHQNx1 RESETN-QN-preset~2 rise | current (%) | 52 | 16 | +12.06 / +19.60 | +3.31 / +4.07 | +0.81 / +1.58 | -6.45 / -9.13 | +8.61 / +14.67 |
|  | time (ps) |  |  | +6.96 / -19.06 | +0.52 / -3.49 | +0.16 / +0.37 | -2.63 / -5.03 | +5.22 / -24.63 |
|  | voltage (% VDD) |  |  | +7.11 / -11.77 | +1.80 / +2.69 | -0.58 / -0.76 | -1.72 / -5.18 | +6.43 / -15.47 |
| DFFASRHQNx1 SETN-QN-clear fall | current (%) | 52 | 13 | +8.82 / +18.05 | +2.70 / +4.89 | +0.56 / +1.10 | -5.36 / -7.68 | +6.78 / +15.49 |
|  | time (ps) |  |  | +8.89 / -29.94 | +0.87 / -23.59 | +0.02 / -0.70 | -3.60 / -11.69 | +6.25 / -48.25 |
|  | voltage (% VDD) |  |  | -2.95 / +11.81 | -1.54 / +9.57 | +0.27 / +0.40 | +2.80 / +8.38 | -2.16 / +19.29 |
| DFFASRHQNx1 SETN-QN-clear~1 fall | current (%) | 52 | 13 | +8.82 / +18.05 | +2.70 / +4.89 | +0.56 / +1.10 | -5.36 / -7.68 | +6.78 / +15.49 |
|  | time (ps) |  |  | +8.89 / -29.94 | +0.87 / -23.59 | +0.02 / -0.70 | -3.60 / -11.69 | +6.25 / -48.25 |
|  | voltage (% VDD) |  |  | -2.95 / +11.81 | -1.54 / +9.57 | +0.27 / +0.40 | +2.80 / +8.38 | -2.16 / +19.29 |
| DFFASRHQNx1 SETN-QN-clear~2 fall | current (%) | 52 | 16 | +5.40 / +22.73 | +2.34 / +3.30 | +0.52 / +0.74 | -4.62 / -5.58 | +3.68 / +20.38 |
|  | time (ps) |  |  | +7.69 / -14.23 | +0.51 / -4.56 | -0.00 / -0.44 | -3.29 / -11.11 | +6.48 / -24.87 |
|  | voltage (% VDD) |  |  | -6.31 / +10.97 | -1.77 / +3.66 | +0.28 / +0.41 | +3.59 / +8.18 | -5.77 / +19.49 |
| DFFASRHQNx1 SETN-QN-clear~3 fall | current (%) | 52 | 16 | +9.34 / +17.00 | +2.52 / +3.79 | +0.55 / +0.67 | -4.83 / -5.87 | +7.70 / +14.57 |
|  | time (ps) |  |  | +4.70 / -11.83 | +0.48 / -4.53 | +0.05 / -0.33 | -3.18 / -10.62 | +3.02 / -22.50 |
|  | voltage (% VDD) |  |  | -2.33 / +10.05 | -1.81 / +3.58 | +0.25 / +0.41 | +4.17 / +7.90 | -0.54 / +18.52 |
| DFFASRHQNx1 SETN-QN-clear~4 fall | current (%) | 52 | 21 | +5.98 / +21.06 | +2.44 / +4.53 | +0.53 / +0.66 | -4.57 / -8.37 | +4.53 / +18.42 |
|  | time (ps) |  |  | +6.72 / -15.61 | +0.49 / -8.43 | +0.04 / -0.27 | -2.18 / -8.50 | +5.54 / -25.76 |
|  | voltage (% VDD) |  |  | -6.95 / +11.85 | -1.87 / +6.62 | +0.25 / +0.40 | +2.99 / +9.01 | -5.74 / +19.88 |
| DFFASRHQNx1 SETN-QN-preset rise | current (%) | 52 | 15 | +9.53 / +21.07 | +3.47 / +4.25 | +1.46 / +1.61 | -6.67 / -7.84 | +6.69 / +18.15 |
|  | time (ps) |  |  | +7.90 / -29.34 | +0.77 / -6.66 | +0.25 / +0.54 | -4.80 / -7.47 | +6.88 / -35.32 |
|  | voltage (% VDD) |  |  | +7.56 / -13.09 | +1.94 / +2.96 | -0.54 / -0.78 | -3.13 / -4.56 | +7.24 / -16.03 |
| DFFASRHQNx1 SETN-QN-preset~1 rise | current (%) | 52 | 15 | +9.53 / +21.07 | +3.47 / +4.25 | +1.46 / +1.61 | -6.67 / -7.84 | +6.69 / +18.15 |
|  | time (ps) |  |  | +7.90 / -29.34 | +0.77 / -6.66 | +0.25 / +0.54 | -4.80 / -7.47 | +6.88 / -35.32 |
|  | voltage (% VDD) |  |  | +7.56 / -13.09 | +1.94 / +2.96 | -0.54 / -0.78 | -3.13 / -4.56 | +7.24 / -16.03 |
| DFFASRHQNx1 SETN-QN-preset~2 rise | current (%) | 52 | 16 | +12.08 / +19.60 | +3.36 / +4.26 | +0.83 / +1.61 | -6.46 / -10.61 | +8.66 / +15.91 |
|  | time (ps) |  |  | +6.96 / -19.04 | +0.53 / -3.53 | +0.16 / +0.43 | -2.93 / -6.01 | +5.23 / -24.64 |
|  | voltage (% VDD) |  |  | +7.10 / -11.77 | +1.79 / +2.84 | -0.58 / -0.78 | -2.07 / -5.19 | +6.39 / -15.52 |
| DHLx1 CLK-Q fall | current (%) | 52 | 23 | +11.56 / +24.39 | +2.43 / +4.11 | +0.50 / +0.66 | -4.15 / -6.70 | +10.60 / +22.51 |
|  | time (ps) |  |  | +5.76 / +8.20 | +0.47 / +0.70 | +0.06 / +0.11 | -1.74 / -6.19 | +4.92 / -11.53 |
|  | voltage (% VDD) |  |  | -6.13 / +9.59 | -2.04 / -2.30 | +0.24 / +0.41 | +2.91 / +8.98 | -4.98 / +18.13 |
| DHLx1 CLK-Q rise | current (%) | 52 | 23 | +21.58 / +23.57 | -0.97 / +4.19 | +0.48 / +1.60 | -5.97 / -8.49 | +14.82 / +17.20 |
|  | time (ps) |  |  | +1.84 / -12.25 | +0.21 / -1.22 | +0.07 / +0.20 | -1.49 / -2.84 | +0.13 / -14.60 |
|  | voltage (% VDD) |  |  | +0.79 / -15.04 | +1.92 / +2.54 | -0.54 / -0.82 | -3.07 / -6.07 | -3.09 / -17.89 |
| DHLx1 D-Q fall | current (%) | 52 | 21 | +8.61 / +23.11 | +2.43 / +4.37 | +0.55 / +0.74 | -4.14 / -8.03 | +6.95 / +21.55 |
|  | time (ps) |  |  | +5.61 / -14.74 | +0.47 / -9.70 | +0.03 / -0.18 | -1.74 / -7.17 | +3.82 / -24.80 |
|  | voltage (% VDD) |  |  | -4.22 / +11.86 | -2.05 / +7.67 | +0.24 / +0.41 | +3.13 / +8.81 | -3.44 / +19.85 |
| DHLx1 D-Q rise | current (%) | 52 | 22 | +14.24 / +23.94 | +0.69 / +4.22 | +0.55 / +1.73 | -6.02 / -11.63 | +8.97 / +17.19 |
|  | time (ps) |  |  | +3.00 / -16.69 | +0.22 / -3.63 | +0.07 / +0.34 | -1.86 / -4.99 | +1.36 / -22.61 |
|  | voltage (% VDD) |  |  | +2.48 / -15.05 | +1.79 / +2.61 | -0.55 / -0.83 | -3.04 / -5.99 | +0.47 / -17.91 |
| ICGx2 CLK-GCLK fall | current (%) | 52 | 22 | +7.55 / +25.80 | +2.66 / +3.97 | +0.56 / +0.75 | -4.12 / -8.80 | +5.52 / +21.19 |
|  | time (ps) |  |  | +0.82 / -5.87 | +0.25 / -2.74 | +0.03 / -0.17 | -0.84 / -5.13 | -0.22 / -11.56 |
|  | voltage (% VDD) |  |  | -1.52 / +14.53 | -2.60 / +7.67 | +0.28 / +0.82 | +3.54 / +9.70 | -1.36 / +22.10 |
| ICGx2 CLK-GCLK rise | current (%) | 52 | 25 | +17.71 / +25.42 | +1.76 / +5.23 | +0.66 / +1.63 | -6.55 / -14.62 | +9.53 / +15.65 |
|  | time (ps) |  |  | +2.92 / -8.87 | +0.19 / -1.13 | +0.04 / +0.27 | -1.24 / -3.94 | +2.02 / -11.29 |
|  | voltage (% VDD) |  |  | +4.41 / +14.43 | +2.42 / +3.89 | -0.68 / -0.98 | -2.49 / -7.14 | +5.81 / +15.08 |

369 of 1300 budget points failed. The first was DFFHQNx1 CLK-QN fall at slew 0 and load 6 (MERCS-0519 peak: the vertex of the least-squares parabola at 1.15457e-09 s lies outside the 90% span 1.32045e-09 s to 1.54358e-09 s).

## ff_0p77v_125c

0 of 25 classes (cell, arc, edge) lie within the bounds at every table point, against the CCS vectors of the library.

0 of 25 classes (cell, arc, edge) lie within the bounds at every unseen point, against ngspice on the transistors.

Over all 1204 compared points of the corner, every class included: current median +3.43 %, worst +46.33 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 6, load 1); time median +1.39 ps, worst -39.68 ps (DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall, slew 5, load 6); voltage median -0.99 % VDD, worst +17.32 % VDD (ICGx2_ASAP7_75t_R CLK-GCLK rise, slew 1, load 0).

The largest predicted peak supply current (Section 4.3.1 for a rising output, I_Pmax of Section 4.2.2 for a falling one) is 362.94 uA, at DFFHQNx3_ASAP7_75t_R CLK-QN rise, slew 0, load 6.

21 points have no prediction; their classes are left out.

A prediction costs 1.88 ms of CPU per point (1204 points), against 0.49 s of ngspice CPU per table point.

Over all 75 unseen points compared with ngspice, every class included: current median +5.60 %, worst +34.80 % (DFFHQNx3_ASAP7_75t_R CLK-QN fall, slew 14.14ps, load 2.036fF); time median -9.24 ps, worst -27.63 ps (DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall, slew 226.3ps, load 32.58fF); voltage median -3.61 % VDD, worst +17.30 % VDD (DHLx1_ASAP7_75t_R CLK-Q fall, slew 28.28ps, load 16.29fF); drain current median +6.76 %, worst -16.53 % (DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise, slew 14.14ps, load 2.036fF).

Left out, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 1 of 49 points within the bounds, 21 at the end of the ramp
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 0 at the end of the ramp
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 7 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN fall: 1 of 49 points within the bounds, 21 at the end of the ramp
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 49 points within the bounds, 14 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 10 of 49 points within the bounds, 20 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 10 of 49 points within the bounds, 20 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 3 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~3 fall: 11 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~4 fall: 3 of 49 points within the bounds, 25 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 49 points within the bounds, 21 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q fall: 3 of 49 points within the bounds, 28 at the end of the ramp
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 49 points within the bounds, 30 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q fall: 7 of 49 points within the bounds, 26 at the end of the ramp
- DHLx1_ASAP7_75t_R D-Q rise: 0 of 49 points within the bounds, 27 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 3 of 49 points within the bounds, 24 at the end of the ramp
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 0 of 49 points within the bounds, 27 at the end of the ramp

Left out of the unseen points, each on signoff/pending with its worst errors:

- DFFHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFHQNx3_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- SDFHx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R CLK-QN rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~1 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~2 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~3 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~1 rise: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear~4 fall: 0 of 3 unseen points within the bounds
- DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset~2 rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R CLK-Q rise: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q fall: 0 of 3 unseen points within the bounds
- DHLx1_ASAP7_75t_R D-Q rise: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK fall: 0 of 3 unseen points within the bounds
- ICGx2_ASAP7_75t_R CLK-GCLK rise: 0 of 3 unseen points within the bounds

### Error budget

The error of each figure is split into four steps on the way from the transistors on the recorded gate waveforms to the analytic result. The input step is the transistors on the equivalent ramp less those on the recorded gates, the device step is the law with its continuation less the transistors on the ramp, the cutoff step is the law cut off at Vt0 less the continued law, and the model step is the analytic result of Chapter 4 less the cut-off law. The four add up to the whole.

Every class of the corner is listed, those left out of the predictions as well, because the budget shows where their error comes from. Each cell holds the median and the worst (signed, of largest magnitude) over the class's table and unseen points. Currents are in % of the recorded stage's peak, times in ps and voltages in % of VDD.

| Class | Figure | Points | Failed | Input | Device | Cutoff | Model | Whole |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| DFFHQNx1 CLK-QN fall | current (%) | 52 | 7 | -0.35 / +13.82 | +1.88 / +4.00 | +0.23 / +5.58 | -3.88 / -5.24 | +2.68 / +14.12 |
|  | time (ps) |  |  | +2.85 / -15.91 | +0.28 / -6.28 | -0.17 / -0.77 | -2.73 / -9.84 | +1.47 / -27.65 |
|  | voltage (% VDD) |  |  | -3.70 / +9.11 | -1.50 / +3.56 | +0.29 / +1.69 | +2.09 / +7.70 | -3.05 / +15.93 |
| DFFHQNx1 CLK-QN rise | current (%) | 52 | 7 | +7.60 / +14.50 | +2.58 / +4.93 | +0.08 / -0.83 | -5.29 / -9.87 | +6.31 / -16.37 |
|  | time (ps) |  |  | +4.00 / -17.89 | +0.49 / -5.24 | +0.00 / -0.88 | -2.57 / -4.72 | +2.88 / -22.78 |
|  | voltage (% VDD) |  |  | +8.03 / +10.60 | +2.46 / +3.29 | -0.22 / -1.42 | -1.61 / -4.17 | +7.24 / +13.56 |
| DFFHQNx3 CLK-QN fall | current (%) | 52 | 7 | +3.66 / +20.66 | +3.73 / +10.23 | +1.18 / +14.66 | -4.30 / -6.06 | +4.81 / +45.76 |
|  | time (ps) |  |  | +8.06 / +20.12 | +0.29 / +2.02 | -0.52 / -1.42 | -2.46 / -7.92 | +4.86 / +14.92 |
|  | voltage (% VDD) |  |  | -8.45 / -9.10 | -1.45 / -2.82 | +0.18 / +1.53 | +0.36 / +5.18 | -6.70 / -12.85 |
| DFFHQNx3 CLK-QN rise | current (%) | 52 | 14 | -3.72 / +15.48 | +2.84 / +5.12 | -0.11 / +6.34 | -5.22 / -8.63 | -8.11 / -15.34 |
|  | time (ps) |  |  | +7.95 / +16.69 | +1.06 / +2.11 | -0.86 / -2.23 | -3.47 / -6.19 | +5.94 / +11.98 |
|  | voltage (% VDD) |  |  | +9.06 / +10.39 | +2.41 / +3.31 | -0.24 / -4.00 | +0.13 / +5.89 | +11.40 / +13.90 |
| SDFHx1 CLK-QN fall | current (%) | 52 | 7 | -0.91 / +13.88 | +2.12 / +4.10 | +0.22 / +5.59 | -3.83 / -5.21 | +2.41 / +14.40 |
|  | time (ps) |  |  | +3.29 / -15.78 | +0.28 / -5.77 | -0.16 / -0.79 | -2.49 / -9.99 | +2.10 / -27.70 |
|  | voltage (% VDD) |  |  | -3.96 / +9.02 | -1.48 / +3.25 | +0.29 / +1.71 | +1.62 / +7.79 | -3.35 / +15.94 |
| SDFHx1 CLK-QN rise | current (%) | 52 | 7 | +7.79 / +14.67 | +2.58 / +4.76 | +0.08 / -0.88 | -5.24 / -9.72 | +5.71 / -16.59 |
|  | time (ps) |  |  | +3.90 / -17.89 | +0.49 / -5.12 | -0.00 / -0.90 | -2.59 / -4.77 | +2.77 / -22.99 |
|  | voltage (% VDD) |  |  | +8.13 / +10.38 | +2.43 / +3.29 | -0.22 / -1.42 | -1.54 / -4.19 | +7.25 / +13.11 |
| DFFASRHQNx1 CLK-QN fall | current (%) | 52 | 0 | -2.00 / +13.12 | +1.77 / +4.80 | +0.26 / +8.03 | -4.25 / -6.99 | +5.88 / +12.88 |
|  | time (ps) |  |  | +3.71 / -24.43 | +0.25 / -13.90 | -0.29 / -0.84 | -1.94 / -11.74 | +2.01 / -39.66 |
|  | voltage (% VDD) |  |  | -4.39 / +9.95 | -1.52 / +5.81 | +0.30 / +1.22 | +1.05 / +7.89 | -2.90 / +16.29 |
| DFFASRHQNx1 CLK-QN rise | current (%) | 52 | 7 | +5.15 / +15.03 | +2.53 / +4.33 | +0.12 / -0.85 | -4.34 / -7.99 | +1.63 / -16.42 |
|  | time (ps) |  |  | +4.56 / -15.84 | +0.62 / -3.80 | -0.01 / -1.15 | -3.29 / -5.62 | +3.42 / -22.92 |
|  | voltage (% VDD) |  |  | +8.98 / +10.52 | +2.44 / +3.22 | -0.25 / -1.89 | -1.51 / -4.16 | +7.33 / +14.06 |
| DFFASRHQNx1 RESETN-QN-preset rise | current (%) | 52 | 8 | +2.99 / +15.31 | +2.53 / +4.93 | +0.01 / -0.83 | -5.66 / -9.87 | -0.47 / -17.55 |
|  | time (ps) |  |  | +3.57 / -12.66 | +0.48 / -3.08 | -0.02 / -0.86 | -2.57 / -3.97 | +2.68 / -17.23 |
|  | voltage (% VDD) |  |  | +6.69 / +9.66 | +2.52 / +3.37 | -0.21 / -1.33 | -1.61 / -4.46 | +8.78 / -12.47 |
| DFFASRHQNx1 RESETN-QN-preset~1 rise | current (%) | 52 | 8 | +2.99 / +15.05 | +2.58 / +3.38 | +0.01 / -0.83 | -5.66 / -7.33 | +0.21 / -16.59 |
|  | time (ps) |  |  | +3.33 / -12.76 | +0.37 / -3.30 | -0.02 / -0.58 | -1.48 / -3.74 | +2.48 / -17.25 |
|  | voltage (% VDD) |  |  | +5.43 / +9.45 | +2.56 / +3.40 | -0.20 / -0.80 | -0.83 / -4.50 | +8.37 / -12.57 |
| DFFASRHQNx1 RESETN-QN-preset~2 rise | current (%) | 52 | 7 | +7.61 / +15.31 | +2.47 / +4.93 | +0.08 / -0.83 | -5.31 / -9.87 | +3.46 / -17.55 |
|  | time (ps) |  |  | +3.45 / -19.73 | +0.48 / -5.41 | -0.01 / -0.96 | -2.60 / -4.60 | +2.33 / -24.58 |
|  | voltage (% VDD) |  |  | +6.69 / -10.29 | +2.46 / +3.30 | -0.23 / -1.53 | -1.64 / -4.13 | +8.43 / -12.75 |
| DFFASRHQNx1 SETN-QN-clear fall | current (%) | 52 | 6 | +2.53 / +14.09 | +1.88 / +5.00 | +0.28 / +8.11 | -4.42 / -5.68 | +0.33 / +23.01 |
|  | time (ps) |  |  | +2.48 / -21.11 | +0.28 / -15.56 | -0.17 / -0.81 | -2.19 / -10.63 | +0.60 / -35.99 |
|  | voltage (% VDD) |  |  | -2.72 / -9.35 | -1.60 / +6.49 | +0.31 / +1.66 | +2.04 / +8.00 | -1.33 / +14.42 |
| DFFASRHQNx1 SETN-QN-clear~1 fall | current (%) | 52 | 6 | +2.53 / +14.09 | +1.88 / +5.00 | +0.28 / +8.11 | -4.42 / -5.68 | +0.33 / +23.01 |
|  | time (ps) |  |  | +2.48 / -21.11 | +0.28 / -15.56 | -0.17 / -0.81 | -2.19 / -10.63 | +0.60 / -35.99 |
|  | voltage (% VDD) |  |  | -2.72 / -9.35 | -1.60 / +6.49 | +0.31 / +1.66 | +2.04 / +8.00 | -1.33 / +14.42 |
| DFFASRHQNx1 SETN-QN-clear~2 fall | current (%) | 52 | 7 | +1.82 / +13.54 | +1.74 / +4.32 | +0.21 / +5.55 | -4.21 / -7.78 | +1.73 / +13.69 |
|  | time (ps) |  |  | +2.47 / -16.74 | +0.20 / -9.26 | -0.12 / -0.77 | -1.82 / -9.95 | +1.47 / -27.94 |
|  | voltage (% VDD) |  |  | -5.35 / +10.53 | -1.78 / +5.91 | +0.29 / +1.69 | +2.22 / +8.38 | -4.11 / +17.23 |
| DFFASRHQNx1 SETN-QN-clear~3 fall | current (%) | 52 | 8 | +5.12 / +13.87 | +1.80 / +4.17 | +0.20 / +4.30 | -4.65 / -7.50 | +3.64 / +16.66 |
|  | time (ps) |  |  | +1.38 / -10.90 | +0.16 / -6.75 | -0.09 / -0.57 | -1.77 / -7.84 | -0.21 / -18.98 |
|  | voltage (% VDD) |  |  | -2.40 / +9.01 | -1.93 / +5.53 | +0.27 / +1.27 | +3.17 / +8.43 | -1.22 / +15.69 |
| DFFASRHQNx1 SETN-QN-clear~4 fall | current (%) | 52 | 12 | -0.19 / +15.08 | +1.65 / +3.98 | +0.22 / +4.39 | -4.29 / -7.27 | -2.06 / +13.73 |
|  | time (ps) |  |  | +1.97 / -12.69 | +0.14 / -9.28 | -0.06 / -0.69 | -1.72 / -8.93 | +1.08 / -20.27 |
|  | voltage (% VDD) |  |  | -3.58 / +10.37 | -1.94 / +7.58 | +0.29 / +1.62 | +3.05 / +8.49 | -3.21 / +16.84 |
| DFFASRHQNx1 SETN-QN-preset rise | current (%) | 52 | 6 | +1.85 / +15.36 | +2.53 / +5.03 | +0.10 / +1.62 | -5.25 / -9.95 | -1.67 / -17.65 |
|  | time (ps) |  |  | +3.65 / -25.69 | +0.52 / -7.13 | -0.02 / -1.50 | -2.68 / -6.58 | +2.36 / -32.81 |
|  | voltage (% VDD) |  |  | +6.24 / +9.74 | +2.47 / +3.29 | -0.23 / -2.51 | -1.61 / +4.41 | +8.29 / -12.28 |
| DFFASRHQNx1 SETN-QN-preset~1 rise | current (%) | 52 | 6 | +1.85 / +15.36 | +2.53 / +5.03 | +0.10 / +1.62 | -5.25 / -9.95 | -1.67 / -17.65 |
|  | time (ps) |  |  | +3.65 / -25.69 | +0.52 / -7.13 | -0.02 / -1.50 | -2.68 / -6.58 | +2.36 / -32.81 |
|  | voltage (% VDD) |  |  | +6.24 / +9.74 | +2.47 / +3.29 | -0.23 / -2.51 | -1.61 / +4.41 | +8.29 / -12.28 |
| DFFASRHQNx1 SETN-QN-preset~2 rise | current (%) | 52 | 6 | +4.90 / +15.01 | +2.56 / +4.76 | +0.08 / +0.90 | -5.65 / -9.72 | +1.39 / -16.59 |
|  | time (ps) |  |  | +3.12 / -27.81 | +0.44 / -8.14 | -0.00 / -1.30 | -1.74 / -6.16 | +1.93 / -33.31 |
|  | voltage (% VDD) |  |  | +4.94 / -10.23 | +2.42 / +3.41 | -0.20 / -2.13 | -0.96 / -4.56 | +7.60 / -12.60 |
| DHLx1 CLK-Q fall | current (%) | 52 | 15 | +3.62 / +14.18 | +1.71 / +3.55 | +0.19 / +1.24 | -4.22 / -5.47 | +1.95 / +12.55 |
|  | time (ps) |  |  | +2.12 / -9.36 | +0.14 / -5.76 | -0.03 / -0.27 | -1.72 / -5.46 | +1.25 / -15.14 |
|  | voltage (% VDD) |  |  | -5.40 / +10.87 | -2.19 / +6.56 | +0.25 / +0.72 | +4.77 / +8.46 | -4.35 / +17.49 |
| DHLx1 CLK-Q rise | current (%) | 52 | 16 | +10.00 / +16.76 | +2.58 / +3.72 | +0.09 / -0.74 | -6.35 / -10.01 | +6.71 / -18.69 |
|  | time (ps) |  |  | +2.79 / -7.63 | +0.25 / -1.47 | -0.00 / -0.13 | -1.07 / -2.11 | +2.21 / -9.97 |
|  | voltage (% VDD) |  |  | +6.71 / +12.71 | +2.48 / +3.83 | -0.19 / -0.30 | -1.47 / -5.25 | +8.80 / -14.22 |
| DHLx1 D-Q fall | current (%) | 52 | 13 | +3.84 / +13.73 | +1.81 / +3.93 | +0.20 / +3.45 | -4.32 / -6.87 | +3.13 / +12.51 |
|  | time (ps) |  |  | +1.80 / -11.06 | +0.15 / -6.66 | -0.03 / -0.58 | -1.71 / -7.62 | +0.75 / -19.16 |
|  | voltage (% VDD) |  |  | -3.11 / +10.35 | -2.14 / +6.27 | +0.25 / +1.39 | +3.62 / +8.37 | -2.72 / +16.99 |
| DHLx1 D-Q rise | current (%) | 52 | 13 | +9.52 / +16.37 | +2.74 / +4.75 | +0.09 / -0.87 | -6.59 / -10.72 | +4.88 / -18.24 |
|  | time (ps) |  |  | +2.23 / -12.15 | +0.27 / -3.33 | -0.00 / -0.77 | -1.48 / -4.25 | +1.17 / -15.68 |
|  | voltage (% VDD) |  |  | +4.03 / -12.77 | +2.42 / +3.83 | -0.20 / -1.14 | -2.35 / -5.10 | +6.02 / -13.74 |
| ICGx2 CLK-GCLK fall | current (%) | 52 | 10 | +6.53 / +17.11 | +1.98 / +5.61 | +0.16 / +7.00 | -4.51 / -10.56 | +2.43 / +26.07 |
|  | time (ps) |  |  | +0.88 / -12.87 | +0.01 / -6.93 | -0.03 / -0.48 | -0.56 / -5.56 | +0.25 / -20.91 |
|  | voltage (% VDD) |  |  | -2.98 / +15.08 | -2.39 / +5.60 | +0.28 / +1.67 | +3.06 / +10.23 | -3.46 / +17.92 |
| ICGx2 CLK-GCLK rise | current (%) | 52 | 10 | +9.57 / -19.00 | +2.31 / +4.80 | +0.10 / +1.64 | -6.46 / -12.46 | +4.13 / -22.79 |
|  | time (ps) |  |  | +1.28 / -11.66 | +0.19 / -3.41 | -0.00 / -0.88 | -0.98 / -3.60 | +0.43 / -16.01 |
|  | voltage (% VDD) |  |  | +2.98 / +15.58 | +2.99 / +5.02 | -0.21 / -2.77 | -2.00 / -6.10 | +6.70 / +16.96 |

213 of 1300 budget points failed. The first was DFFHQNx1 CLK-QN fall at slew 0 and load 6 (MERCS-0519 peak: the vertex of the least-squares parabola at 6.27963e-10 s lies outside the 90% span 6.41096e-10 s to 7.41819e-10 s).
