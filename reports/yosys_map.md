# Yosys mapping

Written by `tclsh reports/yosys_map.tcl` from `bin/mercs synth/map.tcl build/lib/release` at commit 92f2039: Yosys maps `designs/gated.v` (a plain flop, a latch and four flops with a shared enable) onto each library, and the check passes only where the enabled flops take ICGx2, the latch is DHLx1 and the plain flop takes the clock itself.

| corner | cells used |
|---|---|
| tt_0p70v_25c | ICGx2_ASAP7_75t_R 1, INVx1_ASAP7_75t_R 5, DFFHQNx1_ASAP7_75t_R 5, DHLx1_ASAP7_75t_R 1 |
| ss_0p63v_100c | ICGx2_ASAP7_75t_R 1, INVx1_ASAP7_75t_R 5, DFFHQNx1_ASAP7_75t_R 5, DHLx1_ASAP7_75t_R 1 |
| ff_0p77v_0c | ICGx2_ASAP7_75t_R 1, INVx1_ASAP7_75t_R 5, DFFHQNx1_ASAP7_75t_R 5, DHLx1_ASAP7_75t_R 1 |
| ss_0p63v_125c | ICGx2_ASAP7_75t_R 1, INVx1_ASAP7_75t_R 5, DFFHQNx1_ASAP7_75t_R 5, DHLx1_ASAP7_75t_R 1 |
| ff_0p77v_125c | ICGx2_ASAP7_75t_R 1, INVx1_ASAP7_75t_R 5, DFFHQNx1_ASAP7_75t_R 5, DHLx1_ASAP7_75t_R 1 |
