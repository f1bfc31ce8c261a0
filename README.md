# mercs

mercs characterises ASAP7 sequential cells. It drives ngspice, with BSIM-CMG loaded through OSDI, on the kit's extracted netlists and writes Liberty at the kit's three corners and at two it does not ship (ss 0.63 V 125 C and ff 0.77 V 125 C). Each library holds NLDM delay and transition tables, CCS output current vectors for every table point and edge, and receiver capacitance (C1 and C2 per edge) on every input pin. A characterisation is a Tcl script of mercs commands:

    read_kit_header -name kit_ss $kit/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
    define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    characterize -jobs 8
    write_liberty -corner ss_0p63v_125c -ccs build/lib/release/asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib

and runs as `bin/mercs SCRIPT.tcl`. Every table comes from mercs' own ngspice runs; the kit's Liberty gives only its header (units, thresholds and index grids).

## Set-up

    make lib     # the release characterisation, into build/lib/release/
    make test    # the tests, closing with "N passed, N failed"

mercs needs tclsh 8.6 with tcllib, ngspice with OSDI, OpenSTA (`sta`), GNU time, the ASAP7 kit in `$PDK_ROOT` and the ASAP7 platform of OpenROAD-flow-scripts in `$FLOW_HOME`. `.ci/run` installs what it uses and runs everything that CI runs.

The CCS vectors and the receiver capacitance are checked by simulation in `bin/mercs chars/ccs_checks.tcl`, which CI runs on the sample: each vector of a fixed point list drives its load alone in ngspice and must reproduce the NLDM delay and transition within 5% or 2 ps, one path off the grid is timed by OpenSTA with `ccs_ceff` against ngspice, and receiver capacitance is measured again by a second method. `bench/convergence.tcl` is the step study behind the deck's settings and `bench/cost.tcl` times a deck against `signoff`'s own.

## Sign-off

The project needs the `signoff` command. `signoff run signoff/mercs.toml` judges the release libraries and `signoff run signoff/ci.toml` the CI sample (DFFHQNx1 at the five corners). Only a last line of SIGNOFF PASS is signed off. What is not built or not met yet stands in `signoff/pending`, which CI prints.

## Cells

The first release covers DFFHQNx1, DFFHQNx3, DHLx1, SDFHx1, DFFASRHQNx1 and ICGx2 (all `_ASAP7_75t_R`). The kit on this machine holds no netlist of ASYNC_DFFHx1, so DFFASRHQNx1, the asynchronous set and reset flop it does hold, stands in for it. `signoff/pending` lists the cells not built yet.

## Layout

| path | contents |
|---|---|
| `bin/mercs` | entry point |
| `tcl/mercs/` | the Tcl package |
| `decks/` | ngspice deck templates |
| `chars/` | characterisation scripts: `release.tcl` and `ci.tcl` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sta/` | the OpenSTA script and netlist of the `ccs_ceff` point |
| `bench/` | the step study and the cost of a table point |
| `tests/` | tcltest files, with `cases/`, `fixtures/` and `faults/` |
| `lib/samples/` | the committed Liberty samples, rebuilt in CI |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | method notes and the design review table |
