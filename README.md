# mercs

mercs characterises ASAP7 sequential cells. It drives ngspice, with BSIM-CMG loaded through OSDI, on the kit's extracted netlists and writes Liberty at the kit's three corners and at two it does not ship (ss 0.63 V 125 C and ff 0.77 V 125 C). A characterisation is a Tcl script of mercs commands:

    read_kit_header -name kit_ss $kit/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
    define_corner ss_0p63v_125c -process ss -voltage 0.63 -temperature 125 -header kit_ss
    define_cell DFFHQNx1_ASAP7_75t_R -pins {CLK D QN} -clock CLK \
        -ff {IQN IQNN} -clocked_on CLK -next_state !D -function {QN IQN}
    define_arc DFFHQNx1_ASAP7_75t_R -from CLK -to QN -type rising_edge
    characterize -jobs 8
    write_liberty -corner ss_0p63v_125c build/lib/release/asap7sc7p5t_SEQ_RVT_ss_0p63v_125c_mercs.lib

and runs as `bin/mercs SCRIPT.tcl`. Every table comes from mercs' own ngspice runs; the kit's Liberty gives only its header (units, thresholds and index grids).

## Set-up

    make lib     # the release characterisation, into build/lib/release/
    make test    # the tests, closing with "N passed, N failed"

mercs needs tclsh 8.6, ngspice with OSDI, GNU time, the ASAP7 kit in `$PDK_ROOT` and the ASAP7 platform of OpenROAD-flow-scripts in `$FLOW_HOME`. `.ci/run` installs what it uses and runs everything that CI runs.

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
| `tests/` | tcltest files, with `cases/`, `fixtures/` and `faults/` |
| `lib/samples/` | the committed Liberty samples, rebuilt in CI |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | method notes and the design review table |
