# Delay against settling time

Written by `bin/mercs bench/settling.tcl` at commit 58df16e (deck of the working tree), at tt_0p70v_25c. Each row is the table deck with every hold of its state run and the data's settling before each measured edge set to the time given, so that each measured edge starts that long after the last input that moved before it; the deck's own are a 1 ns hold and 300 ps of settling. DHLx1 is D to Q with CLK high at 20 ps, DFFHQNx1 CLK to QN at 40 ps; delays in ps, and their change against the deck's own in percent.

| cell | load (fF) | hold and settling (s) | fall delay | change | rise delay | change |
|---|---|---|---|---|---|---|
| DHLx1_ASAP7_75t_R | 0.72 | deck | 29.183 | +0.00 | 25.451 | +0.00 |
| DHLx1_ASAP7_75t_R | 0.72 | 2e-9 | 29.241 | +0.20 | 25.531 | +0.32 |
| DHLx1_ASAP7_75t_R | 0.72 | 5e-9 | 29.275 | +0.31 | 25.608 | +0.62 |
| DHLx1_ASAP7_75t_R | 0.72 | 2e-8 | 29.312 | +0.44 | 25.711 | +1.02 |
| DHLx1_ASAP7_75t_R | 0.72 | 1e-7 | 29.322 | +0.48 | 25.773 | +1.27 |
| DHLx1_ASAP7_75t_R | 0.72 | 1e-6 | 29.318 | +0.46 | 25.769 | +1.25 |
| DHLx1_ASAP7_75t_R | 5.76 | deck | 49.588 | +0.00 | 48.026 | +0.00 |
| DHLx1_ASAP7_75t_R | 5.76 | 2e-9 | 49.644 | +0.11 | 48.110 | +0.17 |
| DHLx1_ASAP7_75t_R | 5.76 | 5e-9 | 49.680 | +0.19 | 48.182 | +0.32 |
| DHLx1_ASAP7_75t_R | 5.76 | 2e-8 | 49.721 | +0.27 | 48.284 | +0.54 |
| DHLx1_ASAP7_75t_R | 5.76 | 1e-7 | 49.732 | +0.29 | 48.346 | +0.67 |
| DHLx1_ASAP7_75t_R | 5.76 | 1e-6 | 49.740 | +0.31 | 48.346 | +0.67 |
| DFFHQNx1_ASAP7_75t_R | 0.72 | deck | 58.318 | +0.00 | 58.982 | +0.00 |
| DFFHQNx1_ASAP7_75t_R | 0.72 | 2e-9 | 58.274 | -0.08 | 58.971 | -0.02 |
| DFFHQNx1_ASAP7_75t_R | 0.72 | 5e-9 | 58.234 | -0.14 | 58.964 | -0.03 |
| DFFHQNx1_ASAP7_75t_R | 0.72 | 2e-8 | 58.154 | -0.28 | 58.953 | -0.05 |
| DFFHQNx1_ASAP7_75t_R | 0.72 | 1e-7 | 58.052 | -0.46 | 58.941 | -0.07 |
| DFFHQNx1_ASAP7_75t_R | 0.72 | 1e-6 | 57.966 | -0.60 | 58.935 | -0.08 |
| DFFHQNx1_ASAP7_75t_R | 5.76 | deck | 85.547 | +0.00 | 85.927 | +0.00 |
| DFFHQNx1_ASAP7_75t_R | 5.76 | 2e-9 | 85.498 | -0.06 | 85.907 | -0.02 |
| DFFHQNx1_ASAP7_75t_R | 5.76 | 5e-9 | 85.453 | -0.11 | 85.893 | -0.04 |
| DFFHQNx1_ASAP7_75t_R | 5.76 | 2e-8 | 85.366 | -0.21 | 85.871 | -0.07 |
| DFFHQNx1_ASAP7_75t_R | 5.76 | 1e-7 | 85.259 | -0.34 | 85.846 | -0.09 |
| DFFHQNx1_ASAP7_75t_R | 5.76 | 1e-6 | 85.165 | -0.45 | 85.833 | -0.11 |
