# Method

## Netlists and models

Each cell is simulated from the kit's extracted netlist, `asap7sc7p5t_28_R.sp`, with the cell's subcircuit and every `PM_` parasitic subcircuit it calls. Device lines become OSDI instances (`M` to `N`), and `W=` and the `$` tails are dropped, because BSIM-CMG sizes by `nfin`. Every resistor and capacitor is kept. The models are `7nm_{TT,SS,FF}.pm` with `bsimcmg.osdi`. Each run folder has its own `.spiceinit` with `set num_threads=1`.

## Clocked arcs

One deck holds one arc at one input slew and runs every load of the template in turn. Power-up and state setting take the same time at every load, so the deck runs them once, in a state run, and every load point starts from the node voltages that run saved:

1. The state run ramps VDD from 0 over 200 ps with the inputs low, or rising with VDD where the state needs them high, at the lightest load.
2. One active clock edge sets the state that lets the first measured edge move the output.
3. With the clock idle, the data inputs change, and they are settled 300 ps (or ten of their own slews, whichever is longer) before each measured edge.
4. The first measured clock edge makes the output fall and the second makes it rise. The run stops 20 ps before each of them and writes every node of the circuit (`wrnodev`), then goes on.
5. Each load point runs each edge on a circuit of its own (`fall.cir`, `rise.cir`). The circuit starts from the operating point with every node held at the saved voltage (`.ic` without `uic`), and its inputs start at their levels there. The edge starts half a hold after the run's start, and the run stops one hold after the edge.

