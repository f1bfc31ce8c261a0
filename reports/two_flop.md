# Two-flop path

Written by `bin/mercs chars/two_flop.tcl build/lib/release build/reports/two_flop.md tt_0p70v_25c:DFFHQNx1_ASAP7_75t_R tt_0p70v_25c:DFFHQNx3_ASAP7_75t_R ss_0p63v_100c:DFFHQNx1_ASAP7_75t_R ss_0p63v_100c:DFFHQNx3_ASAP7_75t_R ff_0p77v_0c:DFFHQNx1_ASAP7_75t_R ff_0p77v_0c:DFFHQNx3_ASAP7_75t_R ss_0p63v_125c:DFFHQNx1_ASAP7_75t_R ss_0p63v_125c:DFFHQNx3_ASAP7_75t_R ff_0p77v_125c:DFFHQNx1_ASAP7_75t_R ff_0p77v_125c:DFFHQNx3_ASAP7_75t_R` at commit 19a60c5, from the libraries in build/lib/release. The launch flop's QN drives the capture DFFHQNx1's D through 10 sections of M3, 50 um in all (1816.3 ohm and 7.698 fF from the platform's per-unit values), both flops on one ideal clock of the corner's third table slew. Arrivals run from the clock's 50% crossing to the capture D's 50% crossing; OpenSTA's are from report_checks under dmp_ceff_elmore (NLDM) and ccs_ceff (CCS), and the annotated one under the SDF written from the ngspice run. The bound is 10% of the ngspice arrival, and 0.5% annotated. The error is split into the launch cell's delay and the wire's, each in % of the ngspice arrival; slews are 10 to 90%, derated as the library says.

| corner | launch | capture D | ngspice | NLDM | CCS | SDF | NLDM launch, wire | CCS launch, wire | slew at D: ngspice, NLDM, CCS | slew at QN: ngspice, NLDM, CCS | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | DFFHQNx1 | rise | 94.56 ps | 95.59 ps (+1.09%) | 95.16 ps (+0.64%) | 94.56 ps (-0.00%) | +1.39%, -0.30% | +0.46%, +0.18% | 90.02 ps, 92.77 ps, 95.38 ps | 88.59 ps, 90.50 ps, 85.45 ps | within |
| tt_0p70v_25c | DFFHQNx1 | fall | 93.19 ps | 93.75 ps (+0.61%) | 92.89 ps (-0.32%) | 93.19 ps (+0.00%) | +0.83%, -0.22% | +0.19%, -0.51% | 76.87 ps, 81.98 ps, 81.02 ps | 75.25 ps, 79.40 ps, 71.22 ps | within |
| tt_0p70v_25c | DFFHQNx3 | rise | 90.01 ps | 90.32 ps (+0.35%) | 89.47 ps (-0.59%) | 90.01 ps (-0.00%) | +0.47%, -0.12% | +0.25%, -0.85% | 54.19 ps, 56.39 ps, 59.22 ps | 51.57 ps, 52.36 ps, 47.97 ps | within |
| tt_0p70v_25c | DFFHQNx3 | fall | 98.72 ps | 98.80 ps (+0.08%) | 97.82 ps (-0.92%) | 98.72 ps (+0.00%) | +0.03%, +0.04% | -0.14%, -0.78% | 53.93 ps, 57.67 ps, 59.08 ps | 51.22 ps, 53.73 ps, 47.46 ps | within |
| ss_0p63v_100c | DFFHQNx1 | rise | 141.63 ps | 143.05 ps (+1.01%) | 142.99 ps (+0.96%) | 141.63 ps (+0.00%) | +1.15%, -0.14% | +0.60%, +0.36% | 141.56 ps, 145.86 ps, 147.74 ps | 140.71 ps, 144.47 ps, 137.70 ps | within |
| ss_0p63v_100c | DFFHQNx1 | fall | 141.33 ps | 141.61 ps (+0.20%) | 140.89 ps (-0.31%) | 141.33 ps (-0.00%) | +0.38%, -0.18% | +0.14%, -0.46% | 115.31 ps, 122.31 ps, 121.37 ps | 114.28 ps, 120.66 ps, 112.30 ps | within |
| ss_0p63v_100c | DFFHQNx3 | rise | 130.14 ps | 130.51 ps (+0.29%) | 129.62 ps (-0.40%) | 130.14 ps (-0.00%) | +0.30%, -0.01% | -0.09%, -0.31% | 81.58 ps, 83.04 ps, 85.64 ps | 79.95 ps, 80.43 ps, 76.17 ps | within |
| ss_0p63v_100c | DFFHQNx3 | fall | 151.10 ps | 150.80 ps (-0.20%) | 149.96 ps (-0.75%) | 151.10 ps (-0.00%) | -0.19%, -0.01% | -0.17%, -0.58% | 83.50 ps, 86.72 ps, 89.88 ps | 81.81 ps, 84.21 ps, 80.58 ps | within |
| ff_0p77v_0c | DFFHQNx1 | rise | 68.25 ps | 68.90 ps (+0.95%) | 68.27 ps (+0.03%) | 68.25 ps (+0.00%) | +1.72%, -0.77% | +0.22%, -0.20% | 64.56 ps, 66.25 ps, 67.99 ps | 62.33 ps, 62.87 ps, 57.28 ps | within |
| ff_0p77v_0c | DFFHQNx1 | fall | 67.19 ps | 67.72 ps (+0.79%) | 66.83 ps (-0.53%) | 67.19 ps (+0.00%) | +1.34%, -0.55% | +0.39%, -0.92% | 57.70 ps, 61.49 ps, 61.52 ps | 55.38 ps, 57.83 ps, 50.66 ps | within |
| ff_0p77v_0c | DFFHQNx3 | rise | 66.55 ps | 66.70 ps (+0.22%) | 65.68 ps (-1.31%) | 66.55 ps (-0.00%) | +0.71%, -0.49% | +0.46%, -1.77% | 40.60 ps, 43.02 ps, 46.58 ps | 36.80 ps, 37.43 ps, 32.68 ps | within |
| ff_0p77v_0c | DFFHQNx3 | fall | 70.15 ps | 70.24 ps (+0.13%) | 69.10 ps (-1.49%) | 70.15 ps (-0.00%) | +0.28%, -0.16% | +0.21%, -1.70% | 39.89 ps, 43.83 ps, 46.16 ps | 36.00 ps, 38.36 ps, 31.89 ps | within |
| ss_0p63v_125c | DFFHQNx1 | rise | 142.25 ps | 143.61 ps (+0.95%) | 143.01 ps (+0.53%) | 142.25 ps (+0.00%) | +1.14%, -0.19% | +0.31%, +0.22% | 144.88 ps, 148.81 ps, 148.88 ps | 144.03 ps, 147.45 ps, 139.78 ps | within |
| ss_0p63v_125c | DFFHQNx1 | fall | 142.31 ps | 142.56 ps (+0.17%) | 141.71 ps (-0.42%) | 142.31 ps (-0.00%) | +0.36%, -0.18% | +0.01%, -0.43% | 117.65 ps, 124.47 ps, 122.73 ps | 116.63 ps, 122.85 ps, 113.39 ps | within |
| ss_0p63v_125c | DFFHQNx3 | rise | 129.72 ps | 130.06 ps (+0.26%) | 129.23 ps (-0.37%) | 129.72 ps (-0.00%) | +0.30%, -0.04% | +0.04%, -0.41% | 83.27 ps, 84.55 ps, 88.51 ps | 81.65 ps, 81.98 ps, 78.37 ps | within |
| ss_0p63v_125c | DFFHQNx3 | fall | 151.33 ps | 150.98 ps (-0.23%) | 150.06 ps (-0.84%) | 151.33 ps (-0.00%) | -0.19%, -0.04% | -0.25%, -0.59% | 85.54 ps, 88.65 ps, 90.94 ps | 83.88 ps, 86.19 ps, 81.56 ps | within |
| ff_0p77v_125c | DFFHQNx1 | rise | 74.42 ps | 74.85 ps (+0.59%) | 74.12 ps (-0.39%) | 74.42 ps (+0.00%) | +1.61%, -1.03% | +0.02%, -0.41% | 74.71 ps, 75.84 ps, 78.09 ps | 72.75 ps, 72.88 ps, 67.67 ps | within |
| ff_0p77v_125c | DFFHQNx1 | fall | 73.30 ps | 73.79 ps (+0.67%) | 72.77 ps (-0.73%) | 73.30 ps (+0.00%) | +1.20%, -0.52% | +0.15%, -0.88% | 65.60 ps, 68.99 ps, 69.53 ps | 63.54 ps, 65.72 ps, 58.98 ps | within |
| ff_0p77v_125c | DFFHQNx3 | rise | 70.75 ps | 70.83 ps (+0.11%) | 69.63 ps (-1.59%) | 70.75 ps (+0.00%) | +0.71%, -0.61% | +0.03%, -1.62% | 46.31 ps, 48.09 ps, 51.32 ps | 42.93 ps, 43.05 ps, 38.37 ps | within |
| ff_0p77v_125c | DFFHQNx3 | fall | 75.91 ps | 76.01 ps (+0.14%) | 74.62 ps (-1.69%) | 75.91 ps (+0.00%) | +0.35%, -0.21% | -0.02%, -1.67% | 46.22 ps, 49.59 ps, 51.85 ps | 42.97 ps, 44.71 ps, 38.74 ps | within |

Every ngspice figure moved by at most 0.069% when the maximum step was halved from 1 ps (bound 0.2%).
