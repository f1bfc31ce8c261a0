# Conditioning of the playback's figures

Made by `bin/mercs bench/playback_conditioning.tcl build/char/release build/playback reports/playback_conditioning.md tt_0p70v_25c ss_0p63v_100c ff_0p77v_0c ss_0p63v_125c ff_0p77v_125c` at commit a6fb7ac, from the playback runs of `bin/mercs chars/device.tcl` on the tables in build/char/release. It runs no simulation.

At every point that misses a bound, the peak's time is called ill-conditioned where it moved more than the two load currents are ever apart in time (their crossings of 50, 70 and 80% of their own peaks, on either flank), and the voltage at the peak where it moved more than the two outputs ever differ. The current and the 50% crossing compare the waveforms themselves and are taken as sound.

| corner | points | missed | on current | on time (ill-conditioned) | on voltage (ill-conditioned) | on 50% crossing | missed only on ill-conditioned figures |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 1176 | 119 | 11 | 72 (49) | 83 (76) | 0 | 85 |
| ss_0p63v_100c | 1176 | 118 | 0 | 73 (34) | 73 (73) | 0 | 79 |
| ff_0p77v_0c | 1127 | 84 | 11 | 42 (34) | 57 (57) | 0 | 65 |
| ss_0p63v_125c | 1225 | 120 | 0 | 77 (40) | 74 (74) | 0 | 83 |
| ff_0p77v_125c | 1225 | 68 | 15 | 46 (31) | 24 (23) | 0 | 37 |

The point of each corner whose peak time moved furthest past the currents' offset:

| corner | point | time error (ps) | currents apart (ps) | voltage error (% of VDD) | outputs apart (% of VDD) | outputs apart (ps) | 50% crossing (ps) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | DHLx1 D-Q fall, slew 0, load 6 | -30.37 | 6.21 | +9.80 | 0.51 | 2.34 | +0.20 |
| ss_0p63v_100c | DHLx1 D-Q fall, slew 2, load 6 | -52.58 | 8.74 | +10.99 | 0.64 | 4.81 | -0.08 |
| ff_0p77v_0c | DHLx1 D-Q fall, slew 1, load 6 | -11.73 | 4.13 | +5.37 | 0.75 | 2.44 | -0.49 |
| ss_0p63v_125c | DHLx1 D-Q fall, slew 3, load 6 | -47.57 | 9.24 | +9.85 | 0.58 | 4.40 | +0.09 |
| ff_0p77v_125c | ICGx2 CLK-GCLK fall, slew 1, load 6 | -7.02 | 2.28 | +5.76 | 0.96 | 1.79 | -0.64 |