The measured clock edges are straight ramps whose thresholded time, over the slew derate, equals the index slew (the full ramp is slew/0.8 with the kit's 10 and 90% thresholds). The set-up edges and the data edges use the template's first slew. The clock stays active for a hold time after each edge, which gives the output time to settle before the next input moves. In the state run every hold is 1 ns. At a load point the hold is four times the larger delay plus transition of the point before, but not less than 100 ps. Between points the control block rewrites the load, the sources and the grids of the two edge circuits with `alter`, because a `reset` would reload the circuits.

The options are `klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9`. The `abstol` of 1 nA sits five decades under the load currents, and the step study below shows that it moves no figure. Each edge run writes its own file (`fall_N`, `rise_N`), with times counted from the run's start.

The deck that set the state from power-up in every run, with both edges in one run, is kept as `decks/power_up.sp` (`mercs::deck::start power_up`), the reference against which the saved states are tested (`tests/saved_state.test`) and studied.

### Step control

A maximum step fine enough for a 20 ps output edge would cost thousands of steps over the holds, where nothing moves. The deck therefore runs at a 40 ps maximum step and bounds the step only where it matters, with idle PWL sources whose corners ngspice must land on:

- around each measured output edge, 29 corners spaced a thirteenth of the expected output transition, centred on the expected 50% crossing;
- for input ramps of 100 ps and longer, 25 corners spaced a hundredth of the ramp around the input's threshold crossing, where the clock buffers inside the cell switch slowly.

ngspice cuts the step to a tenth of the spacing after each corner and then grows it again, so the largest step inside a grid is about 0.4 of its spacing. The expected delay and transition come from the point before, extrapolated linearly in load from the last two points. The first point takes them from the state run, which measures both edges at the lightest load without grids. When an output edge of a point lands outside its grid, that edge runs again once with its grid placed from that run, and the measurement rejects a point whose edge still lies outside (MERCS-0723).

The settings come from a step study (`bin/mercs bench/convergence.tcl` at commit 19a60c5, written to `reports/convergence.md`) on DFFHQNx1 at ff_0p77v_0c and ss_0p63v_125c, at 5, 40 and 320 ps and at both ends of the load axis, each change against the chosen settings over both edges. Halving every step and grid spacing at the same grid widths moves no delay by more than 0.04%, no transition by more than 0.14%, no written vector's charge by more than 0.06% and no load charge over a vector by more than 0.01%. Quartering `trtol`, which halves the steps that the truncation error sets at second order, moves no figure by more than 0.13%, and doubling every hold and settling time, the state run's too, no figure by more than 0.14%. Taking ngspice's default `abstol` in place of ours moves no figure by more than 0.05%. The power-up deck with its own settings (a 20 ps maximum step, 41 grid corners and a coarse run) lies within 0.12% of the chosen deck and takes 1205 timepoints a load point, against 662.

### Measurement

The delay runs from the input's threshold crossing to the output's, at the header's `input_threshold_pct` and `output_threshold_pct`. The transition is the time between the slew thresholds, times `slew_derate_from_library`. A point is an error, and gets no value, if:

- the run's exit status is not 0, or its log holds "aborted", "failed", "error" or "timestep too small" in any case, or lacks the deck's end marker,
- a waveform file is missing, short, or holds a value that is not a number,
- the output is more than 1% of VDD from its rail when the input edge starts, or crosses its threshold before that edge,
- the output misses a threshold, or is more than 1% of VDD from its final rail when the next input event starts,
- an output edge lies outside its step grid,
- its CCS vector fails the charge check below.

The model cards' "unrecognized parameter" warnings are expected and removed before the scan. An arc with an erroneous point is left out of the library at that corner and is written to `signoff/pending` with the run folder, and `bin/mercs` then exits with status 1.

## CCS output current

Each point's load current `i(vload)` comes from the same run as its delay. The load is an ideal capacitor in series with a 0 V source, so the current is exactly C dV/dt of the output, and current out of the cell is positive: `output_current_rise` holds mostly positive values and `output_current_fall` mostly negative ones, which is what OpenSTA's `ccs_ceff` integrates.

For each edge the vector runs from the first to the last time `|i|` exceeds 1% of its peak, between the start of the measured input ramp and the next input event. The Miller lobe of opposite sign before the main pulse is therefore kept, and at the lightest load and fastest slew the fall vector holds four lobes. Of the samples in that window the vector keeps the fewest that hold linear interpolation within 1% of the peak current at every sample, always with the peak sample, by a shortest path over feasible segments. Among selections of that count it keeps the one whose net charge error is least, because the chord errors of a minimal selection mostly share one sign. Those fewest points can still carry up to 0.98% more or less charge than all the samples they are chosen from, which made the written charge move by 0.33% when the step was halved. Where the kept points' trapezoid charge lies more than 0.05% from that of every sample in the window, or more than 1% from C dV, the interpolation tolerance is therefore halved and the points chosen again, at most eight times; a vector that still misses is an error (MERCS-0815, MERCS-0813), and the charge check against C dV stays at 1%. Over the CI sample's 1960 vectors (`.ci/run` at commit 19a60c5) a vector holds 16 to 86 points, 32 at the median, against 14 to 29 and 18 at the median at commit 75de8af, before the bound. DFFASRHQNx1's RESETN preset at ff_0p77v_125c, 5 ps and 0.72 fF was a case of the C dV halving in the pair deck of commit 9a7888a: its 24 fewest points carried 1.2% more than C dV, while all its samples carried 0.02% less, and the halved tolerance kept 36 points within 0.28% (`tests/review.test` review-17 at that commit). Since the setting steps start at power-up, the same point's fewest points carry +0.58%, so review-17 and a second case, review-17b, are listed misses in `tests/misses`: no case in the tests now reaches the C dV halving, while `tests/ccs.test` ccs-sample-1 to ccs-sample-5 hold the bound on the samples' charge.

`reference_time` is the input's threshold crossing. Every time of a vector is counted from the start of the input ramp, because OpenSTA keeps one reference time per input slew for all loads. Times are written in the library's time unit and currents in its `current_unit`.

Before a vector is written, its charge (the trapezoid over its points) must equal the load capacitance times the output's voltage change between its first and last time in the same run, within 1%, and both the net charge and the peak must have the edge's sign. A vector that fails is an error for its point. The review's light-load case shows why the whole window is kept: at 5 ps and 0.72 fF the main lobe alone misses C dV by 2.4 to 2.6% (`tests/review.test`, review-ccs-1).

`write_liberty -ccs` writes an `output_current_template` (input_net_transition, total_output_net_capacitance, time) in the header and one `vector` per table point in each arc's `output_current_rise` and `output_current_fall`, beside the NLDM tables. With `-sample` only the four corners of the grid are written.

## Receiver capacitance

One receiver deck per cell and input slew drives each input pin in turn, rising and then falling, while the other inputs hold the state the cell definition names for that pin (for DFFHQN: D low while CLK moves, CLK low while D moves). The charge into the pin, less the steady current before the edge, is split at the input threshold. C1 is the charge from the edge's first slew threshold to the input threshold, and C2 from there to its last slew threshold, each over its own voltage step, so for a falling edge C1 runs from 90% down to 50%. They are written in `receiver_capacitance1_rise`, `_fall`, `receiver_capacitance2_rise` and `_fall`, indexed by the template's slews.

The deck at the template's fourth slew (40 ps) also gives the pin capacitance: the charge over each edge and the 300 ps after it, over VDD, is `rise_capacitance` and `fall_capacitance`, and `capacitance` is the larger.

Receiver capacitance depends on slew. On DFFHQNx1, CLK's C2 at 40 ps lies 26% below its value at 160 ps at ss_0p63v_125c, and 5 to 12% below at ff_0p77v_125c (`reports/ccs_checks.md`).

## Checks of CCS and receiver capacitance

`bin/mercs chars/ccs_checks.tcl` runs three checks on the CI sample at ss_0p63v_125c and ff_0p77v_125c, and CI fails when one misses:

| check | how | bound |
|---|---|---|
| replay | each vector of the four grid corners and the middle point (40 ps, 5.76 fF), both edges, drives the load capacitor alone in ngspice as a PWL current; delay from `reference_time` and transition against the library's NLDM entry | 5% or 2 ps |
| OpenSTA point | DFFHQNx1 CLK to QN at 250 ps and 35 fF, off the grid in both axes and in the last interval, timed by `report_checks` under `ccs_ceff` against a direct ngspice run; the default calculator on the NLDM tables is printed beside it | 5% or 2 ps |
| receiver second method | a ramp four times slower than the 40 ps capacitance slew into the same state, with the charges taken by ngspice's own `meas ... integ`, against the library's entry at the slower ramp's slew (160 ps) | 10% |

OpenSTA uses the CCS tables only when the output has a driver parasitic, so the point loads QN with a pi model (`sta::set_pi_model`) in place of `set_load`, and the check fails unless OpenSTA prints its `ccs_dcalc` lines. Its `report_dcalc` crashes under `ccs_ceff`, so the arrival is read from `report_checks`. This OpenSTA reads a pin's `receiver_capacitance` group without using it.

The second method is compared at the slower ramp's own slew because the 40 ps entries differ from a 160 ps ramp by up to 26% on a correct library, while the two methods agree within 0.2% at the same slew (`reports/ccs_checks.md`).

## Cost

`bin/mercs bench/cost.tcl` runs one of our decks (40 ps, seven loads) and `signoff`'s own arcs deck for DFFHQNx1 at tt_0p70v_25c side by side and reports CPU seconds a point for each (`reports/bench.md`). A point of ours measures both output edges with their CCS vectors; each run of `signoff`'s deck counts as a point. At commit 19a60c5 ours costs 1.35 times as much, the median of three rounds (the rounds ran from 1.06 to 1.57 on this shared machine, and a second bench gave 1.35 again). That is under the bar of 1.5 and above the goal of 1.0, which stays on `signoff/pending` as `plan:bench-goal`; the power-up deck cost 2.26 times as much. The state run takes 106 timepoints a point and each edge about 240, most of them inside the output grid. The release of `make lib` at commit 19a60c5 (six cells, five corners, 1618 decks and 2695 table points) took 7.0 minutes of characterisation on 6 cores and 36.7 CPU-minutes of ngspice, 0.82 CPU seconds a table point, against 25.6 minutes and 101.5 CPU-minutes at commit 49b1d18 and the 110 CPU-minutes of the plan's budget. No arc or cell was left out, and `signoff run signoff/mercs.toml` on those libraries ends in SIGNOFF PASS, with 593 of 593 arcs items passed. `bin/mercs bench/cores.tcl` characterises the same release with 6, 4, 2 and 1 ngspice jobs (`reports/cores.md`, at commit ba09b38 on 6 cores of a shared machine): the simulation takes 381, 591, 1004 and 2168 seconds, a speed-up of 5.7 on 6 jobs, and 31.5 to 35.0 CPU-minutes whatever the job count. The efficiency of 1.08 at 2 jobs is the machine's noise.

## Side states

Where more than one state of the other inputs lets an edge move the output, each state is a side state. The states come from the cell's function: for a clocked arc, every input level at which the clock edge stores a value that moves the output, with preset and clear inactive; for a preset or clear arc, every level of the other inputs at which the related pin's edge takes the output from one rail to the other, with `clear_preset_var1` and `clear_preset_var2` where both are active. An edge with one state needs no side-state run.

Every side state is run at the four corners of the delay table: one deck at the first and one at the last slew, each with the first, second and last load (the second load lets the deck extrapolate the last point's hold and step grid from two points). The pick and the grouping then follow `signoff`'s rule and the second review's:

- the states are ranked by their mean delay over the four corners, the slowest first (an exact tie keeps the first);
- the states are grouped from the slowest down: the slowest state not yet grouped leads a group, and every other state within 5% of its delay or 2 ps, whichever is larger, at all four corners joins it;
- each group is characterised over the whole grid in its slowest state. An edge with one group is written in it, with no `when`;
- where an edge has more than one group, the arc is also written once per group rank with its `when`, the union of its groups' states over the other inputs reduced to prime implicants. The arc with no `when` then takes at each grid point the delay, transition and CCS vector of the group whose delay is largest there (the first on a tie), so it gives the slowest group's delay at every point. States join a group by their delay at the four grid corners alone, so between them, and in slew, a member can be faster than its group's table by more than 5% or 2 ps (DFFASRHQNx1's SETN clear with RESETN held low is such a case), and the fastest group's table bounds the early arrival only at those corners.

The slowest group can change across the grid. At ff_0p77v_125c DFFASRHQNx1's RESETN preset is slower with CLK high at fast input slews and with CLK low at slow ones (49.16 against 39.19 ps at 5 ps and 0.72 fF, 210.17 against 225.98 ps at 320 ps and 46.08 fF, `make lib` at commit 5832af9), so its table without `when` takes CLK high's tables at 35 of the 49 points and CLK low's at 14. At ff_0p77v_0c it takes CLK low's at 7 points, and at every other corner, and for every other arc, one group gives all 49. The last step of `make lib`, `bin/mercs chars/when_tables.tcl`, reads every release library and fails where a table without `when` lies more than 5% or 2 ps from its slowest group's at any grid point, or takes a transition or CCS vector from a group other than the one whose delay it gives. `tests/liberty.test` unconditional-release holds the committed NLDM samples of DFFASRHQNx1 (`lib/samples/release/`) to the same rule.

A failed or garbled side-state run leaves its arc out at that corner, with the run folder, and never gives a default state.

The spread of each arc's states, and its groups, at every corner are in `reports/side_states.md` (`make lib` at the commit it names). At tt_0p70v_25c, from that run:

| cell and arc | edge | states | groups at tt_0p70v_25c | spread |
|---|---|---|---|---|
| DFFASRHQNx1 RESETN to QN, preset | rise | CLK and D, SETN high: 4 | 2: CLK high, CLK low | 16.6 ps, 22.4% |
| DFFASRHQNx1 SETN to QN, clear | fall | CLK, D and RESETN: 8 | 3: CLK high with RESETN high, CLK high with RESETN low, CLK low | 24.3 ps, 18.1% |
| DFFASRHQNx1 SETN to QN, preset (released with RESETN low) | rise | CLK and D, RESETN low: 4 | 2: CLK high, CLK low | 16.5 ps, 16.3% |
| SDFHx1 CLK to QN | rise | D, SE and SI: 4 | 1 | 0.1 ps, 0.1% |
| SDFHx1 CLK to QN | fall | D, SE and SI: 4 | 1 | 0.1 ps, 0.1% |
| ICGx2 CLK to GCLK | rise | ENA or SE high: 3 | 1 | 0.0 ps, 0.0% |
| ICGx2 CLK to GCLK | fall | ENA and SE: 4 | 1 | 1.5 ps, 2.7% |

DFFASRHQNx1's CLK to QN has one state per edge (RESETN and SETN high). Its asynchronous arcs split by CLK at every corner, and SETN's clear also by RESETN at all but ff_0p77v_0c, where the two CLK-high groups join; at ff_0p77v_125c and ss_0p63v_125c it has four groups. SDFHx1's scan and data paths lie within 0.2 ps of each other at every corner, so its arc has no `when` groups.

### Asynchronous and combinational arcs

Preset, clear and combinational arcs run in a pair deck: two measured edges, the first making the output fall and the second making it rise, each with its own related pin and state. Clocked arcs pair their own states; the preset and clear arcs of a cell pair across arcs, the pair needing the fewest setting steps first, and an edge left over is run again beside one already paired. Where an edge's state leaves the output free, setting steps put it at its starting rail: a pulse of the other asynchronous input where one does it, else a clock edge or an open latch storing the value that gives the rail, the data then moving to the state's levels and the clock last. The first edge's steps start at power-up; between the edges every input moves to the second edge's first step at once, so that a clock edge among the moves cannot leave a wrong stored value. Each step has a hold of its own before the next. As in the clocked decks, the steps run once, in the state run, and each edge runs from the state saved 20 ps before it. An output that is not at its starting rail when its edge starts is an error (MERCS-0522).

The two edges of a pair deck are measured each on its own. An edge that fails leaves out its own arc only, and its partner's rows stay; a helper edge, which only gives the deck its second direction, leaves out nothing, because it writes no rows. A run that fails as a whole leaves out both edges' own arcs (`mercs::char::failed_arcs`, `tests/pool.test` points-6 and pairs-fail-1 to pairs-fail-5).

DFFASRHQNx1's SETN fall with RESETN held low is a clear (both low give QN low, `clear_preset_var1 : L`), and SETN's release in that state a preset, which the transistors show: in the deck written by hand for `tests/review.test` review-15, QN falls when SETN falls with RESETN low and rises when SETN is released, as in the product's deck within 2% or 1 ps.

### Latch and clock gate

DHLx1 is a latch: `-latch {IQ IQN} -enable CLK -data_in D`, written as Liberty's `latch` group. Its CLK to Q arc runs in the clocked deck (the latch opens on the clock's rise and Q takes D), and its D to Q arc is combinational: D moves Q only while CLK is high, which the states give, so the arc runs in a pair deck with CLK high and no setting step. With CLK low the latch is closed and Q does not move; a deck that tries is an error (`tests/review.test` review-18).

