# Side states

Written by `tclsh reports/side_states.tcl` from the results of one run of `make lib` at commit 5832af9. For every arc whose edge moves the output in more than one state of the other inputs, each state's delay at the four corners of the delay table (slew 5 and 320 ps, load 0.72 and 46.08 fF, in that order, in ps), and the group it falls in: states within 5% or 2 ps of their group's slowest at all four corners share a group and a `when`, and each group is characterised in its slowest state. Where an edge has more than one group, the table without `when` takes at each of the 49 grid points the tables of the group whose delay is largest there, and the line under the table counts the points each group gives it. The spread is the largest difference between the slowest and the fastest state at any of the four corners, in ps and as a share of the slowest state's delay at that corner, each taken at the corner where it is largest.

## ff_0p77v_0c

DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset, rise: 4 states, 2 groups, spread up to 11.1 ps and up to 20.9% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0SETN1 | 35.8 | 161.1 | 80.7 | 206.0 | 2, slowest |
| CLK0D1SETN1 | 35.7 | 161.1 | 80.7 | 206.0 | 2 |
| CLK1D0SETN1 | 45.1 | 172.2 | 74.7 | 201.7 | 1 |
| CLK1D1SETN1 | 45.1 | 172.2 | 74.8 | 201.8 | 1, slowest |

The table without `when` takes group 1 at 42, group 2 at 7 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear, fall: 8 states, 2 groups, spread up to 17.0 ps and up to 16.8% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 22.7 | 134.1 | 60.2 | 174.8 | 2 |
| CLK0D0RESETN1 | 23.3 | 136.2 | 62.2 | 177.0 | 2 |
| CLK0D1RESETN0 | 22.9 | 134.2 | 60.8 | 175.4 | 2 |
| CLK0D1RESETN1 | 23.5 | 136.4 | 62.9 | 177.6 | 2, slowest |
| CLK1D0RESETN0 | 24.5 | 137.3 | 69.3 | 185.3 | 1 |
| CLK1D0RESETN1 | 25.9 | 142.7 | 72.3 | 191.8 | 1 |
| CLK1D1RESETN0 | 24.5 | 137.3 | 69.3 | 185.3 | 1 |
| CLK1D1RESETN1 | 26.0 | 142.7 | 72.3 | 191.8 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset, rise: 4 states, 2 groups, spread up to 12.3 ps and up to 17.4% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 25.8 | 151.2 | 49.0 | 176.8 | 2 |
| CLK0D1RESETN0 | 26.2 | 151.5 | 49.5 | 177.4 | 2, slowest |
| CLK1D0RESETN0 | 29.9 | 156.9 | 59.2 | 189.2 | 1 |
| CLK1D1RESETN0 | 29.9 | 156.9 | 59.2 | 189.2 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

ICGx2_ASAP7_75t_R CLK-GCLK, rise: 3 states, 1 group, spread up to 0.0 ps and up to 0.0% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE1 | 9.7 | 71.7 | 29.2 | 93.4 | 1 |
| ENA1SE0 | 9.7 | 71.7 | 29.2 | 93.4 | 1, slowest |
| ENA1SE1 | 9.7 | 71.7 | 29.2 | 93.4 | 1 |

ICGx2_ASAP7_75t_R CLK-GCLK, fall: 4 states, 1 group, spread up to 1.7 ps and up to 2.8% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE0 | 9.5 | 65.0 | 43.6 | 99.3 | 1 |
| ENA0SE1 | 9.4 | 64.8 | 42.4 | 100.9 | 1 |
| ENA1SE0 | 9.4 | 64.8 | 42.4 | 100.9 | 1 |
| ENA1SE1 | 9.4 | 64.8 | 42.4 | 100.9 | 1, slowest |

SDFHx1_ASAP7_75t_R CLK-QN, rise: 4 states, 1 group, spread up to 0.1 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE0SI0 | 35.8 | 162.8 | 68.3 | 195.4 | 1 |
| D0SE0SI1 | 35.8 | 162.8 | 68.4 | 195.5 | 1 |
| D0SE1SI0 | 35.8 | 162.8 | 68.3 | 195.4 | 1 |
| D1SE1SI0 | 35.8 | 162.8 | 68.4 | 195.5 | 1, slowest |

