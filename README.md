# mercs

mercs characterises ASAP7 sequential cells. It drives ngspice, with BSIM-CMG loaded through OSDI, on the kit's extracted netlists and writes Liberty at the kit's three corners and at two it does not ship (ss 0.63 V 125 C and ff 0.77 V 125 C). Each library holds NLDM delay and transition tables, CCS output current vectors for every table point and edge, and receiver capacitance (C1 and C2 per edge) on every input pin. A characterisation is a Tcl script of mercs commands:

    read_kit_header -name kit_ss $kit/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
    define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    define_cell DFFASRHQNx1_ASAP7_75t_R -pins {CLK D RESETN SETN QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN} \
        -preset !RESETN -clear !SETN -clear_preset_var1 L -clear_preset_var2 L
    define_arc DFFASRHQNx1_ASAP7_75t_R -from RESETN -to QN -type preset -sense negative_unate
    characterize -jobs 8
    write_liberty -corner ss_0p63v_125c -ccs build/lib/release/asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib

and runs as `bin/mercs SCRIPT.tcl`. Every table comes from mercs' own ngspice runs; the kit's Liberty gives only its header (units, thresholds and index grids).

Where an edge moves the output in several states of the other inputs (side states), each state is run at the four corners of the delay table. Where the states differ by more than 5% or 2 ps, the arc is written once per group of states with its `when`, each group in its slowest state, so that a timing engine bounds the late arrival, and once without `when`, with the delay, transition and CCS vector of the group slowest at each grid point, because the slowest state can change across the grid (DFFASRHQNx1's RESETN preset at ff_0p77v_125c). Otherwise the arc is written once, in its slowest state. States join a group by their delay at the four corners of the delay table, so the early arrival is bounded, within 5% or 2 ps, only there and only in delay. DFFASRHQNx1's SETN clear with RESETN held low runs faster than its group's table between them. `doc/method.md` gives the rule and `reports/side_states.md` the spread of every arc's states.

## Set-up

    make lib     # the release characterisation, into build/lib/release/
    make test    # builds mercsnum, then the tests, closing with "N passed, N failed"

mercs needs tclsh 8.6 with tcllib, the Tcl development files (tcl-dev), g++ and Eigen 3.4 (for `mercsnum`, built by `make num` without `-march=native`), gnuplot, ngspice with OSDI, OpenSTA (`sta`), Yosys, GNU time, the ASAP7 kit in `$PDK_ROOT` and the ASAP7 platform of OpenROAD-flow-scripts in `$FLOW_HOME`. `.ci/run` installs what it uses and runs everything that CI runs.

After `make lib`, `bin/mercs synth/map.tcl` maps `designs/gated.v` (a plain flop, a latch and four flops with a shared enable) onto each release library with Yosys, and fails unless the enabled flops are clocked through ICGx2, the latch is DHLx1 and the plain flop takes the clock itself; `bin/mercs chars/bounds.tcl` times a path through DFFASRHQNx1's RESETN to QN into a DFFHQNx1 with OpenSTA and holds its early and late arrivals to ngspice runs of the fastest and slowest states (`reports/async_bounds.md`). The CCS vectors and the receiver capacitance are checked by simulation in `bin/mercs chars/ccs_checks.tcl`, which CI runs on the sample: each vector of a fixed point list drives its load alone in ngspice and must reproduce the NLDM delay and transition within 5% or 2 ps, one path off the grid is timed by OpenSTA with `ccs_ceff` against ngspice, and receiver capacitance is measured again by a second method. `make lib` also runs `bin/mercs chars/two_flop.tcl`, which times `designs/two_flop` (a launch DFFHQNx1 or DFFHQNx3 driving a capture DFFHQNx1 through 50 um of M3 written as SPEF from the platform's per-unit values) with OpenSTA under NLDM and under CCS against ngspice, and again annotated with the SDF that the project writes from the ngspice run; it fails when an arrival at the capture D misses ngspice by more than 10% (0.5% annotated), and writes `build/reports/two_flop.md` (the release's is `reports/two_flop.md`). CI runs it at ss_0p63v_125c and ff_0p77v_125c on the sample. `make lib` ends with `bin/mercs chars/when_tables.tcl`, which reads every release library and fails where an arc written with `when` groups has a table without `when` more than 5% or 2 ps from its slowest group's at any grid point; `tests/liberty.test` holds the committed DFFASRHQNx1 samples to the same rule. `bench/convergence.tcl` is the step study behind the deck's settings, `bench/settling.tcl` the table of delay against settling time, `bench/cost.tcl` times a deck against `signoff`'s own, and `bench/cores.tcl` times the release's characterisation against the number of jobs.

The device model of the thesis "Current, Delay, and Power Analysis of Submicron CMOS Circuits" comes from `bin/mercs chars/device.tcl CHAR_DIR LIB_DIR REPORT_DIR CORNER...`: `fit_device` fits the modified n-th power law to both device types at each corner from VGS1 up and fails where a bias midpoint misses by more than 5%, and continues it below VGS1 with two fitted curvatures. The output stage of every characterised arc is then played back at every table point against its transistors (peak load current, the peak's time, the output voltage at it and the 50% crossing), and `report_device` writes the figures with a gnuplot plot of the I-V curves. `predict_peaks` then predicts each stage's peak load current, its time and the output voltage at it by Chapter 4 of the thesis at every table point against the CCS vectors of the libraries in LIB_DIR, and at three fixed points off the grid per class against their own ngspice runs, with the driving side's drain current beside them; every point's error is split into the four steps of the error budget, and `report_errors` writes the histograms as text and gnuplot PNG. CI runs it at tt_0p70v_25c on the sample; `reports/device_*.txt` and `reports/predictions.md` hold the release's.

## Sign-off

The project needs the `signoff` command. `signoff run signoff/mercs.toml` judges the release libraries and `signoff run signoff/ci.toml` the CI sample (DFFHQNx1, DHLx1 and ICGx2 at the five corners). Only a last line of SIGNOFF PASS is signed off. What is not built or not met yet stands in `signoff/pending`, which CI prints.

## Cells

The first release covers DFFHQNx1, DFFHQNx3, DHLx1, SDFHx1, DFFASRHQNx1 and ICGx2 (all `_ASAP7_75t_R`). The kit on this machine holds no netlist of ASYNC_DFFHx1, so DFFASRHQNx1, the asynchronous set and reset flop it does hold, stands in for it. Built so far, each with NLDM, CCS and receiver capacitance at the five corners: DFFHQNx1 and DFFHQNx3 (CLK to QN), SDFHx1 (CLK to QN over D with SE low and SI with SE high), DFFASRHQNx1 (CLK to QN, RESETN to QN as a preset, SETN to QN as a clear, and SETN's release while RESETN is held low, which `clear_preset_var1 : L` makes a preset), DHLx1 (CLK to Q and D to Q with CLK high) and ICGx2 (CLK to GCLK, as `latch_posedge_precontrol`). Leakage is written per state with its `when` and as `cell_leakage_power`, from the operating point of each state entered by the cell's own inputs; a cell whose states do not all settle at a corner is written there without it and listed (`doc/method.md`). `signoff/pending` lists what is not built or not met.

## Layout

| path | contents |
|---|---|
| `bin/mercs` | entry point |
| `tcl/mercs/` | the Tcl package |
| `src/` | `mercsnum`, the C++ extension (Tcl 8.6 and Eigen 3.4) with the device model and its Gauss-Newton fit |
| `decks/` | ngspice deck templates |
| `chars/` | characterisation scripts: `release.tcl` and `ci.tcl` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sta/` | the OpenSTA scripts and netlists of the `ccs_ceff` point and of the RESETN bounds |
| `bench/` | the step study, the settling table, the cost of a table point, the release against the number of jobs and the leakage tail |
| `designs/`, `synth/` | the design Yosys maps onto each library, and the mapping script |
| `tests/` | tcltest files, with `cases/`, `fixtures/` and `faults/` |
| `lib/samples/` | the committed Liberty samples of the CI sample, rebuilt in CI, and in `release/` the NLDM sample of DFFASRHQNx1 from `make lib` |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | method notes and the design review table |