A latch open on CLK low, as DLLx1 (`-enable !CLK`, CLK to Q `falling_edge`), is held with CLK high before the edge: the states of a falling-edge arc put the related pin at its level before the edge, high, where they put it low for a rising edge, so the closed latch holds D's stored value until CLK falls. Its D to Q arc then runs with CLK low. At 20 ps and 2.88 fF at tt_0p70v_25c the table deck gives 44.54 and 57.51 ps for Q's rise and fall against 44.55 and 58.09 ps from a deck written by hand (`tests/latch_low.test` latch-low-3). A latch whose enable arcs are all left out at a corner is left out whole there and listed as `cell:`, because a library holding its D to Q arc alone makes OpenSTA warn that it finds no latch enable.

ICGx2 is written as `clock_gating_integrated_cell : latch_posedge_precontrol`, with the clock, enable, test and out pin roles, a latch open while CLK is low holding ENA or SE (`enable : "!CLK"`, `data_in : "(ENA + SE)"`), and GCLK's function `(CLK * IQ)`. Its CLK to GCLK arc is combinational and positive unate: GCLK rises with CLK in the three states with ENA or SE high, and falls with CLK in all four, among them the one with both low, where the latch still holds the 1 it took before the enable dropped. That state's setting steps open the latch on SE, close it with CLK's rise and then drop SE. With ENA and SE low while the latch holds 0, GCLK stays low when CLK rises, and a deck that tries is an error (`tests/review.test` review-19). At every corner its states lie within 5% or 2 ps of each other, so the arc has no `when` groups (`reports/side_states.md`).