SDFHx1_ASAP7_75t_R CLK-QN, fall: 4 states, 1 group, spread up to 0.0 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE1SI1 | 34.8 | 152.3 | 69.2 | 186.8 | 1 |
| D1SE0SI0 | 34.8 | 152.3 | 69.2 | 186.7 | 1 |
| D1SE0SI1 | 34.8 | 152.3 | 69.2 | 186.8 | 1, slowest |
| D1SE1SI1 | 34.8 | 152.3 | 69.2 | 186.8 | 1 |

## ff_0p77v_125c

DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset, rise: 4 states, 2 groups, spread up to 17.9 ps and up to 21.7% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0SETN1 | 39.2 | 182.5 | 82.7 | 226.0 | 1, slowest |
| CLK0D1SETN1 | 39.1 | 182.5 | 82.7 | 226.0 | 1 |
| CLK1D0SETN1 | 49.2 | 194.3 | 64.8 | 210.2 | 2 |
| CLK1D1SETN1 | 49.2 | 194.3 | 64.8 | 210.2 | 2, slowest |

The table without `when` takes group 1 at 14, group 2 at 35 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear, fall: 8 states, 4 groups, spread up to 16.6 ps and up to 18.7% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 25.3 | 148.4 | 54.5 | 182.2 | 4, slowest |
| CLK0D0RESETN1 | 26.2 | 150.8 | 57.3 | 183.1 | 3 |
| CLK0D1RESETN0 | 25.4 | 148.5 | 55.1 | 182.8 | 3 |
| CLK0D1RESETN1 | 26.4 | 150.9 | 57.9 | 183.6 | 3, slowest |
| CLK1D0RESETN0 | 26.5 | 151.3 | 63.3 | 192.3 | 2 |
| CLK1D0RESETN1 | 28.3 | 157.7 | 67.0 | 198.9 | 1 |
| CLK1D1RESETN0 | 26.5 | 151.3 | 63.3 | 192.3 | 2, slowest |
| CLK1D1RESETN1 | 28.3 | 157.7 | 67.0 | 198.9 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0, group 3 at 0, group 4 at 0 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset, rise: 4 states, 2 groups, spread up to 12.2 ps and up to 18.9% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 28.4 | 171.7 | 48.1 | 196.2 | 2 |
| CLK0D1RESETN0 | 28.6 | 171.9 | 48.6 | 196.7 | 2, slowest |
| CLK1D0RESETN0 | 32.1 | 177.2 | 59.2 | 208.4 | 1 |
| CLK1D1RESETN0 | 32.1 | 177.2 | 59.2 | 208.4 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

ICGx2_ASAP7_75t_R CLK-GCLK, rise: 3 states, 1 group, spread up to 0.0 ps and up to 0.0% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE1 | 10.4 | 81.1 | 28.8 | 103.3 | 1, slowest |
| ENA1SE0 | 10.4 | 81.1 | 28.8 | 103.3 | 1 |
| ENA1SE1 | 10.4 | 81.1 | 28.8 | 103.3 | 1 |

ICGx2_ASAP7_75t_R CLK-GCLK, fall: 4 states, 1 group, spread up to 3.9 ps and up to 3.7% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE0 | 10.3 | 71.4 | 39.5 | 100.7 | 1 |
| ENA0SE1 | 10.2 | 71.2 | 38.9 | 104.6 | 1, slowest |
| ENA1SE0 | 10.2 | 71.2 | 38.9 | 104.6 | 1 |
| ENA1SE1 | 10.2 | 71.2 | 38.9 | 104.6 | 1 |

SDFHx1_ASAP7_75t_R CLK-QN, rise: 4 states, 1 group, spread up to 0.1 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE0SI0 | 38.2 | 183.2 | 69.3 | 214.3 | 1 |
| D0SE0SI1 | 38.2 | 183.1 | 69.4 | 214.4 | 1, slowest |
| D0SE1SI0 | 38.2 | 183.1 | 69.4 | 214.3 | 1 |
| D1SE1SI0 | 38.2 | 183.1 | 69.4 | 214.4 | 1 |

