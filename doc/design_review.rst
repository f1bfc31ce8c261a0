Design review
=============

Before any design work, reviewers who had no part in the plan worked concrete cases through it with ngspice and OpenSTA. A second review read the plan against the specification, and its cases were then simulated here where a simulation could show them. Findings 16 to 19 are cases that building CCS and receiver capacitance ran into, and findings 20 to 25 cases that building the side states, preset, clear, the latch and the clock gate ran into, each shown by a simulation or an OpenSTA run. Findings 36 to 40 come from a study of the device model's playback of DFFHQNx1 and DFFHQNx3 CLK to QN at tt_0p70v_25c (both edges, 49 points each) after every class of the release had missed its bounds, and are findings 16 to 20 of the plan's third review. Findings 42 to 46 are cases that building the peak predictions of Chapter 4 and their error budget ran into, findings 47 to 50 cases of the leakage and latch repairs, and findings 51 to 53 cases of the repair of the table deck's cost, each shown by a test, a probe run, a bench or a release run. Each finding below keeps its failing case, its severity, the fix (or the reason for none) and what covers it now. Where the part is not built yet, the row of ``signoff/pending`` that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - DFFHQNx1 at ss 0.63 V -40 C: no DC operating point under any option set or input state; the same at TT and FF below -20 C and at SS below 25 C, in ``signoff``'s decks too.
     - high
     - Every deck starts from ``uic`` with VDD ramped over 200 ps. The new corners are ss_0p63v_125c and ff_0p77v_125c. Cold corners come later with a 'tool:' row.
     - ``tests/review.test`` review-1 (steady supply, no ``uic``: error) and review-2 (our deck runs at ss -40 C); ``plan:cold-corners``
   * - 2
     - After an aborted run a ``meas`` prints 0, a non-blocking close hides the exit status, and a blocking one raises on the model cards' warnings, so a failed point could read as a delay of 0.
     - high
     - stderr goes to a file, the status comes from a blocking close, the log is scanned, measurement is done from the waveform, and an output crossing before the input edge is an error.
     - ``tests/pool.test`` pool-2 to pool-7 and points-1 to points-3; ``tests/measure.test`` edge-3 to edge-9 and data-1 to data-7
   * - 3
     - DFFHQNx1 fall at 40 ps, 5.76 fF: the first 1% crossing of the load current is in the Miller lobe, so the window holds 0.051 fC against C·VDD = 3.63 fC; at 5 ps, 0.72 fF four lobes miss C·VDD by 1.8 to 3.2%.
     - high
     - The vector runs from the first to the last 1% crossing and its charge is checked against C times the voltage change in the same run.
     - ``tests/review.test`` review-ccs-1 (four lobes at 5 ps and 0.72 fF at tt_0p70v_25c, ss_0p63v_125c and ff_0p77v_125c: the vector within 1% of C dV, the main lobe alone 2.4 to 2.6% off) and review-ccs-2 (the 40 ps, 5.76 fF fall starts in the Miller lobe and carries 3.63 fC); ``tests/ccs.test`` ccs-window-* and ccs-charge-*; the ``ccs_time_axis`` fault in ``signoff/ci.toml``
   * - 4
     - A CCS library written "positive into the cell" gives 26.5 ps in OpenSTA's ccs_ceff against 15.8 ps, with no warning.
     - high
     - Current out of the cell is positive; the replay also times one point in OpenSTA.
     - ``chars/ccs_checks.tcl`` in every CI run (replay and the OpenSTA point at both new corners, ``reports/ccs_checks.md``); ``tests/replay.test`` replay-miss-4 and replay-sta-2 (a sign-flipped library misses), replay-miss-3 (rise and fall swapped); the ``ccs_sign_replay`` and ``ccs_sign_sta`` faults in ``signoff/ci.toml``
   * - 5
     - The output stage's gate rises fast to half swing and then crawls; a 10 to 90% ramp in its place gives 63.0 µA against 48.1 µA (+31%).
     - high
     - The equivalent ramp is a rule of its own, and the error is split into input reduction, device model and current model.
     - not built: ``plan:peak-predictions``, ``plan:error-histograms``
   * - 6
     - DFFHQNx1 fall at 20 ps, 46.08 fF: the peak lies past the input ramp, the thesis' clamp puts it 35% early, and the current stays within 1% of its peak for 46 ps.
     - high
     - The thesis' rule applies and the point is flagged; the time of a peak is the midpoint of the 99% interval everywhere.
     - not built: ``plan:peak-predictions``
   * - 7
     - At TT the fitted model is 6 to 8% high near the knee, so with the thesis' 4% the peak prediction cannot meet 5%.
     - high
     - The bound stays at 5%. The fit's weighting and VGS1 are chosen on the knee. The wider figure of the first fix is withdrawn (finding 15).
     - not built: ``plan:device-fit``, ``plan:prediction-bounds``
   * - 8
     - BSIM-CMG current per fin is exactly proportional, so fins kept out of the fit test nothing, and DFFHQNx3's 9-fin stage lies outside the sweep.
     - medium
     - Unseen points are bias midpoints and every transient table point; the fin grid is {1, 2, 3, 4, 6, 9}.
     - not built: ``plan:device-fit``, ``plan:fault:nfin``
   * - 9
     - With default tolerances the 46.08 fF column aborts with "timestep too small" at 10 to 20 ps maximum step.
     - high
     - Options ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` (with ``abstol=1e-9`` since finding 19), a windowed ``tran``, and steps bounded around each measured edge by the expected output slew.
     - ``tests/review.test`` review-3 (the review's deck still aborts and is an error) and review-heavy-* (the column finishes at ff_0p77v_0c and ss_0p63v_125c)
   * - 10
     - One process a point costs 18 to 31 CPU-minutes of start-up alone.
     - medium
     - All loads of one slew share a deck. The measured cost is in ``reports/ci_sample.md`` and against ``signoff``'s own deck in ``reports/bench.md``.
     - ``reports/ci_sample.md``, ``reports/bench.md``; ``plan:bench``
   * - 11
     - Full CCS libraries are 0.45 to 0.76 MB per corner, and ``[[rebuilt]]`` would commit them.
     - medium
     - Full libraries are build products; ``lib/samples/`` holds the NLDM sample with the CCS vectors of the four grid corners and the receiver capacitance.
     - ``[[rebuilt]]`` in ``signoff/ci.toml`` on ``write_liberty -ccs -sample``; ``tests/liberty.test`` liberty-8
   * - 12
     - One configuration listing all six cells fails 25 "present" items in a CI run that builds only DFFHQNx1.
     - medium
     - Two configurations, ``signoff/ci.toml`` and ``signoff/mercs.toml``, include the same locked limits.
     - CI runs ``signoff/ci.toml``; the release runs ``signoff/mercs.toml``
   * - 13
     - DFFASRHQNx1's RESETN to QN "with CLK low" is 47.9 ps in the kit's TT table against 61.4 ps with CLK high; a preset arc asked for a fall edge never crosses.
     - high
     - Edges follow from timing_type, and the related pin's edge from the sense; the states come from the cell's function, with preset, clear and ``clear_preset_var``. Each state is run at the four grid corners, and an arc with no ``when`` takes the slowest. Finding 14 adds arcs for the faster groups.
     - ``tests/define.test`` arc-2, async-1 to async-7; ``tests/measure.test`` state-1 to state-4; ``tests/pool.test`` sides-1, pairs-1; ``tests/deck.test`` async-deck-1 to async-deck-3; ``tests/review.test`` review-14 (the RESETN case in both orders) and review-16 (a clear or preset whose output is off its starting rail); the ``side_state_first`` and ``side_state_resetn`` faults in ``signoff/ci.toml``; the release's arcs items in ``signoff run signoff/mercs.toml``
   * - 14
     - Second review: one slowest-state table per arc makes early arrivals optimistic. At TT, slew 5 ps and 0.72 fF, QN rises 49.7 ps after RESETN falls with CLK low and 63.9 ps with CLK high (``tests/review.test`` review-4). A library holding only the slower table reports the early arrival 14.2 ps (29%) late, so a hold violation of that size passes.
     - high
     - States within 5% or 2 ps of their group's slowest at all four grid corners form a group; where an edge has more than one, the arc is also written once per group with its ``when``, each group characterised over the whole grid in its slowest state, so that a timing engine takes the late bound. States join a group by their delay at the four grid corners alone, so the fastest group's table bounds the early arrival only there, and only in delay.
     - ``tests/review.test`` review-4 keeps the case; ``tests/measure.test`` group-1 to group-11; ``tests/define.test`` when-1 to when-10 and when-cells-1 to when-cells-3; OpenSTA's min and max arrivals through RESETN to QN against ngspice in ``chars/bounds.tcl`` (``reports/async_bounds.md``)
   * - 15
     - Second review: the plan let a prediction class that misses the 5% bound pass on one wider figure of up to 10% with a written reason, so a class 8% off on unseen points would pass with nothing pending.
     - high
     - The wider figure is withdrawn. Every class is held to the specification's bounds; a class that misses is left out of the written report and listed on ``signoff/pending`` by name with its measured error.
     - not built: ``plan:prediction-bounds``
   * - 16
     - The receiver second method as first written, a ramp four times slower than the 40 ps capacitance slew compared with the library's 40 ps entries, misses on a correct DFFHQNx1 library: CLK's C2 is 26% higher at 160 ps than at 40 ps at ss_0p63v_125c, and D's C1 10% higher, while ngspice's own integration and ours agree within 0.2% at one slew (``reports/ccs_checks.md``).
     - medium
     - The slower ramp is compared with the library's entry at its own slew (160 ps); the 40 ps entry is printed beside it for information.
     - ``chars/ccs_checks.tcl`` (``reports/ccs_checks.md``); ``tests/receiver.test`` receiver-26 to receiver-30; the ``c1_c2_swap`` fault in ``signoff/ci.toml``
   * - 17
     - The fewest points that hold the 1% interpolation leave chord errors of mostly one sign, so the vector's charge lies up to 1% off C dV while the samples lie within 0.1%. DFFHQNx1's fall at ff_0p77v_125c, 5 ps and 0.72 fF missed the 1% charge check by 1.0% and its arc was left out.
     - high
     - The count stays the least, and among selections of that count the one with the least net charge error is kept. Over the CI sample's 490 vectors the charge then lies between -0.75% and +0.56% of C dV. Where the selection still misses by more than 1% (finding 24), the tolerance is halved and the points chosen again, at most three times; a vector that misses after that is left out with its point.
     - ``tests/review.test`` review-ccs-1 at ff_0p77v_125c; ``tests/ccs.test`` ccs-net-1 to ccs-net-6
   * - 18
     - OpenSTA's ``ccs_ceff`` uses the CCS tables only when the driver has a parasitic; with ``set_load`` alone it times the arc on the NLDM tables with no message, so an OpenSTA point built that way checks nothing of CCS.
     - high
     - The point loads QN with a pi model, and fails unless OpenSTA prints its ``ccs_dcalc`` lines (MERCS-0883).
     - ``tests/replay.test`` replay-sta-3
   * - 19
     - A maximum step of a twentieth of the output transition over the whole run cost 2.2 to 2.7 CPU seconds a point (``reports/ci_sample.md`` at commit 391aa97 and the release run of that landing), most of it on power-up, state setting and holds where nothing moves.
     - medium
     - A 20 ps maximum step with step grids around each measured edge, ``abstol=1e-9``, all chosen by a step study.
     - ``bench/convergence.tcl`` (``reports/convergence.md``); ``bench/cost.tcl`` (``reports/bench.md``); ``tests/deck.test`` grid-1, grid-2; ``tests/pool.test`` points-5
   * - 20
     - A side-state deck with only the first and last load took the last point's hold from the first: in the first side-state run of DFFASRHQNx1 at tt_0p70v_25c and 5 ps, the hold after the 0.72 fF point was 210 ps, QN's rise at 46.08 fF did not finish inside it, and ngspice's measure failed, so every asynchronous arc was left out. With the second load added and the hold unchanged, the rise still missed its 90% threshold.
     - high
     - The side-state decks run the second load too, so that the last point is extrapolated from two, and every hold is at least twice the next point's extrapolated delay plus transition.
     - ``tests/review.test`` review-14 (0.72, 1.44 and 46.08 fF in one deck); the side-state runs of ``make lib``
   * - 21
     - The receiver deck held its maximum step to a twentieth of the ramp over the whole run, 0.31 ps over 4.5 ns at 5 ps: SDFHx1's deck at tt_0p70v_25c and 5 ps spent 127 CPU seconds in its first run, and DFFASRHQNx1's 23.6 s.
     - medium
     - An idle source's corners bound the step to a twentieth of the ramp over each measured edge only, with the clocked decks' 20 ps maximum elsewhere and their ``abstol``; without it SDFHx1's 160 and 320 ps receiver decks at ff_0p77v_0c stopped with "timestep too small" in the release run.
     - ``tests/receiver.test`` receiver-deck-1 (the grid's spacing over every measured ramp); the second method in ``chars/ccs_checks.tcl``
   * - 22
     - ``signoff`` does not simulate DFFASRHQNx1's SETN arcs with RESETN held low (its note: no allowed input sequence shows them), so the clear in that state and SETN's release would stand on no check.
     - medium
     - A deck written by hand runs SETN's fall and release with RESETN low, against the product's deck; the item stays open as a ``tool:`` row.
     - ``tests/review.test`` review-15; ``plan:async-release``
   * - 23
     - OpenSTA leaves preset and clear arcs out of its timing graph by default: a path from RESETN through QN reports "No paths found", and a check that read it as no arrival would pass nothing.
     - medium
     - The bounds script sets ``sta_preset_clear_arcs_enabled``, and a report without the launching flop's QN line is an error (MERCS-0895).
     - ``tests/replay.test`` replay-bounds-parse-1, replay-bounds-parse-2, replay-bounds-1; ``chars/bounds.tcl`` (``reports/async_bounds.md``)
   * - 24
     - DFFASRHQNx1's RESETN preset at ff_0p77v_125c, 5 ps and 0.72 fF: the 24 fewest points with the least net charge error carry 1.2% more than C dV, while the samples carry 0.02% less, so the side-state run failed the charge check and the clear and preset arcs were left out at that corner; the remaining preset items then had no fall to pair with, and that one failed pairing left out CLK to QN too (a CI run with DFFASRHQNx1 added to the sample).
     - high
     - The interpolation tolerance is halved and the points chosen again where the charge misses, at most three times (36 points, +0.28%). An asynchronous arc without a partner edge pairs with a helper state of another preset or clear arc, and a pairing failure leaves out only its own group's arcs.
     - ``tests/pool.test`` pairs-1; ``tests/review.test`` review-17 and review-17b, both listed misses since the deck of finding 25 (the point no longer misses with the fewest points), so no test reaches the halving
   * - 25
     - The pair deck put an output at its starting rail with one preset or clear pulse. ICGx2's GCLK must be high before CLK falls with ENA and SE low, which only the gate's latch holding a 1 from before the enable dropped gives; no pulse of any input does it, so the deck could not be written.
     - high
     - Setting steps: a pulse where one does it, else a clock edge or an open latch storing the value, then the data and last the clock to the state's levels, each step with its own hold.
     - ``tests/define.test`` icg-1, icg-2, setting-1; ``tests/deck.test`` async-deck-1 to async-deck-3; ``tests/review.test`` review-16 and review-19
   * - 26
     - Leakage from the supply current of a transient: DFFHQNx1 at tt_0p70v_25c with CLK low, D high and QN low draws 236% more than its operating point 2 ns after its last step, 61% more at 8 ns and 20% more at 20 ns, because the stack nodes between off devices settle over tens of nanoseconds; the rule of 1% over 100 ps already holds near 7 ns. A hold of 100 ns per state made some held states of DFFHQNx1 take ten minutes at a step of tens of femtoseconds.
     - high
     - Each state is entered in a run of its own, and its leakage is the operating point next to the entered state's node voltages; a 300 ps run from that point shows the state settled.
     - ``reports/leakage_tail.md`` (``bench/leakage_tail.tcl``); ``tests/leakage.test`` leakage-9
   * - 27
     - With node sets alone, ngspice's gmin stepping drops them: DFFHQNx1's state with CLK high, D low and QN high came out of the operating point with QN at 0.1 uV, the other stored value, at tt_0p70v_25c.
     - high
     - The settled run takes no gmin steps, and an output off its state's rail by more than 10% of VDD at either end of the run is an error (MERCS-0549).
     - ``tests/leakage.test`` leakage-6; the output check in every leakage run
   * - 28
     - At ff_0p77v_0c the operating point of DFFHQNx1's state with CLK and D low and QN high was singular at nodes that only capacitors reach (``xdut.n_4_25``, ``xdut.n_8_12``), and source stepping failed, so the cell's leakage was left out there.
     - medium
     - A shunt of 1e15 ohm on every node (``rshunt``); it moves that state's current by some 0.1 pA, and 1e14 ohm by 1.2 pA more.
     - the leakage runs of the CI sample at ff_0p77v_0c
   * - 29
     - The run from the operating point leaves it at once: in the state of finding 26 its last 100 ps draw 0.2438 nA against 0.2773 nA at the operating point (12% less), while the long transient crosses the operating point's value near 60 ns and is 5% below it at 100 ns. In the CI sample at tt_0p70v_25c DFFHQNx1's state with CLK high, D low and QN high draws 67% more after 300 ps, ICGx2's worst state 29% more; at the hot corners every state agrees within 1.1%.
     - medium
     - The written leakage is the operating point's, the DC quantity that Liberty names and that ``signoff`` simulates; the run shows only that the state holds. The difference stays open.
     - ``reports/leakage_tail.md``; ``plan:leakage-op``
   * - 30
     - DHLx1's held states with CLK low carry charge noise of 1 to 4% between windows of 100 ps at reltol 1e-3, past the settling rule. At reltol 1e-4 the noise falls to 0.2% in the state measured at tt_0p70v_25c, but the operating points of 9 of the 26 states of DFFHQNx1, ICGx2 and DHLx1 at tt_0p70v_25c, and 14 of 26 at ff_0p77v_0c, then fail to converge.
     - medium
     - No tolerance is eased: DHLx1's leakage is left out at the corners where a state misses, and each stands on ``signoff/pending`` with its first failure.
     - ``signoff/pending`` rows ``leakage:DHLx1_ASAP7_75t_R/...``
   * - 31
     - mercsnum registered its commands under a relative namespace, so that loaded from inside ``mercs::device`` they landed in ``mercs::device::mercsnum``.
     - low
     - The commands are registered under ``::mercsnum``.
     - ``tests/mercsnum.test``; ``tests/device.test``
   * - 32
     - The playback's law carried no current past its rail: DFFHQNx1's fall at tt_0p70v_25c, 40 ps and 0.72 fF overshot to 0.757 V against the transistors' 0.718 V, and the outputs lay 8.7% of VDD apart.
     - medium
     - Past its rail a side of the law conducts with source and drain exchanged, as the symmetric device does.
     - ``tests/playback.test`` deck-3
   * - 33
     - DFFHQNx2's stage has two gate nets a side. An initial condition on the behavioural node at their mean, or on a gate net that only its source reaches, made ngspice's KLU stop the run "out of memory"; a coupling capacitor to that mean node stopped it with "timestep too small".
     - medium
     - Only the outputs take initial conditions, and the coupling to the gate node is split evenly over its gate nets.
     - ``tests/playback.test`` deck-2 and deck-4; the VGS1 score runs of ``chars/device.tcl``
   * - 34
     - gnuplot stops on a segmentation fault at start-up when HOME is empty, as it is in CI, so ``report_device`` failed there.
     - low
     - gnuplot runs with a home of its own under ``build/``.
     - ``tests/device.test`` report-1 in CI
   * - 35
     - The playback misses the specification's bounds in every class at every corner of the release (121 classes). At tt_0p70v_25c DFFHQNx1's CLK to QN keeps 21 of 49 points within them on each edge: where the current's top is broad, as in the rise at 320 ps and 2.88 fF, the peak's time moves by 5 ps and the voltage at the peak by 12% of VDD; ICGx2's fall at 320 ps and 0.72 fF is 13% high in current.
     - high
     - The bounds stay. Each class stands on ``signoff/pending`` with its worst errors and is left out of the device reports.
     - ``reports/device_*.txt``; the ``playback:`` rows of ``signoff/pending``
   * - 36
     - The peak's time as the middle of the interval at 99% of the peak: the transistor copy's interval spans 5.05 to 7.10 ps and 17.8 to 21.6% of VDD at the worst points, the law copy's 0.79 to 3.73 ps. DFFHQNx1's two output waveforms, with the law continued below VGS1, never lie more than 0.63% (fall) and 1.40% (rise) of VDD apart and their 50% crossings within 0.3 ps, yet the figure reported -8.4% and +12.5% of VDD.
     - high
     - The time of a peak is the vertex of the least-squares parabola through the current resampled onto a uniform grid of at most 0.25 ps over the span at 90% of the peak or more, in the playback and in every later comparison with a simulated or CCS current; the 99% width is printed as the top's flatness, and the playback also compares the output's 50% crossing against the time bound.
     - ``tests/peak.test`` peak-1 to peak-20; ``tests/playback.test`` compare-1 to compare-10; the playback of every table point of the release at the five corners (``reports/device_*.txt``)
   * - 37
     - DFFHQNx3's falling QN peaks with the stage's nmos gate at 0.40 to 0.43 V, under VGS1 = 0.45 V, where the law is cut off near Vt0: playback current +13.8%, output gap 14.2% of VDD, 50% crossing 4.0 ps late. A lower VGS1 (0.40 V) instead fails the bias-midpoint gate (5.46%).
     - high
     - IDsat and VDsat are continued below VGS1 as exponentials in VGS - VGS1 that meet the law there in value and slope, with one curvature each fitted to the sweeps below VGS1 by the same Gauss-Newton code and residual; the law above VGS1 and its midpoint gate are unchanged, and VGS1 is scored again with the continuation on the worst of the three figures over their bounds. The study measured +4.1% and 1.5 ps with it.
     - ``tests/mercsnum.test`` continued-1 to continued-6 and below-1 to below-12; ``tests/device.test`` continuation-1 to continuation-5 and midpoint-4; ``tests/playback.test`` deck-3 and bias-1 (copy B below VGS1 against the continued law by hand); the release playback
   * - 38
     - An on-state Cgd (17.3 aF a fin for nmos and 17.9 for pmos, averaged over bias, against 11.28 off) or added drain capacitance in the law's copy moves the playback current by 1 to 3 points and widens the output gap (DFFHQNx1's fall from 15.7 to 25.3% of VDD).
     - low
     - None: the constant off-state Cgd of Section 3.6 stays.
     - ``tests/device.test`` run-4 (Cgd against its integrated current and the model card); ``tests/playback.test`` deck-2 (C_M per gate net)
   * - 39
     - Whether the transistor copy of one device a side at the mean of the gate nets is a fair reference: against the full cell's own recorded load current it is within 0.62% in current, 0.92 ps and 0.85% of VDD at every point of the four studied classes.
     - none
     - None needed for those classes. Where a side's devices sit on gate nets of their own (DFFHQNx2, DFFHQNx3, ICGx2), each copy now holds one device per gate net driven by its own recorded net, so the mean is no longer taken.
     - ``tests/stage.test`` kit-5, kit-6, groups-1 and groups-2; ``tests/playback.test`` deck-1 and real-1 (copy A against the cell's own peak)
   * - 40
     - The vertex on the raw samples: at DFFHQNx1's fall at 5 ps and 46.08 fF the span at 90% is 144 ps wide, the run holds 34 samples there and the CCS vector 5, and the two vertices lie 11.2 ps apart against a 6.7 ps bound, with 3.4% of VDD of voltage error from the sampling alone.
     - high
     - The current is resampled onto the uniform grid before the fit; resampled, no point of that column differs by more than 2.7 ps.
     - ``tests/peak.test`` peak-4 (one waveform densely and at a CCS vector's few points, vertices within 1 ps)
   * - 41
     - With findings 36 and 37 in place, 506 of the release's 5929 playback points still miss a bound. At 348 of them every figure that misses moved more than the two waveforms it compares ever differ: the peak's time further than the two load currents are ever apart in time, or the voltage at the peak further than the two outputs ever differ. At DHLx1's D to Q fall at ss_0p63v_100c, 5 ps and 46.08 fF the peak times lie 52.6 ps apart while the currents' flanks lie within 8.8 ps and the outputs within 0.63% of VDD and 4.8 ps, and the voltage at the peak differs by 11.0% of VDD. Where the top of the current is broad, or the law's top is sharper than the transistors', the time of the largest current is not fixed by the waveform to within the bound.
     - high
     - Open. The bounds stay, and every class with a missed point stays on ``signoff/pending`` with its worst figures. A time and voltage measure that follows the waveforms' own difference (for example the voltage of both copies at the transistors' peak time) needs a decision on the plan, because the predictions of Chapter 4 are compared by the same definition.
     - ``reports/playback_conditioning.md`` (``bench/playback_conditioning.tcl`` on the release playback); ``plan:playback-measure``
   * - 42
     - The fitted thresholds add up past VDD at tt_0p70v_25c (Vt0 0.351 V nmos and 0.366 V pmos at 3 fins) and at both ss corners, so the short-circuit device of Chapter 4 is off before the driver turns on, a case the thesis' text does not cover: Section 4.2.1's conductance is zero and steps 1 to 3 of Section 4.2.2 have no interval.
     - medium
     - The limit of (4.5) for a vanishing conductance is taken (the Miller ramp alone up to t_n), and the stage continues as the fast case from t_n; the model then carries no short-circuit current at those corners, which the cut-off step of the error budget will show.
     - ``tests/predict.test`` predict-7 (the case by hand); ``doc/method.md``, Peak predictions
   * - 43
     - No rule for the equivalent ramp brings the input reduction within the bounds on DFFHQNx2: the best, the 50 to 90% slope through the 50% crossing, scores 3.7 to 4.8 times the bounds over the five corners (up to 24% in current), the 10 to 90% ramp 9.0 to 11.7, and the ramp through the level at the predicted peak 12.2 to 14.1, with no ramp at all at the 46.08 fF points, where the peak lies at the end of every ramp it tries.
     - high
     - Open. The best rule is used, every prediction class stays on ``signoff/pending`` by name with its worst figures (none of the release's 121 meets the bounds against CCS), and the bounds stay.
     - ``reports/equivalent_ramp.md`` (``bench/equivalent_ramp.tcl``); ``reports/predictions_ccs.md``; the ``prediction:`` rows of ``signoff/pending``
   * - 44
     - Step 2 of Section 4.2.2 has no solution where the short-circuit current at the estimate of step 1 exceeds the driving current: at ff_0p77v_125c, 21 points of DFFHQNx3 at its fastest slews, and in a hand case at 200 ps, 0.2 fF.
     - medium
     - The point is an error for its class (MERCS-1127), never given a default, and its class stays on ``signoff/pending`` with the count of failed predictions.
     - ``tests/predict.test`` predict-39; the DFFHQNx3 ``prediction:`` rows at ff_0p77v_125c
   * - 45
     - The error budget's peak measure has no figure at 199 to 374 of each corner's 1196 to 1300 points: where a stage driven by the equivalent ramp tops out at the ramp's end, the least-squares parabola over the 90% span puts its vertex outside the span (MERCS-0519), at the heavier loads.
     - medium
     - Open. Those points carry no budget and are counted as failed in the report; the measure stays the plan's, and ``plan:budget-peak-measure`` holds the decision.
     - ``reports/predictions.md`` (the failed count of every corner's budget); ``tests/budget.test``
   * - 46
     - Against ngspice at three unseen points per class, no class of the release meets the bounds; the budget puts the largest share of the error in the input reduction (median current step +3.7 to +22.3% by class at tt_0p70v_25c), ahead of the device model, the cut-off and the current model.
     - high
     - Open. Every class stands on ``signoff/pending`` as ``unseen:`` with its worst figures, and the bounds stay.
     - ``reports/predictions.md``; ``tests/unseen.test``; ``tests/budget.test``
   * - 47
     - The extraction joins nets with 1e-05 ohm resistors (three in each cell, four in SDFHx1), whose current near VDD a double resolves to about 11 pA, a tenth of a cold corner's leakage: the operating point failed at ff_0p77v_0c, did not balance its own currents at tt_0p70v_25c (-26.9 pA of 298 pA), and SDFHx1's runs took 16 fs steps and stopped at their point limit, so 12 cell corners had no leakage, and DFFHQNx1's written cell leakage at tt_0p70v_25c was 178.2 pW against 168.7 pW after the repair (figures from probe runs of the release's leakage decks and from the two releases).
     - high
     - The leakage decks raise every resistor below 1e-2 ohm to 1e-2 ohm; the operating point is written only where its currents balance within 2%, the run from it holds within 1% and conserves charge within 5%, and the entered state's gate nets hold their rails.
     - ``tests/leakage.test`` leakage-4 to leakage-6b and leakage-9; the release of ``make lib`` with leakage at every cell and corner
   * - 48
     - After source stepping, ngspice's transient from the operating point does not conserve charge: DFFHQNx1 at tt_0p70v_25c with CLK high, D low and QN high drew 210 pA at the operating point and 350 pA in the run, with no node moving by more than 27 uV (a probe run of the release's deck), which was the 67% departure of ``plan:leakage-op``.
     - high
     - A state whose operating point needed source or gmin stepping or a transient runs again with node sets from that point and must solve directly (MERCS-0550); the net charge rule catches a run that does not conserve charge. The second method, 10 us from the entry at an abstol of 1e-15 A, agrees within 0.55% for one state of each cell.
     - ``tests/leakage.test`` leakage-5c, leakage-6c and leakage-6d; ``reports/leakage_tail.md``
   * - 49
     - A failed pair deck left out both edges' arcs, its partner's and a helper's among them, where only one edge failed.
     - medium
     - Each edge of a pair deck is measured on its own; a failed edge leaves out its own arc only, and a helper edge nothing.
     - ``tests/pool.test`` points-6, points-7 and pairs-fail-1 to pairs-fail-5
   * - 50
     - DLLx1, a latch open on CLK low, stopped with MERCS-0711 on its CLK to Q falling edge, because the states of every edge arc held the clock low, where that latch is open; and a library written without the arc made OpenSTA warn that it found no latch enable.
     - high
     - The states of a falling-edge arc hold the related pin high before the edge. A latch whose enable arcs are all left out at a corner is left out whole there and listed as ``cell:``.
     - ``tests/latch_low.test`` latch-low-1 to latch-low-4 (latch-low-3 against a deck written by hand)
   * - 51
     - A point of the table deck spent 411 of its 1003 timepoints on power-up and state setting, and ran both measured edges with the clock's return and the data change between them; one clocked deck cost 2.26 times ``signoff``'s own arcs deck a point (``bench/cost.tcl`` at commit 460d47d).
     - medium
     - A state run sets the state once a deck and writes the node voltages before each measured edge (``wrnodev``); each edge runs on a circuit of its own from its state (``.ic`` without ``uic``), whose sources, grids and load are rewritten by ``alter``; the output grid has 29 corners and the maximum step outside it is 40 ps. The power-up deck stays as ``mercs::deck::start power_up``, the reference.
     - ``tests/saved_state.test`` saved-state-1 to saved-state-4 (both decks at ff_0p77v_0c and ss_0p63v_100c within 0.2%); ``tests/deck.test`` clocked-1, split-1, split-2, shift-1, alter-1, sources-at-1 and edge-grids-1; ``tests/pool.test`` points-8; ``tests/bench.test``; ``reports/bench.md``; ``reports/convergence.md``
   * - 52
     - The written CCS vector's charge moved by 0.33% when every step was halved (ff_0p77v_0c, 5 ps, 0.72 fF), because the fewest points carried up to 0.98% more or less charge than all the samples they were chosen from (1324 of the CI sample's 1960 vectors lay more than 0.05% off).
     - medium
     - Where the kept points' charge lies more than 0.05% from that of every sample in the window, the interpolation tolerance is halved and the points chosen again, at most eight times, and a vector that still misses is an error (MERCS-0815). Vectors hold a median of 32 points in place of 18.
     - ``tests/ccs.test`` ccs-sample-1 to ccs-sample-5; ``reports/convergence.md``
   * - 53
     - Delays keep moving long after the last input before a measured edge. With every hold and settling time of the state run at 1 us in place of the deck's 1 ns and 300 ps, DHLx1's D to Q rise with CLK high at tt_0p70v_25c, 20 ps and 0.72 fF is 1.25% later and DFFHQNx1's CLK to QN fall at 40 ps and 0.72 fF 0.60% earlier, and the flop's fall is still moving there (``reports/settling.md``). The power-up deck held four spans of the point, at least 100 ps, and settled the data 300 ps.
     - medium
     - Open. The state the tables should describe (a settling time, or the operating point) is not chosen; ``plan:settling`` holds it. Doubling every hold and settling time moves DFFHQNx1's figures by 0.14% at most (``reports/convergence.md``), and DHLx1's D to Q rise by 0.32%.
     - ``reports/settling.md``; ``reports/convergence.md``
   * - 54
     - DFFASRHQNx1's RESETN preset at ff_0p77v_125c: the table without ``when``, in the state of largest mean delay, lay up to 11.7 ps under CLK high's.
     - high
     - Taken point by point from the slowest group.
     - ``tests/sides.test``; ``chars/when_tables.tcl``