## Leakage

Every cell with a stored state gets a `leakage_power` group for each reachable combination of input levels and stored value, with a `when` that names every input and output, and `cell_leakage_power` as their mean. Where preset, clear or an open latch force the stored value, the inputs give one state, elsewhere two. DFFHQNx1 has 8 states, DHLx1 6, ICGx2 12, DFFASRHQNx1 20 and SDFHx1 32.

Each state is entered by the cell's own inputs, in a run of its own from power-up with every input low: a forced state at once, the others through the clock as the table decks set a stored value (`mercs::capture_steps`), each step 300 ps after the one before and the last held for 1 ns, at the clocked decks' tolerances. That run writes every node at its end. A second run holds the inputs at the state's levels and starts from the operating point next to those node voltages (`.nodeset` on every node of the cell but the model's internal ones, with gmin stepping off, because gmin stepping loses the node sets and lands on the other stored value). The state's leakage is that operating point's power: the current drawn from VDD times VDD, plus the power of every input source held high. It is written in the header's `leakage_power_unit`.

The extraction joins nets with resistors of 1e-05 ohm (three in each cell, four in SDFHx1). Near VDD a double resolves a node voltage to about 1.1e-16 V, so such a resistor's current is known to about 11 pA only, a tenth of a cold corner's leakage. In probe runs of the release's leakage decks with them in, the operating point failed at ff_0p77v_0c, did not balance its own currents at tt_0p70v_25c (-26.9 pA of 298 pA in DFFHQNx1), and the runs from it took steps of 16 fs in SDFHx1 and carried up to 13% of step-to-step noise in DHLx1 at ff_0p77v_0c. The leakage decks (entry and settled runs) therefore raise every resistor below 1e-2 ohm to 1e-2 ohm. The timing decks keep the netlist as extracted.

An operating point is written only where it is shown to be an equilibrium of the entered state. The sources' currents at it must balance within 2% of the supply current; the run from it goes on for 300 ps, and the current into VSS over its last 100 ps must lie within 1% of its value at the operating point, because a run that starts at an equilibrium does not move from it. The sources' net charge over the run must stay within 5% of the charge drawn from VDD, every gate net of the cell that sat at a rail at the end of the entry must lie within 10% of VDD of the same rail at the operating point, and each output at the state's rail at both ends. The current into VSS is read for the rule, because a node near 0 V resolves its current about a thousand times more finely than one near VDD. Where ngspice needed source or gmin stepping or a transient to find the operating point, the run after it can fail to conserve charge (in the release decks before the resistors were raised, DFFHQNx1 at tt_0p70v_25c with CLK high, D low and QN high drew 210 pA at the operating point, then 350 pA in a run in which no node moved by more than 27 uV), so the state runs a second time with node sets from the first operating point and must solve it directly. A state that fails leaves out the cell's leakage at that corner, and the item stands on `signoff/pending` with its first failure.

A transient from the entry needs microseconds to reach the same current, because the stack nodes between off devices settle slowly. `bench/leakage_tail.tcl` is the second method: the first state of each cell held for 10 us at an abstol of 1e-15 A, its supply current averaged over the last 1 us, within 2% of the operating point (`reports/leakage_tail.md`).

In the release of commit 49b1d18 (`make lib`, 25.6 minutes of characterisation and 101.5 CPU-minutes on 6 cores), every cell has its leakage at every corner, 430 states in all, and `signoff run signoff/mercs.toml` on those libraries ends in SIGNOFF PASS. In that run no state's current into VSS moved by more than 0.165% from its operating point (SDFHx1 at ss_0p63v_100c), and three states of SDFHx1 (two at ss_0p63v_125c, one at ff_0p77v_125c) needed the second pass. Against the release before the repair, DFFHQNx1's `cell_leakage_power` at tt_0p70v_25c falls from 178.2 to 168.7 pW. The second method agrees with the operating point within 0.55% for one state of each cell at tt_0p70v_25c (`reports/leakage_tail.md`).

## Mapping with Yosys

`designs/gated.v` holds a plain flop, a latch and four flops with a shared enable. `synth/map.ys` reads it with one written library and the kit's inverter library, runs `synth`, `clockgate -liberty` (which turns the enabled flops into plain flops behind the library's clock gate), `dfflibmap -liberty` and a techmap of the inverters that the flops' QN outputs leave. The check (`mercs::synth::check`) fails unless nothing is left unmapped, one clock gate takes clk and en and clocks exactly the four enabled flops, the latch is DHLx1 on g, d[0] and q_lat, and the plain flop on clk takes d[1]. A library without a latch makes Yosys itself fail, which is an error too.