SDFHx1_ASAP7_75t_R CLK-QN, fall: 4 states, 1 group, spread up to 0.0 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE1SI1 | 37.7 | 168.0 | 70.1 | 200.6 | 1 |
| D1SE0SI0 | 37.7 | 168.1 | 70.1 | 200.6 | 1 |
| D1SE0SI1 | 37.8 | 168.1 | 70.1 | 200.5 | 1, slowest |
| D1SE1SI1 | 37.7 | 168.1 | 70.1 | 200.5 | 1 |

## ss_0p63v_100c

DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset, rise: 4 states, 2 groups, spread up to 25.5 ps and up to 22.9% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0SETN1 | 76.1 | 386.7 | 137.7 | 448.1 | 2, slowest |
| CLK0D1SETN1 | 75.9 | 386.5 | 137.7 | 448.1 | 2 |
| CLK1D0SETN1 | 98.4 | 412.0 | 142.6 | 455.9 | 1 |
| CLK1D1SETN1 | 98.5 | 412.0 | 142.7 | 456.0 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear, fall: 8 states, 3 groups, spread up to 36.1 ps and up to 20.2% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 50.1 | 295.3 | 101.2 | 350.6 | 3 |
| CLK0D0RESETN1 | 51.9 | 300.6 | 104.8 | 355.9 | 3 |
| CLK0D1RESETN0 | 50.6 | 295.8 | 102.5 | 351.8 | 3 |
| CLK0D1RESETN1 | 52.6 | 301.1 | 106.2 | 357.1 | 3, slowest |
| CLK1D0RESETN0 | 56.2 | 305.1 | 120.6 | 373.3 | 2 |
| CLK1D0RESETN1 | 60.3 | 318.3 | 126.8 | 386.7 | 1 |
| CLK1D1RESETN0 | 56.2 | 305.1 | 120.6 | 373.4 | 2, slowest |
| CLK1D1RESETN1 | 60.3 | 318.3 | 126.8 | 386.7 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0, group 3 at 0 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset, rise: 4 states, 2 groups, spread up to 21.9 ps and up to 15.9% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 54.9 | 365.5 | 101.7 | 415.4 | 2 |
| CLK0D1RESETN0 | 55.3 | 365.8 | 102.9 | 416.5 | 2, slowest |
| CLK1D0RESETN0 | 64.4 | 378.1 | 121.0 | 437.3 | 1, slowest |
| CLK1D1RESETN0 | 64.4 | 378.0 | 121.0 | 437.3 | 1 |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

ICGx2_ASAP7_75t_R CLK-GCLK, rise: 3 states, 1 group, spread up to 0.0 ps and up to 0.0% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE1 | 18.9 | 172.3 | 63.8 | 220.4 | 1 |
| ENA1SE0 | 18.9 | 172.3 | 63.8 | 220.4 | 1 |
| ENA1SE1 | 18.9 | 172.3 | 63.8 | 220.4 | 1, slowest |

ICGx2_ASAP7_75t_R CLK-GCLK, fall: 4 states, 1 group, spread up to 1.7 ps and up to 2.6% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE0 | 19.8 | 141.1 | 67.8 | 190.5 | 1, slowest |
| ENA0SE1 | 19.5 | 140.6 | 66.0 | 191.9 | 1 |
| ENA1SE0 | 19.5 | 140.6 | 66.0 | 191.9 | 1 |
| ENA1SE1 | 19.5 | 140.6 | 66.0 | 191.9 | 1 |

SDFHx1_ASAP7_75t_R CLK-QN, rise: 4 states, 1 group, spread up to 0.1 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE0SI0 | 75.8 | 389.8 | 142.2 | 456.2 | 1 |
| D0SE0SI1 | 75.8 | 389.9 | 142.3 | 456.2 | 1, slowest |
| D0SE1SI0 | 75.8 | 389.8 | 142.2 | 456.2 | 1 |
| D1SE1SI0 | 75.8 | 389.8 | 142.3 | 456.2 | 1 |

SDFHx1_ASAP7_75t_R CLK-QN, fall: 4 states, 1 group, spread up to 0.1 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE1SI1 | 77.7 | 337.9 | 144.7 | 405.2 | 1 |
| D1SE0SI0 | 77.7 | 337.9 | 144.8 | 405.2 | 1 |
| D1SE0SI1 | 77.8 | 338.0 | 144.8 | 405.2 | 1, slowest |
| D1SE1SI1 | 77.8 | 338.0 | 144.7 | 405.2 | 1 |

