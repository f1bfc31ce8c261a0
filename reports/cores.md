# Release against the number of jobs

Written by `bin/mercs bench/cores.tcl` at commit ba09b38, on a machine with 6 cores that other work shares. Each row characterises the release's six cells at the five corners (`characterize` of `chars/release.tcl`, without writing the libraries) with the given number of ngspice jobs. The simulation time runs until the last deck ends; the whole run adds the measurement and the tables. The speed-up is the single job's simulation time over the row's, and the efficiency that over the job count.

| jobs | simulation (s) | whole run (s) | ngspice CPU (min) | CPU s a table point | speed-up | efficiency |
|---|---|---|---|---|---|---|
| 6 | 381.4 | 580.4 | 33.1 | 0.74 | 5.68 | 0.95 |
| 4 | 590.5 | 784.0 | 35.0 | 0.78 | 3.67 | 0.92 |
| 2 | 1004.3 | 1196.8 | 31.5 | 0.70 | 2.16 | 1.08 |
| 1 | 2167.9 | 2347.6 | 35.0 | 0.78 | 1.0 | 1.0 |