## Device model

The modified n-th power law of "Current, Delay, and Power Analysis of Submicron CMOS Circuits" (Section 2.3, equations (2.21) to (2.27)) is fitted at each corner to `nmos_rvt` and `pmos_rvt` at the kit's L, with fins in place of width and no body term:

| quantity | form |
|---|---|
| threshold | Vt0 = Vt0w + f / nfin |
| saturation current | IDsat = nfin B (VGS - Vt0)^n |
| saturation voltage | VDsat = K (VGS - Vt0)^m |
| saturation, VDS >= VDsat | ID = IDsat (1 + lambda0 VDS) |
| linear, VDS < VDsat | ID = IDsat (1 + lambda0 VDS)(2 - VDS/VDsat)(VDS/VDsat) |
| cut-off, VGS <= Vt0 | ID = 0 |

PMOS takes the magnitudes. One DC sweep deck per corner and type holds nfin 1, 2, 3, 4, 6 and 9, VGS from near 0.2 V to VDD in 50 mV steps and VDS from 0 to VDD in 25 mV steps (both counted down from VDD, so that VDD lies on the grid), and a second sweep at the bias midpoints, offset by 25 mV and 12.5 mV. The start point is the extraction of Section 2.5.1 on the 4-fin device: Vt0w is the effective threshold Vte and f is 0, lambda0 comes from two saturation points at VDD, n and B from a third at VDD - 0.15 V, and m and K from two linear points at 50 mV. Vte is the VGS intercept of the tangent at the steepest point of ID against VGS at |VDS| = 1% of VDD for 4 fins (Section 2.4). The fit of Section 2.5.2 (equations (2.38) to (2.40)) runs over every grid point with VGS at or above VGS1, each error divided by the largest current of its curve, by Gauss-Newton with Levenberg damping in `mercsnum`: each step solves the damped system by Eigen's column-pivoting QR, and a fit that has not converged within 200 steps is an error, never its last iterate.

VGS1 follows the procedure of Section 2.5.2, which scores candidates by how well the circuit model then works. The candidates of a corner and type are the lowest grid value whose worst bias-midpoint error lies within 5% (0.45 and 0.40 V at tt_0p70v_25c, 0.38 and 0.33 V at both SS corners, 0.47 and 0.42 V at ff_0p77v_0c and 0.42 and 0.37 V at ff_0p77v_125c, nmos and pmos, the values of the plan's study where it covered the corner) and the two 50 mV above it. Each is fitted with its continuation and scored by the playback of DFFHQNx2's output stage, a cell in no other study, at 40 ps and 0.72, 5.76 and 46.08 fF, both edges, with the other type at its lowest value (`chars/device.tcl`). The score is the worst over those points of the current, peak time and voltage errors, each divided by its own bound (`mercs::playback::score`), so that a score above 1 names a point past a bound; the current alone would pass over the voltage at the peak, where most points miss. The best candidate is kept, and the report gives every candidate's score. A higher VGS1 always scores better on the midpoints above it, so the midpoint error alone cannot rank candidates.

The bias midpoints are the points the fit never saw: a corner and type whose worst midpoint error above VGS1 exceeds 5% of its curve's largest current fails `fit_device`. A candidate whose fit does not converge is rejected with its reason, as one past the bound is, and `fit_device` fails only where no candidate of a type is left.

### Below VGS1

The law is fitted from VGS1 up and claimed there, as the thesis claims it (Section 2.4). Below VGS1 it carries no current under Vt0, yet a flop's output stage often switches there: DFFHQNx3's falling QN peaks with the stage's nmos gate at 0.40 to 0.43 V, under VGS1 = 0.45 V at tt_0p70v_25c. Below VGS1 we therefore continue IDsat and VDsat, with x = VGS - VGS1 and Vt0 = Vt0w + f / nfin:

| quantity | below VGS1 |
|---|---|
| IDsat | IDsat(VGS1) exp(n x / (VGS1 - Vt0) + a x^2) |
| VDsat | VDsat(VGS1) exp(m x / (VGS1 - Vt0) + b x^2) |

Each meets the law at VGS1 in value and in slope, and the drain current is the law's expression of them. The curvatures a and b are fitted with the seven parameters held, by the same Gauss-Newton code and the same residual (the error over the largest current of its curve), to every grid point below VGS1 (`mercsnum::fit_below`). A fit that leaves IDsat falling with VGS anywhere between 0 V and VGS1 is an error, because an off device would then conduct more than a weakly-on one. Nothing below VGS1 is gated; `report_device` prints the midpoints below VGS1 both for the law cut off at Vt0 and for the continuation. At tt_0p70v_25c in the release run (`reports/device_tt_0p70v_25c.txt`, commit 9b96c23) the continuation takes the rms error of those midpoints from 65.8% to 8.6% (nmos, VGS1 0.45 V) and from 60.4% to 13.7% (pmos, VGS1 0.50 V), and the worst from 100% to 17.3% and 26.5%. The playback uses the continued law. The thesis' analytic model of Chapter 4 keeps the law cut off at Vt0, as the thesis has it.

The constant capacitances of Section 3.6 come from ngspice: the drain of a 4-fin device ramps from 0 to VDD and back with gate, source and bulk at the source rail, and the gate's and the bulk's charge over VDD give Cgd and Cdb per fin (half the difference of the two ramps, which cancels leakage). The kit's cards give Cgd of 11.28 aF per fin at tt_0p70v_25c and no junction capacitance, so Cdb is nil.

### Output stage

The stage of an output is every device whose drain (or source, where the extraction swapped them) lands on a net that the output's `PM_` subcircuit joins to the port through its resistors, with the other terminal on its rail (`mercs::stage::find`). DFFHQNx1 has M11 and M23 with 3 fins each, DFFHQNx3 9 fins a side, ICGx2 6, DHLx1 3. The devices of a side are grouped by gate net, with their fins added: DFFHQNx3's three devices a side each sit on a gate net of their own with its own RC, so they are three groups of 3 fins. The wiring capacitance is the sum of the capacitors of the `PM_` subcircuit; the cell's coupling capacitors from the output's nets go to the stage's gate node. A gate or coupling net that lies on the parasitic subcircuits of two logical nodes is an error (MERCS-1033), never the first node found.

### Playback

The table decks record the stage's gate nets (`v(xdut.N_M11_g)` and so on). For each table point and edge, a deck holds two copies of the stage driven by those recorded waveforms over the edge's window: the kit's devices (one per gate net with that net's fins), and the law continued below VGS1 as a B source per gate net with C_M = Cgd times its fins from the net to the output and Cdb to ground. Past its rail a side conducts with source and drain exchanged, as the symmetric device does. Both copies drive the same wiring capacitance, coupling and load, and start at the rail that the gates' first level selects; the recorded output must lie within 10% of VDD of that rail, or the point is an error.