## ss_0p63v_125c

DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset, rise: 4 states, 2 groups, spread up to 25.2 ps and up to 22.7% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0SETN1 | 76.3 | 391.4 | 134.9 | 449.8 | 2, slowest |
| CLK0D1SETN1 | 76.1 | 391.3 | 134.9 | 449.8 | 2 |
| CLK1D0SETN1 | 98.4 | 416.5 | 136.9 | 454.7 | 1 |
| CLK1D1SETN1 | 98.5 | 416.5 | 137.0 | 454.7 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear, fall: 8 states, 4 groups, spread up to 36.4 ps and up to 21.2% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 50.5 | 298.2 | 96.6 | 348.9 | 4, slowest |
| CLK0D0RESETN1 | 52.4 | 303.4 | 100.5 | 354.0 | 3 |
| CLK0D1RESETN0 | 51.0 | 298.6 | 97.9 | 350.0 | 3 |
| CLK0D1RESETN1 | 53.1 | 303.9 | 101.9 | 355.1 | 3, slowest |
| CLK1D0RESETN0 | 56.2 | 307.8 | 116.2 | 371.8 | 2 |
| CLK1D0RESETN1 | 60.4 | 321.1 | 122.6 | 385.3 | 1 |
| CLK1D1RESETN0 | 56.2 | 307.8 | 116.2 | 371.8 | 2, slowest |
| CLK1D1RESETN1 | 60.4 | 321.1 | 122.6 | 385.3 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0, group 3 at 0, group 4 at 0 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset, rise: 4 states, 2 groups, spread up to 21.7 ps and up to 16.2% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 55.0 | 370.2 | 98.8 | 417.3 | 2 |
| CLK0D1RESETN0 | 55.3 | 370.4 | 99.9 | 418.3 | 2, slowest |
| CLK1D0RESETN0 | 64.2 | 382.3 | 118.0 | 439.0 | 1 |
| CLK1D1RESETN0 | 64.1 | 382.3 | 118.0 | 439.0 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

ICGx2_ASAP7_75t_R CLK-GCLK, rise: 3 states, 1 group, spread up to 0.0 ps and up to 0.0% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE1 | 18.9 | 174.5 | 61.5 | 220.5 | 1 |
| ENA1SE0 | 18.9 | 174.5 | 61.5 | 220.5 | 1 |
| ENA1SE1 | 18.9 | 174.5 | 61.5 | 220.5 | 1, slowest |

ICGx2_ASAP7_75t_R CLK-GCLK, fall: 4 states, 1 group, spread up to 1.9 ps and up to 2.5% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE0 | 19.9 | 142.3 | 64.6 | 188.4 | 1, slowest |
| ENA0SE1 | 19.6 | 141.9 | 63.0 | 190.3 | 1 |
| ENA1SE0 | 19.6 | 141.9 | 63.0 | 190.3 | 1 |
| ENA1SE1 | 19.6 | 141.9 | 63.0 | 190.3 | 1 |

SDFHx1_ASAP7_75t_R CLK-QN, rise: 4 states, 1 group, spread up to 0.1 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE0SI0 | 75.5 | 394.0 | 139.4 | 457.9 | 1 |
| D0SE0SI1 | 75.5 | 394.0 | 139.5 | 457.9 | 1 |
| D0SE1SI0 | 75.5 | 394.0 | 139.4 | 457.9 | 1 |
| D1SE1SI0 | 75.5 | 394.0 | 139.5 | 457.9 | 1, slowest |

SDFHx1_ASAP7_75t_R CLK-QN, fall: 4 states, 1 group, spread up to 0.1 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE1SI1 | 77.8 | 340.9 | 142.2 | 405.5 | 1 |
| D1SE0SI0 | 77.8 | 340.9 | 142.2 | 405.5 | 1 |
| D1SE0SI1 | 77.9 | 341.0 | 142.2 | 405.5 | 1, slowest |
| D1SE1SI1 | 77.9 | 341.0 | 142.2 | 405.5 | 1 |

## tt_0p70v_25c

