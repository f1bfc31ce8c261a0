# Supply current of a held state after its clock edge

Made by `bin/mercs bench/leakage_tail.tcl`: DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c in (!CLK * D * !QN), one transient from power-up through the state's steps held for 100 ns (1 ns maximum step), against the operating point of the leakage runs.

| time after the last step (ns) | supply current (nA) | against the operating point |
|---|---|---|
| 2 | 0.9308 | +235.6% |
| 8 | 0.4453 | +60.6% |
| 20 | 0.3331 | +20.1% |
| 60 | 0.2783 | +0.4% |
| 100 | 0.2629 | -5.2% |

Operating point: 0.2773 nA; the settled run's last 100 ps: 0.2438 nA, changed by 0.01% from the 100 ps before.