Four figures are compared, each against the specification's bound: the peak load current (5% of the transistors' value), the peak's time and the output's 50% crossing (each 5% of the transistors' time from the input's 50% crossing, or 2 ps, whichever is looser), and the output voltage at the peak's time (5% of VDD).

The time of a peak is the vertex of the least-squares parabola through the current resampled by linear interpolation onto a uniform grid over the span around the largest sample where |i| is at least 90% of it (`mercs::measure::peak`). The grid has at least 8 intervals and a spacing of at most 0.25 ps, ends included. The same definition serves every comparison with a simulated or CCS current. The middle of the interval at 99% of the peak, used first, is ill-conditioned where the transistors' top is broad and the law's knee is sharp: in the study of DFFHQNx1 and DFFHQNx3 at tt_0p70v_25c (design review finding 36) it moved by 5 ps and 12% of VDD between two output waveforms that never lay more than 1.4% of VDD apart. A vertex on the raw samples follows the sampling instead: on a top 144 ps wide, 34 run samples and 5 CCS points gave vertices 11.2 ps apart, and resampled no point of that column differs by more than 2.7 ps (finding 40). The width of the 99% interval is still printed beside the worst points as a measure of how flat the top is.

A class (cell, timing and edge at a corner) in which any point misses is left out of the report's table and stands on `signoff/pending` with its count of points within the bounds and the worst of each figure with the point that gave it. CI fits and plays back at tt_0p70v_25c on the sample; the release at every corner (`bin/mercs chars/device.tcl`).

In the release run of commit 5832af9 (`bin/mercs chars/device.tcl` on the tables of `make lib`, `reports/device_*.txt`), 52 of the 121 classes meet the bounds at every point:

| corner | classes within the bounds | VGS1 nmos, pmos (V) | VGS1 score |
|---|---|---|---|
| tt_0p70v_25c | 10 of 24 | 0.45, 0.50 | 1.82, 1.77 |
| ss_0p63v_100c | 9 of 24 | 0.38, 0.43 | 1.41, 1.39 |
| ff_0p77v_0c | 12 of 23 | 0.47, 0.52 | 1.85, 1.76 |
| ss_0p63v_125c | 10 of 25 | 0.38, 0.43 | 1.42, 1.39 |
| ff_0p77v_125c | 11 of 25 | 0.42, 0.42 | 1.10, 1.09 |

The 50% crossing lies within its bound at every point. Of the 509 points that miss, 37 miss on the current (DFFHQNx3, ICGx2 and the clear of DFFASRHQNx1 at light loads); the others miss on the peak's time and the voltage at it, most at the heaviest load and in DFFHQNx3, whose law copy has a sharper top than its transistors (a 99% width of 1 ps against 4 ps at ff_0p77v_0c). At 349 of the 509 every figure that misses moved more than the two waveforms it compares ever differ (`reports/playback_conditioning.md`, design review finding 41), so there the measure, not the model, sets the result. The bounds stay and those classes stay on `signoff/pending` until the measure is repaired.

## Peak predictions

`predict_peaks` applies Chapter 4 of the thesis to the output stage of every table point. The stage is an inverter: each side's fins add, and Vt0 is that of the fins of one device, so the devices of a side must all have the same fins (every stage of the release has 3 a device). C_L is the load, the stage's wiring and drain capacitance and the output's coupling to nodes other than the gate; C_M is Cgd times the fins of both sides and the coupling to the gate node. The law is the thesis' own, cut off at Vt0 with no continuation below VGS1.

The copy of the thesis lost its typeset equations, so the forms used are restated here from the text. Equation (3.8) is (C_L + C_M) dv_o/dt = C_M s + i_p - i_n while the input ramps, for a discharging stage. The turn-on times are t_n = Vtn/s and t_po = (VDD - Vtp)/s. Before t_n the short-circuit device is linear with its gate held at the level of t_n and its quadratic term dropped, so (4.5) is v_o = VDD + (C_M s/g)(1 - exp(-g t/(C_L + C_M))) with g = 2 IDsat/VDsat there, and I_Pmin is the law at v_o(t_n). Steps 1 and 3 of Section 4.2.2 meet the edge of the short-circuit device's saturation, v_o = VDD - K_p (VDD - s t - Vtp)^m_p (4.7), with the closed form of (3.8) for a saturated driver at (1 + lambda_n VDD) (4.6) and with the straight line through the point of step 2, whose slope is (3.8) at that point. Step 2 makes up the charge that the short-circuit current leaks from its zero crossing to the estimate of step 1, with both currents linear in time from there (Figure 4.1). Section 4.2.3 meets the edge of the driver's saturation, v_o = K_n (s t - Vtn)^m_n (4.21), first with both devices saturated (4.20, the opposer at 1 + lambda_p V_SD = 1) and then with the opposer off (4.22); where the driver is still saturated at the end of the ramp, t_nm = T_r, as the thesis rules, and the point counts as clamped in the report. The charging stage is the same with the sides exchanged and every voltage taken from VDD (Section 4.3).

Two cases lie outside the thesis' text. The input is fast when the output from (4.6) is still at or above VDD at t_po, and then t_ps = t_po and Section 4.2.3 starts at t_po with the opposer off. Where Vtn + Vtp reaches VDD, as at tt_0p70v_25c (0.351 + 0.366 V) and at both ss corners, the opposer is off before the driver turns on, g is 0 and (4.5) becomes the Miller ramp alone, v_o = VDD + C_M s t/(C_L + C_M); the stage then has no short-circuit current in the model, and the fast case applies from t_n.