DFFASRHQNx1_ASAP7_75t_R RESETN-QN-preset, rise: 4 states, 2 groups, spread up to 16.6 ps and up to 22.4% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0SETN1 | 49.9 | 239.2 | 104.9 | 294.0 | 2, slowest |
| CLK0D1SETN1 | 49.8 | 239.2 | 104.9 | 294.1 | 2 |
| CLK1D0SETN1 | 64.2 | 255.7 | 105.4 | 296.7 | 1 |
| CLK1D1SETN1 | 64.2 | 255.7 | 105.5 | 296.6 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-clear, fall: 8 states, 3 groups, spread up to 24.3 ps and up to 18.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 32.2 | 191.3 | 80.0 | 242.8 | 3 |
| CLK0D0RESETN1 | 33.2 | 194.5 | 82.6 | 246.2 | 3 |
| CLK0D1RESETN0 | 32.5 | 191.6 | 81.0 | 243.7 | 3 |
| CLK0D1RESETN1 | 33.5 | 194.8 | 83.6 | 247.1 | 3, slowest |
| CLK1D0RESETN0 | 35.6 | 196.8 | 93.5 | 258.3 | 2 |
| CLK1D0RESETN1 | 37.9 | 204.8 | 97.7 | 267.1 | 1 |
| CLK1D1RESETN0 | 35.6 | 196.8 | 93.5 | 258.3 | 2, slowest |
| CLK1D1RESETN1 | 37.9 | 204.8 | 97.7 | 267.1 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0, group 3 at 0 of the 49 points.

DFFASRHQNx1_ASAP7_75t_R SETN-QN-preset, rise: 4 states, 2 groups, spread up to 16.5 ps and up to 16.3% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| CLK0D0RESETN0 | 36.1 | 225.4 | 72.2 | 264.3 | 2 |
| CLK0D1RESETN0 | 36.5 | 225.8 | 73.1 | 265.1 | 2, slowest |
| CLK1D0RESETN0 | 42.5 | 234.0 | 86.2 | 280.8 | 1 |
| CLK1D1RESETN0 | 42.5 | 234.0 | 86.2 | 280.8 | 1, slowest |

The table without `when` takes group 1 at 49, group 2 at 0 of the 49 points.

ICGx2_ASAP7_75t_R CLK-GCLK, rise: 3 states, 1 group, spread up to 0.0 ps and up to 0.0% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE1 | 13.0 | 106.7 | 44.7 | 140.7 | 1, slowest |
| ENA1SE0 | 13.0 | 106.7 | 44.7 | 140.7 | 1 |
| ENA1SE1 | 13.0 | 106.7 | 44.7 | 140.7 | 1 |

ICGx2_ASAP7_75t_R CLK-GCLK, fall: 4 states, 1 group, spread up to 1.5 ps and up to 2.7% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| ENA0SE0 | 13.1 | 92.1 | 56.0 | 135.7 | 1, slowest |
| ENA0SE1 | 13.0 | 91.9 | 54.5 | 137.1 | 1 |
| ENA1SE0 | 13.0 | 91.9 | 54.5 | 137.1 | 1 |
| ENA1SE1 | 13.0 | 91.9 | 54.5 | 137.1 | 1 |

SDFHx1_ASAP7_75t_R CLK-QN, rise: 4 states, 1 group, spread up to 0.1 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE0SI0 | 50.5 | 242.3 | 99.7 | 291.6 | 1 |
| D0SE0SI1 | 50.5 | 242.3 | 99.8 | 291.7 | 1, slowest |
| D0SE1SI0 | 50.5 | 242.3 | 99.8 | 291.6 | 1 |
| D1SE1SI0 | 50.5 | 242.3 | 99.9 | 291.7 | 1 |

SDFHx1_ASAP7_75t_R CLK-QN, fall: 4 states, 1 group, spread up to 0.1 ps and up to 0.1% of the slowest

| state | 5 ps, 0.72 fF | 5 ps, 46.08 fF | 320 ps, 0.72 fF | 320 ps, 46.08 fF | group |
|---|---|---|---|---|---|
| D0SE1SI1 | 50.0 | 218.1 | 100.7 | 268.8 | 1 |
| D1SE0SI0 | 50.0 | 218.0 | 100.7 | 268.8 | 1 |
| D1SE0SI1 | 50.1 | 218.1 | 100.7 | 268.8 | 1, slowest |
| D1SE1SI1 | 50.1 | 218.1 | 100.7 | 268.8 | 1 |
