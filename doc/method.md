# Method

## Netlists and models

Each cell is simulated from the kit's extracted netlist, `asap7sc7p5t_28_R.sp`, with the cell's subcircuit and every `PM_` parasitic subcircuit it calls. Device lines become OSDI instances (`M` to `N`), and `W=` and the `$` tails are dropped, because BSIM-CMG sizes by `nfin`. Every resistor and capacitor is kept. The models are `7nm_{TT,SS,FF}.pm` with `bsimcmg.osdi`. Each run folder has its own `.spiceinit` with `set num_threads=1`.

## Clocked arcs

One deck holds one arc at one input slew and runs every load of the template in turn. The cell and the load change by `alterparam` and `reset` between points, so each point is a fresh transient from `uic`.

Every point follows the same sequence:

1. VDD ramps from 0 over 200 ps with the inputs low, or rising with VDD where the state needs them high.
2. One active clock edge sets the state that lets the first measured edge move the output.
3. With the clock idle, the data inputs change, and they are settled 300 ps (or ten of their own slews, whichever is longer) before each measured edge.
4. The first measured clock edge makes the output fall and the second makes it rise.

The measured clock edges are straight ramps whose thresholded time, over the slew derate, equals the index slew (the full ramp is slew/0.8 with the kit's 10 and 90% thresholds). The set-up edges and the data edges use the template's first slew. The clock stays active for a hold time after each edge, which gives the output time to settle before the next input moves.

The hold and the maximum time step are adapted inside the deck. A coarse first run at the lightest load (20 ps maximum step, 1 ns hold) measures delay and transition. Each point then uses a maximum step of a twentieth of the smaller output transition of the point before it, and a hold of four times the larger delay plus transition of the point before it, but not less than 100 ps. Loads grow by at most a factor of two along the kit's grid, so the hold keeps a margin of about two. The options are `klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`, and each `tran` stores data only from 20 ps before the first measured edge.

The delay runs from the input's threshold crossing to the output's, at the header's `input_threshold_pct` and `output_threshold_pct`. The transition is the time between the slew thresholds, times `slew_derate_from_library`. A point is an error, and gets no value, if:

- the run's exit status is not 0, or its log holds "aborted", "failed", "error" or "timestep too small" in any case, or lacks the deck's end marker,
- a waveform file is missing, short, or holds a value that is not a number,
- the output is more than 1% of VDD from its rail when the input edge starts, or crosses its threshold before that edge,
- the output misses a threshold, or is more than 1% of VDD from its final rail when the next input event starts.

The model cards' "unrecognized parameter" warnings are expected and removed before the scan. An arc with an erroneous point is left out of the library at that corner and is written to `signoff/pending` with the run folder, and `bin/mercs` then exits with status 1.

## Pin capacitance

For each input pin, the other inputs are set to the state the cell definition names for that pin (for DFFHQN: D low while CLK moves, CLK low while D moves). The pin then rises and falls at the template's fourth slew (40 ps), and the charge from its source over each edge and the 300 ps after it, less the steady current before the edge, is divided by VDD. `rise_capacitance` and `fall_capacitance` are the two edges, and `capacitance` is the larger.

## Side states

Where more than one state of the other inputs leaves the output at the wanted value, each state is a side state. With no `when`, the arc is measured in its slowest state, picked by the mean delay over the four grid corners. Where side states differ in delay, the arc is written once per state with a `when` condition, covering at least the fastest and the slowest state of each edge, each characterised in its own state, so that a timing engine bounds both the early and the late arrival. DFFASRHQNx1's RESETN to QN is the case that needs this: at TT, 5 ps and 0.72 fF, QN rises 49.7 ps after RESETN with CLK low and 63.9 ps with CLK high (`tests/review.test`, review-4). Only the pick is built so far; the runs and the `when` arcs stand on `signoff/pending`.

## Prediction bounds

The peak-current predictions (not built yet) are held to the specification's bounds over points the fit never saw: 5% of the ngspice value for currents, 5% or 2 ps for times and 5% of VDD for voltages. No class gets a wider figure. A class that misses is left out of the written report and stands on `signoff/pending` by name with its measured error.

## Corners

In the CI sample's tables (`make ci-lib`, at the commit of `reports/ci_sample.md`), ff_0p77v_0c has the shortest delay in every entry, and ss_0p63v_125c the longest in the 46.08 fF column. At lighter loads ss_0p63v_100c is the slower SS corner: for cell_rise up to 2.88 fF at every slew and more with slower slews, for cell_fall from 40 ps slew up. The tests of the 46.08 fF column run at ff_0p77v_0c and ss_0p63v_125c.