Every root is found by a scan of 64 equal steps for the first change of sign, then bisection to 0.01 ps, 100 steps at most; a root that cannot be bracketed is an error for its point (MERCS-1120), as is a non-positive law parameter or Vt0. The predicted load current at the peak is C_load times the slope of (3.8) at t_nm, with the law's currents at their terminal voltages there. Beside it the report's data carry the peak supply current: I_Pmax of Section 4.2.2 for a falling output, and for a rising one the pmos drain current at the peak less Cdb of the pmos side times the output's slope, which is Section 4.3.1's supply node with the project's constant capacitances (Cgs is not among them).

### Equivalent ramp

The stage's input is the fin-weighted mean of its recorded gate nets. Three rules make a ramp of it: `ten_ninety` (through its 10% and 90% crossings), `second_slope` (the slope from 50% to 90% through the 50% crossing, the later of the two slopes of a gate that rises fast to half swing and then crawls) and `peak_level` (through the 10% crossing and the level the input has reached at the predicted peak, repeated until the peak moves less than 0.01 ps, 20 passes at most). Each was scored on DFFHQNx2's stage, a cell in no other study, by the input-reduction step: the stage's transistors driven by the rule's ramp against the same transistors driven by the recorded waveforms, at 5, 40 and 320 ps and 0.72, 5.76 and 46.08 fF, both edges, by the worst of the peak current, time and voltage errors over their bounds (`reports/equivalent_ramp.md`, which names the command and commit):

| corner | ten_ninety | second_slope | peak_level (failed points) |
|---|---|---|---|
| tt_0p70v_25c | 10.89 | 4.57 | 13.03 (6) |
| ss_0p63v_100c | 11.65 | 4.76 | 14.13 (6) |
| ff_0p77v_0c | 9.76 | 4.00 | 12.18 (6) |
| ss_0p63v_125c | 11.50 | 4.67 | 14.14 (6) |
| ff_0p77v_125c | 8.97 | 3.67 | 12.54 (6) |

`second_slope` scores best at every corner and is the rule of `predict_peaks`. `peak_level` has no fixed point where the peak lies at the end of every ramp it tries (the 46.08 fF points), and those points count as failed. No rule brings the input reduction within the bounds: the ramp that matches the crawl overstates the current at the fastest slew and light load by 15 to 24%.

### Against CCS

Each prediction is compared with the point's CCS vector as written in the library: the peak current is the vector's largest magnitude, its time the resampled vertex of `mercs::measure::peak` less reference_time, and the voltage the starting rail plus the vector's charge up to that time over the load. The bounds are those of the playback (5% of the reference current, 5% of its time or 2 ps, 5% of VDD). A class whose points all pass is reported with a histogram of each figure's signed errors (2% bins for current and voltage, 1 ps for time), its median and its worst; a class that misses is left out and stands on `signoff/pending` as `prediction:` with its count within the bounds and the worst of each figure with its point. CI predicts the sample at tt_0p70v_25c; the release at five corners (`reports/predictions.md`).

In the release run of commit 5832af9 (`bin/mercs chars/device.tcl` on the tables and libraries of `make lib`, `reports/predictions.md`), no class of the 121 lies within the bounds at every point, so every class stands on `signoff/pending`:

| corner | classes within the bounds | current, median and worst (%) | time, median and worst (ps) | voltage, median and worst (% of VDD) | points at the end of the ramp |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0 of 24 | +6.88, +81.30 | +1.18, -60.73 | -2.17, +22.73 | 633 of 1176 |
| ss_0p63v_100c | 0 of 24 | +5.93, +54.43 | -2.21, -100.65 | -2.29, +24.31 | 644 of 1176 |
| ff_0p77v_0c | 0 of 23 | +5.22, +76.65 | +1.94, -38.05 | -1.06, -20.68 | 543 of 1127 |
| ss_0p63v_125c | 0 of 25 | +5.19, +60.34 | -0.63, -99.58 | -2.13, +23.68 | 655 of 1225 |
| ff_0p77v_125c | 0 of 25 | +3.43, +46.33 | +1.39, -39.68 | -0.99, +17.32 | 521 of 1204 |

The input reduction alone misses by up to 24% in current on DFFHQNx2 (above). DFFHQNx3 at 0.72 and 1.44 fF gives the worst current of every corner, 46 to 81% high, and the worst times, up to 101 ps early, all lie at 46.08 fF. Over the release, 2996 of the 5908 points have their peak at the end of the ramp by the thesis' rule t_nm = T_r. At ff_0p77v_125c 21 points of DFFHQNx3 have no prediction: at its fastest slews the short-circuit current at the estimate of step 1 exceeds the driving current, so step 2 of Section 4.2.2 has no solution (MERCS-1127), and those points fail their class. A prediction costs 0.96 to 1.88 ms of CPU a point in Tcl, against 0.49 s of ngspice CPU a table point in the same release; the plan's 1 ms is met at tt_0p70v_25c and ff_0p77v_0c only, and nothing moves to `mercsnum` until the model meets its bounds.

### Unseen points and the error budget

