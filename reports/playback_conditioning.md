# Conditioning of the playback's figures

Made by `bin/mercs bench/playback_conditioning.tcl build/char/release build/playback reports/playback_conditioning.md tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c` at commit 7ae138e, from the playback runs of `bin/mercs chars/device.tcl` on the tables in build/char/release. It runs no simulation.

At every point that misses a bound, the peak's time is called ill-conditioned where it moved more than the two load currents are ever apart in time (their crossings of 50, 70 and 80% of their own peaks, on either flank), and the voltage at the peak where it moved more than the two outputs ever differ. The current and the 50% crossing compare the waveforms themselves and are taken as sound.

| corner | points | missed | on current | on time (ill-conditioned) | on voltage (ill-conditioned) | on 50% crossing | missed only on ill-conditioned figures |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1176 | 119 | 11 | 72 (49) | 83 (76) | 0 | 85 |
| ss_0p63v_100c | 1176 | 117 | 0 | 72 (34) | 73 (73) | 0 | 79 |
| ff_0p77v_0c | 1127 | 85 | 11 | 43 (34) | 57 (57) | 0 | 65 |
| ss_0p63v_125c | 1225 | 118 | 0 | 76 (40) | 73 (73) | 0 | 82 |
| ff_0p77v_125c | 1225 | 67 | 15 | 46 (31) | 23 (23) | 0 | 37 |

The point of each corner whose peak time moved furthest past the currents' offset:

| corner | point | time error (ps) | currents apart (ps) | voltage error (% of VDD) | outputs apart (% of VDD) | outputs apart (ps) | 50% crossing (ps) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | DHLx1 D-Q fall, slew 2, load 6 | -29.89 | 6.22 | +9.63 | 0.52 | 2.38 | +0.17 |
| ss_0p63v_100c | DHLx1 D-Q fall, slew 0, load 6 | -52.61 | 8.77 | +11.00 | 0.63 | 4.77 | -0.04 |
| ff_0p77v_0c | DHLx1 D-Q fall, slew 0, load 6 | -11.77 | 4.14 | +5.39 | 0.74 | 2.43 | -0.47 |
| ss_0p63v_125c | DHLx1 D-Q fall, slew 2, load 6 | -47.36 | 9.57 | +9.82 | 0.58 | 4.36 | +0.13 |
| ff_0p77v_125c | ICGx2 CLK-GCLK fall, slew 0, load 6 | -7.08 | 2.29 | +5.82 | 0.95 | 1.78 | -0.62 |