Each class is also predicted at three fixed points off the grid in both axes, each the geometric middle of one slew interval and one load interval: the second intervals of both axes, the middle slew interval with the last load interval but one, and the last interval of both (at the kit's grids 14.1 ps and 2.04 fF, 28.3 ps and 16.3 fF, 226 ps and 32.6 fF; `mercs::unseen::points`). No random draw picks them. Each point is run at the cell level with the table deck of its arc and side state, which then also records the output stage's drain currents from OSDI (`@n.xdut.n11[ids]`, `.save all` beside them), and measured as the CCS points are: the peak load current, its resampled vertex from the input's 50% crossing, the output there, and the peak of the driving side's summed drain current, which the prediction's I_Nmax meets within the same 5%. A point whose run, measurement or prediction failed fails its class. The drain current reading is checked against the load current and the output's wiring and coupling current at the peak of DFFHQNx1's fall at 46.08 fF (`tests/unseen.test` unseen-10: 101.3 uA of nmos drain current against 101.6 uA carried).

The error of every table point and every unseen point is split into four chained steps, each on the same figure and divided by the same reference, the transistor stage driven by the recorded gate waveforms (`mercs::budget`): input reduction (the transistors on the equivalent ramp), device model (the law with its continuation on the ramp), cut-off (the law cut off at Vt0 on the ramp) and current model (the analytic result). Two playback decks per point hold the four stages, so the steps add up to the whole error exactly; a point whose deck or peak measurement fails is counted as failed in the budget. The playback on the recorded waveforms stays the device model's check of its own, beside the budget.

`report_errors` writes, per corner, the counts of classes within the bounds against CCS and against ngspice, each passing class's histograms, median and worst, the classes left out by name, and the budget of every class (median and worst of each step), with the same histograms drawn by gnuplot in `build/reports/predictions_CORNER.png`. CI runs the unseen points and the budget on the sample at tt_0p70v_25c; the release at five corners after `make lib` (`reports/predictions.md`).

In the release run of commit 5832af9 (`reports/predictions.md`), no class of the 121 lies within the bounds at every unseen point either. Over each corner's 73 to 81 unseen points the median current error is +4.5 to +5.6% and the worst +28 to +42% (DFFHQNx3's fall at 14.1 ps and 2.04 fF at every corner). The median time error is -9 to -33 ps, and the worst lies at 226 ps and 32.6 fF at every corner. The budget places most of the error in the input reduction: at tt_0p70v_25c its median current step runs from +3.7 to +22.1% by class, against -0.8 to +6.3% for the device model, +0.6 to +4.1% for the cut-off and -5.0 to -1.8% for the current model, and the input step's median time step is the largest of the four in 23 of the 24 classes. Between 198 and 372 of each corner's 1196 to 1300 budget points have no budget, because the peak's parabola vertex falls outside its 90% span on a stage whose current tops out at the ramp's end (MERCS-0519, `plan:budget-peak-measure`). The release's device stage (the fits, the playback, the predictions, the unseen points and the budget at five corners) took 20.5 minutes on 4 cores in that run, beside a `signoff run` and a CI run on the other cores.

## Two-flop path

`designs/two_flop/` holds the proof that OpenSTA times the written libraries as ngspice does. A launch flop (DFFHQNx1, or DFFHQNx3 in `two_flop_x3.v`) drives the D pin of a capture DFFHQNx1 through the net `w`, both on one ideal clock. The wire is 50 um of M3 in 10 equal sections. It is written as SPEF by `mercs::path::write_spef` from the per-unit resistance and capacitance that the platform's `setRC.tcl` gives for the layer (kohm and fF per micron, the platform's Liberty units over the micron), which are read from the file, never retyped. M3 is taken because it is a low routing layer with a high resistance per micron (0.0363 kohm/um, against 0.0203 on M4), so the wire's resistance shows in the arrival, and 50 um (1816 ohm and 7.70 fF) loads the launch QN with many times the capture D's own capacitance. Ten equal sections, each with half its capacitance at each end, have the distributed line's Elmore delay, RC/2, exactly, and keep each section's own RC (0.14 ps) far below the arrival. The clock slew is the corner's third table slew (20 ps).

`chars/two_flop.tcl` runs OpenSTA on the library, the Verilog, the SPEF and a clock with `set_clock_transition` (`sta/two_flop.tcl`). It reports the arrival and slew at the launch QN and the capture D for both edges with `report_checks` under `dmp_ceff_elmore` and under `ccs_ceff`. The CCS run fails unless OpenSTA prints a `ccs_dcalc` line for each edge of the launch cell and its launch delay differs from the NLDM run's, because OpenSTA can fall back to the NLDM tables without a word. Any warning or error in OpenSTA's log fails the run. ngspice simulates the two extracted flops with the same ladder and clock ramp (`decks/two_flop.sp`, `mercs::path::converged`) at a 1 ps maximum step and again at 0.5 ps, and a figure that moves by more than 0.2% is an error. The arrival runs from the clock's 50% crossing to the capture D's 50% crossing.

The bound is the specification's 10% of the ngspice arrival over the whole path, for NLDM and CCS, at every corner and both edges. It is an accuracy gate: the script fails after writing its report when a point misses, and CI fails with it. The project then writes the path's SDF from the ngspice run: the IOPATH of the launch flop's CLK to QN and the INTERCONNECT of the wire, rise and fall, in picoseconds (`mercs::path::write_sdf`). OpenSTA reads it with no warning, and annotated with it must report the ngspice arrival within 0.5%. Because that path has equal min, typ and max and its rise and fall delays lie within 1% of each other, the SDF writer has a test of its own (`tests/path.test` path-10 and path-15 to path-17). That test uses five distinct values per arc read back by OpenSTA: `report_edges` shows min and max of rise and fall of every arc, and OpenSTA's SDF reader keeps no typ. The fault that swaps rise and fall in the writer is caught there.

CI runs the path at ss_0p63v_125c and ff_0p77v_125c on the sample's libraries with DFFHQNx1 launching; `make lib` runs it at the five corners with both launch cells (`reports/two_flop.md`).

In the release run of commit 19a60c5 on the libraries of `make lib` (`reports/two_flop.md`), every one of the 20 arrivals (five corners, two launch cells, two edges) lies within 1.1% of ngspice under NLDM and within 1.7% under CCS, and the annotated arrival equals ngspice to 0.01%. The NLDM error sits mostly in the launch cell's delay (up to +1.7% of the arrival), and the CCS error with DFFHQNx3 launching mostly in the wire (up to -1.8%). No ngspice figure moved by more than 0.069% when the step was halved. At commit 1b038cb the ten paths took 4.1 minutes on 6 cores and 6.1 CPU-minutes.

## Corners

In the CI sample's tables (`make ci-lib`, at the commit of `reports/ci_sample.md`), ff_0p77v_0c has the shortest delay in every entry, and ss_0p63v_125c the longest in the 46.08 fF column. At lighter loads ss_0p63v_100c is the slower SS corner: for cell_rise up to 2.88 fF at every slew and more with slower slews, for cell_fall from 40 ps slew up. The tests of the 46.08 fF column run at ff_0p77v_0c and ss_0p63v_125c.
