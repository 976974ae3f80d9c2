Design review
=============

The plan of Otdrift was read by three reviewers before any code existed, and their findings were fixed in the plan. This page keeps the same findings in the project's terms, with the test or run that covers each today, or the row of signoff/pending that says it is not covered yet. Later changes to the method get a review of their own, and their findings are added below. Each figure names the run or the calculation that made it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Yosys and ABC can't map a design onto a library with no inverter ("ABC failed").
     - serious
     - sky130_fd_sc_hd__inv_1 is in the cell set.
     - inv_1 is built in every library (otdrift/cells.py), and ``otdrift map`` maps a design onto each written library in CI. tests/test_mapping.py holds a library without an inverter, onto which the mapping fails.
   * - 2
     - The nFET fault at the default profile moves the NAND2 rise delay by 3.0 ps (76.6 against 79.6 ps in the plan reviewers' scratch ngspice run of the kit's nand2_1), inside the 4 ps tolerance, so it escapes.
     - serious
     - Faults 1 and 2 are judged on the built gate sources against a hand list, and every delay check of a fault runs at a fault profile where the faulty delay moves by more than twice max(5%, 2 ps).
     - The three [[fault]] entries of signoff/otdrift.toml and tests/test_ageing_faults.py, at a fault profile of 1000 years where each fault moves the delay by 3.1 to 5.4 times the tolerance (rows 32 to 36).
   * - 3
     - ebufn_1 disable delay: a resistor that holds Z near the rail makes Z take 8.2 ns to move (the plan reviewers' RC calculation with 1 MΩ and 78 fF), against the 30 to 36 ps of the kit's ebufn_1 tables.
     - serious
     - Disable delay is Otdrift's own definition, with Z held by an ideal source and the delay taken until the current through Z falls to 10% of its enabled value, checked at one point by a second method.
     - Not built: ``cells:sky130_fd_sc_hd__ebufn_1``.
   * - 4
     - OpenSTA adds Z's own capacitance to the net, so a table indexed by external load alone is read too far out (126 against 91 ps at the smallest load, read by the plan reviewers from the kit's ebufn_1 tables).
     - serious
     - The three-state index includes the measured Z capacitance, and one report_net in OpenSTA confirms it.
     - Not built: ``cells:sky130_fd_sc_hd__ebufn_1``.
   * - 5
     - An overdrive of |VGS − Vth0| gives 0.86 V of shift in 10 years (the plan reviewers' hand calculation with VGS = 1.8 V and Vth0 = −0.9 V), and a stress supply of 0 V gives more shift than 1.8 V.
     - serious
     - Vov = V_stress − |Vth0| at the stress temperature, zero shift at or below zero overdrive, one worked value in models/bti.toml.
     - tests/test_bti_model.py (the shift 1 mV above, at and 1 mV below zero overdrive, and the worked value by hand).
   * - 6
     - The linear duty rule was cited to a slide that gives only the 50% point.
     - serious
     - Only k(0.5) = 0.5 is cited, the rest is the project's assumption, and the datasheet shows the plateau rule beside it.
     - models/bti.toml and tests/test_bti_model.py (the duty rule's source names only the 50% point). The datasheet is not built: ``plan:datasheet``.
   * - 7
     - Each fault trial remade the whole aged corner, 32 minutes on 2 cores (the plan reviewers' arithmetic from the plan's 1,275 core-seconds a corner).
     - serious
     - A fault's build remakes only the reference cell's aged netlist and the point its test reads.
     - tests/test_ageing_faults.py remakes nand2_1's aged netlist and one point in three model loads, and the faults check of signoff's run in CI (rows 32 to 36).
   * - 8
     - Probing every interval and a 15-point cap would cost 54 minutes a corner on 2 cores (the plan reviewers' arithmetic from the plan's 0.03 s a transient).
     - serious
     - Centres of grid cells only, with ceilings on insertions and refinement runs. A table that still misses is left out and listed.
     - tests/test_grid.py (the 2.5% rule just inside and just past, and a table that hits each ceiling and comes back failed), tests/test_liberty.py (a failed table leaves its cell out and names it), and the build time and refinement count that .ci/run prints. The ceilings were changed after the first build; see the review of the refinement change below.
   * - 9
     - A step of 1% of a 10 ps ramp makes a latch search take 50,000 steps, and a worker that keeps every plot grows to 4.5 GB (the plan reviewers' arithmetic).
     - serious
     - The step is a tenth of the faster of the input ramp and the output transition, one rerun at half the step checks the worst point, and plots are destroyed after measuring.
     - The half-step rerun in every cell build (otdrift/characterise/run.py, which stops the build on a move over 0.5%), tests/test_run_helpers.py for the move rule, and tests/test_measure.py for the window rule.
   * - 10
     - The kit draws mismatch only when a netlist is parsed, so an A_VT Monte Carlo by ``alter`` gives one sample per model load (10.5 s a load in the plan reviewers' scratch run).
     - serious
     - 200 instances of each size in one tt_mm deck, one load and one operating point.
     - Not built: ``plan:spread``.
   * - 11
     - A developer can't afford two full CI runs in one issue.
     - moderate
     - ``otdrift build --cell NAME --corner NAME`` and ``signoff run --only``.
     - README.md, section Developer notes.

Second review of the plan
-------------------------

These cases were found by reading the plan, before the parts they concern were built. Each held for the plan. The rule that answers each is written in doc/method.rst, in the section of its part or, while the part is not built, in Rules for parts not built yet, where it stands in signoff/pending until its part is built and a test covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 44 22 30

   * - #
     - Case
     - Rule
     - Covered by
   * - 1
     - Setup and pulse width found by bisection on the stored level alone end next to the metastable point, where D to Q is far slower than its table, and STA would pass such a D.
     - A trial passes only if the level is stored and the D to Q or GATE to Q delay is within 10% of its value at ample margin.
     - otdrift.characterise.run.CellRun.search, and tests/test_latch.py, whose setup of D rising at 10 ps is 145.679 ps with the rule and 141.764 ps on the stored level alone, where D to Q takes 297.82 against 215.76 ps.
   * - 2
     - Fresh and aged grids refined apart can make the aged table read 0.4% faster than the fresh one at a grid-cell centre.
     - Fresh and aged tables of an arc share one max_capacitance and every inserted row and column.
     - tests/test_aged_pair.py (rows that one state needs go into both, in both orders) and otdrift.characterise.run.characterise, which refines both states together.
   * - 3
     - A pass pFET whose gate is low while it carries a 0 is counted as stressed, which doubles its duty.
     - A state is stress only when the gate is low and the source or drain is near VPWR.
     - tests/test_stress.py (the series stack of tests/cases/nor2_case.sp, whose lower pFET carries a 0 with A high).
   * - 4
     - The Monte Carlo gives nFETs no mismatch, so falling edges show almost no spread.
     - nFET A_VT is measured too, and each nFET gets a zero-mean gate source with its time-zero sigma.
     - Not built: ``review:nfet-spread``.

Review of the refinement change
-------------------------------

The first build showed that the plan's refinement ceilings can't pass inv_1 (see doc/method.rst, section Grid and refinement), so the ceilings and the miss rule were changed. One reviewer with no part in the change was given the requirements, the plan and the change, and worked cases against it with scratch builds of the project's cells at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, of kit netlists standing in for the cells not built yet, and of inv_1 with a 30 mV gate source standing in for the aged corner. The reviewer's two serious findings were fixed before this release. The figures in this table come from those scratch builds, run on 2026-12-19, except the transient counts and minutes of case 1, which are arithmetic on the catalogue's ceilings and the measured cost of a transient.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The raised ceilings (600 runs an arc for every arc) no longer bound CI. Over the nine planned cells and their side states the worst case is 12,330 transients a corner, 37 minutes of build on 2 cores at the measured costs, and more where the added points are slow ones.
     - serious
     - Each cell carries its own ceiling in the catalogue, set from measured need: 600 points an arc for single-stage cells and 150 for two-stage cells. A point costs one transient for each side state, and the catalogue's worst case is held to a corner ceiling of 6,000 transients.
     - tests/test_run_helpers.py (test_catalogue_fits_the_corner_ceiling, test_worst_case_counts_side_states). The ceiling must be revisited as cells are added.
   * - 2
     - The step was taken from the fastest transition seen at the same load, whatever the slew, so inv_1 at 1.5 ns and 0.5 fF ran at a 0.45 ps step where the rule gives 11.85 ps (1.15 s against 0.05 s a transient). The same history made values depend on run order: nand2_1 B moved by up to 0.025 ps when its arcs ran in the other order.
     - serious
     - Steps and windows sit on ladders, and a point is kept only when the rungs that its own transitions call for are the ones it ran with, so a point's settings follow from the point alone. The guess comes from the nearest point in slew and load. A second half-step rerun runs at the point with the largest step.
     - tests/test_run_helpers.py (test_point_settings_do_not_depend_on_history, test_step_on_a_rung_boundary_keeps_the_finer_step, test_largest_step_point_in_both_orders) and tests/test_measure.py (test_point_does_not_depend_on_history, in ngspice). The build of 2026-12-19 took 50 s instead of 75 s on 8 cores.
   * - 3
     - With fresh and aged refined apart, the aged inv_1 cell_fall came out faster than the fresh one at 92% of points (up to 5 ps), and rise_transition up to 1.48% faster at a shared grid point. This is mostly physics: a weaker pFET lowers the switching threshold. The grid alone caused no cell_rise inversion at this shift.
     - moderate
     - The fresh and aged tables of an arc share one grid, as the second review of the plan asks. A check that aged is not faster applies only to edges the pFETs drive, and the datasheet states the fall-delay gain.
     - The shared grid (tests/test_aged_pair.py) and the check of the edges that the pFETs drive, which fails a build job (tests/test_aged_pair.py, just past the limit and in both orders). The datasheet is not built: ``plan:datasheet``.
   * - 4
     - At ff_n40C_1v95 inv_1 used 10 of its 12 load insertions, and a library that loses inv_1 can't be mapped by Yosys.
     - moderate
     - inv_1 is essential: a build that would leave it out fails. inv_1 and nand2_1 stay in the sample of the later corners.
     - tests/test_build.py (test_losing_the_inverter_fails_the_build). The later corners are not built: ``plan:corners-ss-ff``.

The reviewer also worked these cases and found no fault: signoff's between point is the arithmetic centre of a grid cell, which is what refinement tests, so the 2.5% or 1 ps rule is half of signoff's 5% or 2 ps at every value; every table converged within the ceilings at three corners; max(|delay|, transition) is a sound base for the half-step move of a negative delay (0.003% at −62.8 ps); repeated builds were bit-identical; and Yosys and ABC read and mapped the library with its 12 by 14 to 14 by 16 tables.

Review of the landed code
-------------------------

The first three cells were read and run in clean clones after they landed: the tests, the build, patched copies, bad inputs and scratch decks. A random draw of 96 off-grid points over the 16 tables of inv_1, buf_1 and nand2_1 stayed within a third of max(5%, 2 ps). These findings were fixed, and each is now covered as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A cell netlist with an unknown model or ``w=abc``, a .subckt line without VPB, a line ending in ``(( =``, a libngspice that can't be loaded, and SIGINT or SIGTERM during a build each rewrote the library without a cell, lost saved results or left workers running.
     - serious
     - A build writes no library and moves no result into place unless every job passed. The leader checks the netlists and loads libngspice before any worker starts, ngspice's own error lines reach the message, and a signal ends every worker.
     - tests/test_build_failures.py, one test for each case, each checking that the library and every saved result keep their checksums, and that no worker is left after a signal. All nine failed on the code before the fix.
   * - 13
     - max_capacitance from the faster edge, rise_power swapped with fall_power, ``capacitance`` as rise_capacitance, swapped rise and fall capacitance, and a transition multiplied by the derate all passed every test (trials on patched copies). pytest.approx also let any femtofarad or femtojoule pass, because its default absolute tolerance is 1e-12.
     - serious
     - Hand cases with unequal edges in both orders, a Liberty test with a different value at every point and edge, and a header with a derate of 0.5 and unequal thresholds. Every comparison of a physical value now sets its absolute tolerance.
     - tests/test_edges.py, tests/test_liberty.py and tests/test_thresholds.py. Each named patch was applied to a copy, and at least one of these tests failed on each.
   * - 14
     - The open-list reader refused only keys that begin with ``timed:``, and the not-built timed-path gate stood on the list as plan:timed-paths.
     - serious
     - The timed-path gate runs in CI (``otdrift paths``), and the reader refuses an accuracy check named anywhere in a key.
     - tests/test_paths.py, tests/test_pending.py (keys refused and passed in both directions), and the path table that .ci/run prints.
   * - 15
     - nand2_1's node between the series nFETs was still charging when an energy window closed. A scratch deck at 122.5 ps and 8.41 fF found 0.121 fC outside the window.
     - moderate
     - A tail run at every point measures what the supply delivers until its current is back at the leakage.
     - tests/test_measure.py (test_energy_with_its_tail on a 10 ns node, test_tail_run_restores_the_options). The build of 2026-12-19 added 0.345 fJ (4.4% of the written value) to B to Y's rise_power at that point.
   * - 16
     - Pin capacitance by the charge over a whole settled edge gives equal rise and fall values by construction.
     - moderate
     - The charge while the input moves is written, and the whole edge is kept as the second method.
     - tests/test_edges.py (25 fF and 15 fF while moving, 25 fF over the whole edge) and doc/method.rst, section Pin capacitance.


Review of the repairs and the path gate
---------------------------------------

One reviewer with no part in the repairs and the timed-path gate was given their requirements, the plan and the user guide's sections on them, and worked cases against them in a copy of the project on 2026-12-19: scratch builds, patched netlists, signals to the build, and tail runs at finer settings. Every figure below comes from those runs unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A misspelt or missing MOSFET size passed the netlist check and loaded with no message, so the kit's default of 1 µm would have been characterised. ``wx=0.65`` on inv_1's nFET moved v(Y) at A=1 from 4.643 nV to 2.683 nV.
     - serious
     - A sky130_fd_pr MOSFET takes only the kit's parameter names and must have w and l.
     - tests/test_build_failures.py (``wx=0.65`` and a missing w, each stopping before any worker with the checksums kept) and tests/test_cells.py.
   * - 18
     - A signal that came while the leader moved the results and libraries into place was taken after the move, and the build said that no library had been written although it had.
     - moderate
     - The leader takes a signal that came during the move and says that the build was stopped after writing.
     - tests/test_build_failures.py (test_signal_during_install_is_reported_after_it).
   * - 19
     - The tail run missed most of the tail at the largest load: 0.0070 fJ on inv_1 A to Y at 10 ps and 142.4 fF against 0.0648 fJ at the delay run's settings over a 100 ns hold, and 0.3153 fJ on nand2_1 B to Y at 122.5 ps and 8.41 fF against 0.3423 fJ at a 25 ns longest step.
     - moderate
     - reltol 1e-6, chgtol 1e-17 and abstol 1e-14 in the tail run, whose cost stayed at about 0.1 s a point. Scratch runs after the fix gave 0.0626 fJ and 0.3451 fJ at those points, and 0.0961 fJ against 0.0968 fJ on inv_1 at 10 ps and 21.65 fF.
     - The figures in doc/method.rst, section Internal energy. No test holds the tail run against a finer run at every cell's extreme points, so ``review:tail-accuracy`` stands in signoff/pending.
   * - 20
     - The open-list reader passed joined and plural forms of an accuracy check (plan:timedpaths, plan:kit-medians, plan:io-macro-timing, plan:offgrid-points).
     - moderate
     - The reader looks for stems in the key with its separators taken out.
     - tests/test_pending.py.
   * - 21
     - The netlist check refused legal ngspice lines: ``w = 0.65``, which the kit's own models use, and an inline ``$`` comment.
     - moderate
     - A name = value pair is joined before the check, and an inline ``$`` comment is dropped like a ``;`` one.
     - tests/test_cells.py (test_legal_netlists_pass).

These cases held in the review: the tail run's settings are undone, so nand2_1 B to Y gave the same delays and energies to the last digit before and after a tail run; the 1 ms hold was quiet at every point tried; ``w=abc``, an unknown model, a missing bulk node, an extra node, a second ``w`` and ``l=0.15u`` each stopped the build with ngspice's own line and the checksums kept; SIGTERM after 20 s of a build on 2 workers exited 143 with one line and no worker after 1.5 s; and ``otdrift map`` failed on a copied library whose nand2_1 function was changed to ``(A&B)``. The reviewer read the timed-path code without running it, and found no path that is left out of the comparison. The key ``plan:sta-against-ngspice`` still passes the reader, because no stem of it is a word that can be searched alone without refusing common keys.

Review of the driver chain
--------------------------

One reviewer with no part in the driver chain was given its requirements, the plan and the user guide's sections on it, and worked cases against it in a copy of the project at commit 96b2685 on 2026-12-19: one-cell builds of buf_8, buf_2, inv_1 and nand2_1, a rerun of every grid point at half the step, scratch runs at the step where ngspice stops, and patched copies against the fast tests. Every figure below comes from those runs. None of the findings changed a written value.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A point that ngspice stopped and that ran one rung finer kept the step it had asked for, so its half-step rerun compared 0.566 ps with 0.4 ps instead of with 0.283 ps. At buf_8, 122.4745 ps and 0.5 fF the check then moved 0.041%, against 0.165% at 122.47 ps, which runs through.
     - moderate
     - A point keeps the step that ran, and its half-step rerun halves that step. The path check halves the step that ran too and prints its finer runs.
     - tests/test_run_helpers.py (test_half_step_rerun_halves_the_step_that_ran) and tests/test_spice_tran.py.
   * - 23
     - No test covered which points the build reruns at half the step. Taking the least-delay point or the largest-step point out of the list passed every fast test.
     - moderate
     - The list is gone, because every point is rerun (row 24).
     - tests/test_run_helpers.py (a moved point found at each of four points, the larger of two moves in both orders, a move just past 0.5% naming its point, a failed table passed over).
   * - 24
     - The three points that the build reran at half the step were not the worst. Rerunning every grid point gave 0.396% on buf_8 (650.7 ps, 6.578 fF), 0.372% on buf_2, 0.342% on inv_1 and 0.383% on nand2_1, against at most 0.229% at the chosen points. nand2_1 B to Y was never rerun.
     - moderate
     - Every point of every table is rerun at half the step. The catalogue's ceilings were lowered from measured need (nand2_1 to 400, the buffers to 100), and the worst case counts a table as at most its base grid and its ceiling, so that the six cells stay under 6,000 transients a corner (5,753).
     - The half-step rerun in every build, which logs each arc's largest move. In the CI run of commit e9f6e82 the largest was 0.403% (buf_4, 1075 ps, 54.51 fF, fall transition).
   * - 25
     - The live test required ngspice to stop at both points. Whether it stops depends on the last digits of the times, so another ngspice build would fail the test with nothing wrong in Otdrift.
     - moderate
     - The live test requires only that the point settles and that any finer run names its point. The stub tests hold the rerun rule, and each cell's result names the ngspice release.
     - tests/test_driver_chain.py and tests/test_spice_tran.py.

The reviewer also reported these smaller points, which were fixed: FINER_TRIES of 3 passed every test (a test now holds it at 2), the corner line of a one-cell build read as the whole corner's worst case (it now names the cells built), a stopped run was not counted as a transient, and ``make samples`` copied whatever build/lib held (it now builds every cell first). Two were not changed: a failed build prints neither the counts nor the build time, and a cell that fails after a finer run does not log that run, because the run list is written only with the cell's result.

These cases held in the review: inv_1, buf_2 and buf_8 rebuilt to the last digit of the committed sample, with the same grids and max_capacitance; no finer run was needed in the real builds of buf_8, buf_2, inv_1 and nand2_1; 13 planted faults were each caught by the fast tests (among them the last finer try off by one, the longest step not made finer, ``max`` for ``min`` in the least-delay pick, which row 24 has since removed, failed jobs in the corner counts, the refinement budget off by one, and the max_capacitance limit and tries); signoff's rebuilt check reports an inserted row as a difference, because the template name and the index length change (read in signoff's source, not run); and the driver chain's taper of 3.1, its pin capacitances and its max_capacitance lie near the kit's cells of the same names (buf_2 284.6 fF against 315.9 fF, buf_4 569.1 fF against 561.2 fF).

Review of the tri-state buffer and the mux
------------------------------------------

The tri-state buffer and the mux changed the plan in three places: the corner ceiling went from 6,000 to 10,000 transients, three-state outputs got a force and their own definitions of Z's capacitance and of the disable delay, and the mux's arcs each carry a ``when``. One reviewer with no part in the change was given the issue, the plan and the user guide's sections on it, and worked cases against it in a copy of the project at commit 2bd6144 on 2026-12-20: one-cell builds of ebufn_1 and mux2_1, scratch runs through the bench, OpenSTA's report_dcalc on the built library, and patched copies against the fast tests. Every figure below comes from those runs, except where a row says that it was read.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - An inner node was still moving when the second edge of a run started. In ebufn_1 A to Z the node between the nFETs stood at 1.064 V against 1.409 V at its operating point, and cell_fall at 10 ps and 2.023 fF was written as 62.14 ps against 63.62 ps from a settled start (+2.37%). In mux2_1 A0 to X with A1 low, fall_transition at 122.5 ps and 8.434 fF was written as 72.23 ps against 73.77 ps (+2.12%).
     - serious
     - Before the second edge every inner node must lie within 1% of the supply of its level at the operating point of that state. Where one does not, the second edge is run again from that operating point, and the point keeps the choice for its half-step rerun.
     - tests/test_inner_settle.py (a node just inside and just past 1% either way, a state with no operating point, and ebufn_1 A to Z at 10 ps and 2.023 fF, which must choose the operating point and differ by more than 1% from the run after the rising edge).
   * - 27
     - The corner ceiling counts transients, not time, and leaves out window and step reruns, the max_capacitance searches, the capacitance runs and the tail doublings. ebufn_1 took 14% and mux2_1 13% more transients than the count of their real grids. A transient cost 0.26 s on ebufn_1 and 0.33 s on mux2_1, and 0.047 s (inv_1) to 0.51 s (buf_8) in the README (read). At these costs the catalogue's worst case is about 40 minutes for the two tt corners on 2 cores (an estimate).
     - serious
     - mux2_1's ceiling went from 100 to 60, nearer its need of 46, because each of its points costs six side states. The worst case is now 9,180 transients. The user guide says what the count leaves out and that CI's time is the bound. A budget in core-seconds, from a cost table that the build writes, is not built and stands in signoff/pending (plan:corner-ceiling).
     - tests/test_run_helpers.py (test_catalogue_fits_the_corner_ceiling) and the CI time that .ci/run prints.
   * - 28
     - The second method of the disable delay could not catch a factor of 2 on the 1 to Z edge: at 53 ps its delay (2.88 ps) and the gate crossing (1.99 ps) lie too close to zero. The strongly negative end of the table (−67.25 ps at 650.7 ps, −167.6 ps at 1.5 ns) had no check at all.
     - serious
     - A quasi-static second method for 1 to Z at 650.7 ps: DC operating points give the TE_B level at which the current through the force falls to 10%, and the delay follows from the straight ramp. At 53 ps a hand-written deck with an ideal source on Z measures the same definition, which catches half the 1 to Z delay.
     - tests/test_three_state.py.
   * - 29
     - With the count of run states taken out of the worst case, every worst-case test still passed, because the test cell had one state an arc.
     - moderate
     - Tests on mux2_1 (two states on two arcs) and on ebufn_1 (a disable table at one load, one run a point).
     - tests/test_run_helpers.py (test_worst_case_counts_two_side_states_an_arc, test_worst_case_of_three_state_arcs).
   * - 30
     - The disable delays go negative at slow slews (1 to Z from about 80 ps, 0 to Z at 1.5 ns), and the user guide said nothing of it. It also said that the current falls to 10% in weak inversion, which is wrong at slow slews, where the 10% level of TE_B (0.79 V) lies below the gate crossing (0.94 V).
     - moderate
     - The user guide gives the sign and the figures, and the wrong sentence is gone. The 10% of the plan's definition stays.
     - doc/method.rst, section Three-state output, and the test of row 28.
   * - 31
     - An enable arc took only the first side state of each edge, so a three-state cell with more data inputs would not get its slowest state.
     - moderate
     - Such a cell is refused by the catalogue.
     - tests/test_cells.py (test_three_state_with_two_states_an_edge_is_refused).

The reviewer also raised points that were not changed: the disable half-step check judges a delay against the current's fall time, which is 850 ps at 1.5 ns against a delay of −168 ps, so a move of 2.5% of that delay would pass; an ideal capacitor in place of the cell is refused as "not a three-state output", although its Z is never driven; and the first edge's tail within its window is not measured.

These cases held in the review: OpenSTA's report_dcalc with 10 fF on the net read a total of 11.52 fF, Z's 1.52 fF included, as the bench loads it; the enable runs started Z at 0.0000 V and 1.8002 V, with the node between the nFETs at 0 V before the rising enable; an ideal 5 fF capacitor read 4.988 fF to 5.009 fF at three slews; an output that is always driven was refused with its currents named; mux2_1's ``when`` conditions were right and its tables held the slower side state (cell_fall 173.56 ps against 143.09 ps at 10 ps and 0.5 fF); and the disable table needed only 8 refinement runs.

Before the review, the first build of the change found two faults in the plan's own definitions, which the user guide records (section Three-state output). With the enable devices of both stacks at the rails, the current through Z crossed 10% more than once and the disable delay jumped by 5.5 ps within 0.1 ps of slew, so no refinement could pass the table. With both enable devices at Z, the enable table kept inserting loads to its ceiling. The first ``signoff run`` of the change showed that signoff loads a three-state output with the whole index, beside the output's own capacitance, while OpenSTA adds that capacitance to the net. Those items stand in signoff/pending as a fault of the tool, with tests/test_three_state_tables.py in their place.

Review of the ageing change
---------------------------

The ageing change builds the aged corner in the same job as the fresh one, with both netlists loaded as two circuits of one session and one grid for both tables, and adds the ageing analysis, the aged netlists, a check that the aged cell is not faster and the three planted faults. One reviewer with no part in the change was given the issue, the plan and a summary of the change, and worked cases against it on 2026-12-20 with decks of its own in ngspice-45 (tt models, transients at 25 °C, operating points at 125 °C), with the project's Session and stress measurement where it says so. Every figure below comes from those runs, except where a row says that it was worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The check that the aged cell is not faster judged rise_transition too. At 53.1 ps and 0.5 fF, a base grid point, inv_1's aged rise_transition is 17.33 ps against 17.89 ps fresh (3.1% faster), nand2_1 A to Y's 19.06 against 19.34 ps, and ebufn_1's enable rise is 1.1% to 1.3% faster at 282 to 651 ps and 0.5 fF. The aged inverter switches later, where the falling input has gone further and the nFET is further off, so its output edge is steeper. cell_rise was slower aged at every point run (6% to 35%). The first trial build of the change failed on the same point (17.375 against 17.922 ps).
     - serious
     - The check judges cell_rise alone.
     - tests/test_aged_pair.py (test_rise_transition_is_not_judged, and cell_rise just inside and just past the half-step limit) and every build job, which fails on a faster aged cell_rise.
   * - 33
     - Running every point in both states makes mux2_1's job at least twice its 618 s a corner, and a second circuit in one session takes 28 s to 34 s to load against 11 s for the first (a third 58 s). The reviewer's arithmetic gives about 2,980 core-seconds for both corners, about 25 minutes of wall time on 2 cores, against the plan's 10 to 18 minutes for the two tt corners. The whole CI run stays under its 60 minutes.
     - serious
     - Not fixed in this change, whose build time CI prints. A cost table by run kind and a budget in core-seconds are the next repair (signoff/pending, plan:corner-ceiling). The reviewer measured one candidate for it: a single circuit of the aged netlist, with the gate sources altered to 0 V for the fresh state, loads once and gives the fresh delay within 0.003% (29.18118 against 29.18042 ps).
     - The build time and transients that .ci/run prints, and plan:corner-ceiling.
   * - 34
     - ebufn_1's data pFET XMPD counts the disabled state with A high as stress, because the floating Z sits at 1.746 V at 125 °C and gmin 1e-12 S (1.775 V at 1e-15 S, 1.345 V at 25 °C). The duty then rests on the leakage of the off devices, while on a bus another driver sets Z.
     - moderate
     - Kept as the operating point gives it, which is the larger shift, and stated in the user guide. Forcing a disabled Z to a bus level with a probability of the profile would give XMPD a duty of 0.375 and a shift of about 43.8 mV (worked by hand). The profile has no such key yet.
     - signoff/pending, review:floating-output-duty.
   * - 35
     - A fault trial that ran its point through the paired worker would load a second circuit (28 s more) and miss its minute.
     - moderate
     - The fault check loads the aged netlist alone for its point, and runs the hand deck beside the ageing analysis in its own process.
     - signoff's faults check in CI, which took 68 s for the three trials side by side in a run on the development machine on 2026-12-20.
   * - 36
     - A hand list computed from the rounded worked shift (58.36 mV) gives 125.733 mV at the fault profile, against 125.742 mV from the worked Vth0, so an exact comparison would fail on a clean copy, where signoff requires the check to pass.
     - moderate
     - The hand list is computed from the worked Vth0 (−0.69901 V) by the formula, and the gate sources are compared within 0.05 mV. A doubled or reversed shift lies far outside.
     - tests/test_ageing_faults.py, which signoff also runs on a clean copy.

These cases held in the review: the thresholds of the four pFET sizes (0.69746 V to 0.69901 V at 125 °C), the duties (mux2_1's XMP0 and XMP1 at 0.375, every other pFET at 0.5) and the worked shift of 58.36 mV; the second threshold method within 20.4 mV at 125 °C and 34.3 mV at 25 °C, with |Vth0| lower when hot; results from two circuits of one session equal to separate runs; and cell_rise slower aged at every point run for inv_1, nand2_1 A and B and ebufn_1's enable.

Before the review, the first build of the change failed on a second point besides row 32: the aged ebufn_1's 0 to Z disable delay at 202.4 ps moved 0.537% at half the step (35.126 ps at a step of 3.2 ps, 34.935 ps at half, 34.884 ps at an eighth). The disable delay is read where the current through the force falls to a tenth, and that current falls over the whole transition, so a disable run now takes a twentieth of the faster of the slew and the transition as its step, where every other run takes a tenth (tests/test_aged_pair.py, test_disable_runs_take_a_twentieth_of_the_step).

The fault profile (tests/cases/fault_profile.toml) was chosen by simulation of the hand deck (tests/cases/nand2_aged_fault.sp, a fixed step of 0.5 ps) with its gate sources set by ``alter`` to each fault's shifts, on the development machine on 2026-12-20. The delay is nand2_1's A to Y rise at 53.13 ps and 10 fF, whose tolerance is max(5%, 2 ps), 6.60 ps at 1000 years, so a fault must move it by more than 13.2 ps. At 10 and 100 years the nFET fault or the ignored duty moves it by less than that, so the profile takes 1000 years:

==========  =========  ==========================  ==========================  ==========================
Lifetime    Correct    Duty ignored (shift × 2)    Shift on the nFETs          Sign reversed
==========  =========  ==========================  ==========================  ==========================
10 years    120.21 ps  130.31 ps (+10.10 ps)       111.56 ps (−8.65 ps)        104.13 ps (−16.08 ps)
100 years   124.73 ps  141.49 ps (+16.76 ps)       111.54 ps (−13.19 ps)       100.98 ps (−23.75 ps)
1000 years  132.03 ps  161.99 ps (+29.96 ps)       111.52 ps (−20.51 ps)       96.66 ps (−35.37 ps)
==========  =========  ==========================  ==========================  ==========================

On a clean tree the check read 131.990 ps from the build's own point run against 132.029 ps from the hand deck, and shifts of 125.7405 mV against 125.7421 mV by hand. With each patch applied, both of its comparisons failed: the nFET fault put +125.74 mV on XMNA and XMNB and none on the pFETs and read 111.505 ps, the sign fault −125.74 mV and 96.649 ps, and the ignored duty +251.48 mV and 161.927 ps.

Review of the cost repair
-------------------------

The cost repair adds the cost table by run kind and the budget of a corner, replaces the step and window rule, tightens the tails' longest step, and runs both states of a cell on one load of the aged netlist. One reviewer with no part in the change was given the issue and a plan of the change (with the architecture), and worked cases against it on 2026-12-20 in a copy of the project's first draft: point studies through the bench against the old step and a fine reference (a 0.2 ps step, reltol 1e-5, four times the window), a full build of the eight cells, and the doubled-step patch against the range-end tests. Every figure below comes from those runs, except where a row says that it was read. The first draft ran the delay runs at the default chgtol, took the supply charge with ``meas integ`` and had a budget of 100,000 core-seconds.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - At a 10 ps input into max_capacitance the kept step is 51.2 ps, and the internal energy was wrong while delays stayed within 0.02%: inv_1's rise 6.114 fJ against 5.514 fJ at the old step and 5.520 fJ in the reference, fall −2.439 against −1.296 and −1.299 fJ; buf_8's rise 37.32 against 39.93 and 40.47 fJ; mux2_1 S to X 5.64 against 6.38 and 6.46 fJ. The error did not fall steadily with the step.
     - serious
     - Two causes were found in scratch runs. ``meas integ`` missed the supply charge by 0.1% on long steps (240.33 against 240.07 fC for inv_1 at 131.9 fF, where the trapezoid of the run's own points gives 240.064 fC), so the supply and pin charges are now trapezoid integrals in Python. The default chgtol of 1e-14 C let the charge of a heavy load wander by a few parts in 10⁵. With chgtol 1e-16 in the delay run, the kept step read inv_1 at 142.4 fF as 5.4546 and −1.2974 fJ against 5.4571 and −1.2995 fJ at the old step, buf_8 39.93 and 56.57 fJ against 39.92 and 56.57 fJ, mux2_1 6.31 against 6.32 fJ, and ebufn_1 −0.7165 against −0.7192 fJ. The energies now come whole from the energy run (row 38), whose gear integration at reltol 1e-6 and chgtol 1e-17 gave buf_8's and ebufn_1's at the kept step and at the old step within one part in 10⁶, so the delay runs went back to the default chgtol.
     - tests/test_driver_chain.py (test_energy_at_a_fast_input_into_max_capacitance, buf_8 and ebufn_1 within 1% of the old step) and signoff's rebuilt check against the samples.
   * - 38
     - The step tests were weak: with the doubled-step patch, buf_8's four range ends moved by at most 0.253% at half the step, and only ebufn_1's two smallest-load points caught it (0.656% and 1.032%). Doubling the window moved window energies that no check reads (inv_1's rise by 3.5%, ebufn_1 A to Z's rise from 3.62 to 4.47 fJ), because the first edge's charge up to the end of the second window is counted to the second edge.
     - moderate
     - The patch is caught by ebufn_1's A to Z and enable at their smallest load, and row 37's test reads energies at the fast end. Each edge's energy now comes whole from the run whose edges lie a hold apart, from a quarter window before its input edge to the next one, so no charge of the first edge is counted to the second. With that, buf_8's rise_power at 10 ps and 1.05 pF rose from 29.6 fJ to 39.9 fJ aged, because the last 1% of the load's swing after the delay run's window was lost before.
     - signoff's faults check (doubled_step), tests/test_measure.py (the 10 ns node's energy against C·V²) and tests/test_run_helpers.py.
   * - 39
     - The budget could not fail: 100,000 core-seconds against 367 measured for the fresh corner, and the tests at the limit patch the budget, so they pass whatever it holds.
     - serious
     - The budget is 600 core-seconds, the plan's five minutes a corner on two cores, and a test requires the README to state the same figure. The budget now counts transients and accepted time points instead (row 54).
     - tests/test_cost.py (the budget at its limit and one unit past it in either corner, and test_readme_states_the_budget).
   * - 40
     - inv_1 A to Y at 10 ps and 7.0033 fF kept a 2.263 ps step after a first guess of 30.4 ps and 3.2 ps after 33.6 ps (transition 31.980 against 32.019 ps), because a coarser step reads a longer transition and each rung then calls for itself. A result can then depend on the order of runs.
     - minor
     - Not fixed. It stands in signoff/pending (review:first-guess-rung), and the case stays in as an expected failure.
     - tests/test_first_guess.py, for this point.
   * - 41
     - The load is charged to the fresh state, so the aged corner reads about 12% lighter than with a load of its own. The plan also departs from the issue's words that the build loads the models once per cell and corner.
     - minor
     - Not changed. One load per cell job serves both states, and the user guide says that the aged state carries none (section Cost table and budget). The issue's budget and its note on the long pole are kept; the load count went down, not up.
     - The cost table that every build prints.
   * - 42
     - The job test added the time outside every run kind to its sum, so time that no kind claims would still pass.
     - minor
     - The run kinds alone must reach 95% of the measured time.
     - tests/test_cost.py (test_table_of_a_job_sums_to_its_measured_time).

These cases held in the review: nand2_1 run fresh, aged, fresh, aged on one circuit repeated every digit, and the fresh state matched a separate load of the plain netlist within 0.0001%; the ledger's nesting, its refusal of another corner's transient and its sums per corner; windows at 1.5 ns on nand2_1 B, mux2_1 A0 and S and ebufn_1 A within 0.02% of the old window on timing and 0.2% on energy; the first draft's tail settings (reltol 1e-5 and a longest step of 1/100 of the hold) within 0.03% of edge energy at 1.5 ns, of which the change keeps only the step (section Internal energy of the user guide); and mux2_1, the longest job, at 299 s on two cores of its own.

Review of the latch
-------------------

The latch adds dlxtp_1 with its opening-edge runs, its held-level leakage and stress states, and its setup, hold and pulse-width searches. One reviewer with no part in the change was given the issue, the plan and a copy of the first draft, and worked cases against it on 2026-12-20: the 42 searches of a build re-tried with later reads, 26 of them bisected again at a quarter and a sixteenth of the trial step, hold bisected on the end level alone, the latch's stress duties by hand, a latch-only build and a full build on two cores. Every figure below comes from those runs. The first draft wrote each held level by a whole sequence in one transient (GATE closes, D moves and GATE opens, twice) and took a trial step of 0.4 of Q's transition.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The corner budget broke: a full build on two cores took 642 core-seconds at tt_025C_1v80 and 620 at the aged corner, against 600, and the latch job alone 207 fresh (energy runs 74.6, constraint searches 41.5, half-step reruns 36.4).
     - serious
     - Each opening edge runs on its own from an operating point that a force on the storage node picks, with one D edge before it in place of four set-up edges, and a trial's longest step is 0.8 of Q's transition (doc/method.rst, section Transparent latch). Two changes for every cell followed: the bench loads the kit's model section without its legacy discrete models, which had taken 49 core-seconds of model loads in the fresh corner, and a point's first guess scales the nearest slew's transition, which cut the settle reruns from 1,035 to 655 transients a corner. The CI run of commit 7fc912f took 577 and 580 core-seconds, the latch 176 and 175.
     - The cost table of every build, and the CI run in README.md, section Results. The budget that the build fails past now counts transients and accepted time points (row 54).
   * - 44
     - min_pulse_width was written for GATE pulses that never reach a logic level: 188.8 ps at a GATE slew of 1500 ps peaks at 0.968 V (54% of the supply), and the aged table read shorter than the fresh one there (166.9 against 188.8 ps).
     - serious
     - A pulse that does not come within 10% of the supply of the high rail fails without a run, so the width is at least 0.8 of GATE's ramp length.
     - tests/test_latch_units.py (test_a_pulse_short_of_the_rail_fails_without_a_run, just below and just above the limit at 10 and 1500 ps).
   * - 45
     - The catalogue's worst case left out the latch's held-level leakage runs and its input-energy runs, 32 transients a corner, which put it at 10,010 against the ceiling of 10,000.
     - moderate
     - Both are counted, and ebufn_1's refinement ceiling went from 100 to 95 (its tables took 64 at tt and 85 in a trial), so the worst case is 9,980.
     - tests/test_run_helpers.py (the catalogue under the ceiling) and tests/test_latch_units.py (test_the_latch_worst_case_counts_its_other_runs).
   * - 46
     - Hold's glitch rule reads the largest sampled point of Q: at 10 ps on both pins the written hold of D rising (−140.820 ps) peaks at 176.5 mV at the trial step, and at 193.1 and 198.9 mV at a half and a quarter of it, against 180 mV. Of 26 searches re-bisected at finer steps, four written values lay one bisection step on the failing side (0.11 to 0.30 ps).
     - minor
     - Not changed. The user guide states the bound that the half-step check gives, not the resolution alone.
     - The half-step check of every search, and doc/method.rst, section Transparent latch.
   * - 47
     - The half-step check's margin (the resolution or 0.5% of Q's delay) is 1.079 ps at 10 ps, 9.5 resolutions, while the user guide gave the resolution as the accuracy of the written value.
     - minor
     - The user guide gives both figures and the review's result.
     - doc/method.rst, section Transparent latch.
   * - 48
     - The committed samples held no dlxtp_1, so signoff's rebuilt check failed.
     - minor
     - The samples are written anew with the latch.
     - signoff's rebuilt check.

These cases held in the review: all 42 written values and their last failing values kept their outcomes with the read 1 ns and 5 ns later, except the hold of row 46; setup moved at a quarter or a sixteenth of the step at one of 18 points, by 0.297 ps to the safe side; the tables are not transposed between GATE's and D's slews; hold read on the end level alone moved by 0 to 2.5 ps, always to the safe side of the glitch rule; every search found its boundary inside its bracket at both corners; the duties of all nine pFETs matched a hand calculation; and the six ``when`` strings cover the six states. The reviewer did not check signoff's items, other loads or corners, OpenSTA's reading of the latch group, the input energies against a second method or the Verilog model in simulation. signoff's liberty, logic and arcs checks read the last three in the CI run.

While the review ran, the opening edge was first moved from the write sequence to the operating point with D already at the new level. That read cell_rise 2 to 3% under signoff's own runs (251.1 against 255.9 ps at 23.05 ps and 8.12 fF), because the fast D edge of a write leaves the node between the input nFETs below ground, so the run now moves D by a 10 ps edge a half window before GATE opens (doc/method.rst, section Transparent latch).

Review of the second cost repair
--------------------------------

The second cost repair makes each stage of buf_2, buf_4 and buf_8 one device of m fingers, runs the energy runs under trapezoidal integration with a settle check on the mean current of the last time step, keeps the latch's held leakage under gear, and takes the aged state's first guess from the fresh state's point. One reviewer with no part in the change was given the requirements (the budget, the gates that must not move and the energy definition), the plan and a copy of the changed tree, and worked cases against it on 2026-12-20: plain decks of the kit's hvt pFET as eight devices and as one device with m=8 (operating-point currents and the AC capacitance of every terminal, with and without junction areas), buf_8's old and new netlists in one deck, 30 energy windows of inv_1, nand2_1 and dlxtp_1 at holds of 1, 2 and 4 ms under both integrations and under each at reltol 1e-7, and inv_1's rung-boundary point in an aged twin at shifts of 0.02 and 0.05 V. The reviewer did not run a full build, signoff or ebufn_1's and mux2_1's energies. Every figure below comes from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - On the long steps of a hold, trapezoidal integration leaves each point's current alternating by 0.1 to 16 nA about the step's mean. The integral over any stretch that ends inside such a step is then off by up to hundreds of femtojoules (+363 and −298 fJ over two halves of the GATE input energy's hold, where gear gave 0.005 fJ), and the totals are right only because each window ends 12.5 ps before a time point at the next input edge or at the end of the run.
     - minor
     - The user guide states the rule, and a test holds it.
     - tests/test_held_energy.py (test_window_ends_lie_just_before_a_time_point).
   * - 50
     - The latch's input energies grow with the hold under either integration, by 3% to 8% from 1 ms to 4 ms: D at 10 ps with Q high read 1.3628, 1.4249 and 1.4708 fJ, and GATE at 1500 ps with Q low 5.3423, 5.4066 and 5.5237 fJ. The settled current sits 0.31% above the held leakage there, and the 1% settle share allows a residual worth 6% of the energy over 1 ms. The change neither causes nor shows this.
     - moderate
     - Three causes were found later with runs through the bench. The held leakage stopped while a stack node was still drifting (ni at 0.789 V against 0.0256 V steady), so 8.3570 pW was subtracted where the state draws 8.3784 pW. The trapezoid rule over the supply current missed part of ngspice's backward Euler step after each input corner, whose length depended on the hold. D's first edge carried the end of GATE's closing edge. The held leakage and the D runs now start from the held level's operating point, the supply charge comes from an integrator in the bench deck, and D at 10 ps with Q high reads 1.3370 and 1.3394 fJ at 1 and 2 ms. GATE's input energies still move, because GATE's fall leaves a stack node floating for more than 4 ms, and that case stands in signoff/pending as review:held-energy-hold.
     - tests/test_held_energy.py: test_latch_quiet_energy_does_not_move_with_the_hold (D at both levels of Q), test_supply_charge_of_the_edge_after_a_hold, and test_latch_gate_energy_does_not_move_with_the_hold (an expected failure).
   * - 51
     - The aged first guess ties an aged point on a rung boundary to the rung that the fresh point kept: with a 0.05 V shift on inv_1 at 10 ps and 7.0033 fF, the aged fall_transition read 31.979 or 32.014 ps (0.11%) with the fresh point's two rungs.
     - minor
     - Not changed. The case joins review:first-guess-rung in signoff/pending.
     - tests/test_first_guess.py (the fresh case, an expected failure).
   * - 52
     - m scales every current and charge of the kit's pFET exactly (1.072663 mA on, and all nine capacitance terms with junction areas given), but the kit's mismatch term divides by the subcircuit's mult, which stays 1, and an instance takes one random draw for all its fingers. A spread deck would give buf_8's output stage √8 times too much spread, with its fingers fully correlated.
     - moderate
     - The spread is not built yet. signoff/pending holds review:spread-fingers, so that the spread decks give each finger its own draw.
     - signoff/pending.
   * - 53
     - The stress report printed one row for the eight fingers of buf_8's output stage without their count, and the job order still costed buf_8 by its twelve sites, third of the cells, at a fifth of its former cost.
     - minor
     - The report has a column of fingers, and the job order counts the device lines that ngspice evaluates.
     - tests/test_stress.py (test_report_text) and tests/test_build.py (test_costliest_cells_start_first).

These cases held in the review: m=8 against eight devices agreed in the on-current, the off leakage to the seventh digit and every capacitance term; buf_8's old and new netlists gave the same printed digits of delay, slew, supply charge and static current; the step-mean check passed every window of the 30 and failed none that the point check had passed under gear; the other combinational windows moved by 0.01% or less between holds of 1 and 4 ms; and with a shift of 0.02 V the aged point kept its rung whatever the guess.

Two cuts came after the review and were not reviewed. The first transient of a point whose second edge runs from its operating point ends one step after the second input edge starts, with the last point of the same arc and state guessing the choice; tests/test_inner_settle.py requires mux2_1's and inv_1's edges to be equal under either guess at two points. The aged first guess scales the fresh point's transition by the two states' ratio at the nearest point both have run, because the fresh transition alone raised dlxtp_1's aged settle reruns from 128 to 168 in a side-by-side build; tests/test_run_helpers.py holds the rule.

Third review of the landed code and of its plan changes
-------------------------------------------------------

Nine cells at both tt corners were run in clean clones of commit 2a27319, and one more reviewer then read the plan's changes for the repair, the new corners and the mission profiles and probed a copy of the same commit. Their findings changed the plan, and the rows below give them in the project's terms with what covers each now. The figures are theirs, from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - The corner budget was set in core-seconds, and the build failed past it. The same code gave 427 and 540 core-seconds a corner on one machine two hours apart and 201 on another, and a landing failed on it, so one commit got different verdicts.
     - serious
     - A corner's budget counts simulator work: at most 10,000 transients and a budget of ngspice's accepted time points, each transient's from ngspice's own counter. Core-seconds are printed beside them and never judged (doc/method.rst, section Cost table and budget).
     - tests/test_cost.py: the budget at its limit and one unit past it in either corner, for time points and for transients; core-seconds that never fail a build; a counter that is missing or not a whole number; and two builds of inv_1 and buf_1, on one worker and on two, with equal counts in every run kind.
   * - 55
     - A profile key that names no pin (``sky130_fd_sc_hd__nowhere_1/A``, or Q of nand2_1) is read without an error, so a misspelt pin keeps the default probability of 0.5, and no command takes a profile other than the default.
     - moderate
     - Every key must name an input pin of a catalogue cell, and ``otdrift build --profile FILE`` builds the aged twins under a named profile.
     - Not built: signoff/pending, plan:mission-profiles.
   * - 56
     - The held-out four-stage path reads −1.17% to −3.34% aged and −1.07% to −3.11% fresh against ngspice, so STA is optimistic by more than 2% on three of its four rows. Its last stage reads its output slew 16% fast, while inv_1's tables agreed within 3.4% with runs driven by the kit's ramp.
     - moderate
     - The pin-capacitance definition and the input waveform's share of the miss are studied before the release. The path gate stays at the specification's 10%.
     - The path table of ``otdrift paths`` in CI at both corners. The study is not built: signoff/pending, plan:pin-capacitance-study.
   * - 57
     - Today's code builds neither new corner. At ss_100C_1v60 dlxtp_1's setup trial fails at its bracket's high end and mux2_1's A0 to X misses its fixed window. At ff_n40C_1v95 ebufn_1's energy tail never returns to the −40 °C leakage, and several cells exhaust their refinement ceilings. inv_1 passes at both.
     - serious
     - One issue a corner, with brackets, windows and energy holds that follow each corner, and each ceiling from the cell's worst corner.
     - Not built: signoff/pending, the four rows otdrift:liberty:CORNER/present and plan:corners-ss-ff.
   * - 58
     - The new corners were to go into the locked limits file, so the first CI run after the change would fail signoff's lock check.
     - serious
     - The four corners are in the lock, and signoff/otdrift.limits.toml is a copy of it. otdrift.toml gives them no lib, and signoff/pending lists each corner's present row until it is built.
     - signoff's lock item and its four present items in CI.
   * - 59
     - The disable energy taken from the run that forces Z to the opposite rail measures the driver's contention, about 63 µA before TE_B moves: +74.4 fJ at a 1.5 ns TE_B against −2.3 fJ with Z free. A second deck that also forces Z would agree with it.
     - serious
     - The enable and disable energies run with Z free, after the enabled driver has settled it (doc/method.rst, section Three-state output).
     - tests/test_three_state_energy.py compares every TE_B edge at 10 ps and 1.5 ns with a hand deck of its own (tests/cases/ebufn_energy.sp) whose Z is free, within 0.05 fJ. Two planted faults of signoff's faults check must fail it: the disable energies taken from the forced delay run (tests/faults/forced_disable.patch) and the enable's rise and fall exchanged (tests/faults/enable_swap.patch). The disable energies still grow with the hold, because a floating Z drifts for tens of milliseconds (signoff/pending, review:disable-energy-hold).
   * - 60
     - A profile named fresh would make its aged corner write otdrift_fresh_tt_025C_1v80.lib over the fresh library, and signoff would then judge aged tables against fresh netlists.
     - moderate
     - The name fresh is refused, and so is any build in which two corners write one library path.
     - Not built: signoff/pending, plan:mission-profiles.
   * - 61
     - ngspice's transient iteration count is no stable measure of work: one probe deck took 1,354,165 iterations on glibc's FMA path and 2,709,610 without it, while its accepted time points moved by a few per million.
     - moderate
     - The budget counts transients and accepted time points with a margin far above that drift, and a count is compared to the last unit only on one machine.
     - tests/test_cost.py (two builds on one machine with equal counts), and the margin stated in doc/method.rst, section Cost table and budget.

Review of the work budget and the three-state energies
------------------------------------------------------

This release counts a corner's budget in transients and accepted time points, gives ebufn_1's TE_B edges their energies with Z free, reads every energy's supply charge from an integrator in the bench, starts the latch's held leakage and D energies from the held level's operating point, and makes the imports of the measurement code run one way. One reviewer with no part in the change was given the issue, the plan and a copy of commit 735673a, and worked cases against it on 2026-12-20 on two cores: the whole test suite, builds of inv_1, ebufn_1 and dlxtp_1 into a copy of an earlier full build, signoff's rebuilt check on that library, ngspice's counter after each kind of command, the counts on glibc's path without FMA, OpenSTA's report_power on ebufn_1, the integrator on buf_8 at 1.14 pF, and dlxtp_1's D energies at three slews and three holds. The reviewer did not run a full build, the whole signoff run or .ci/run. Every figure below comes from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 62
     - ``make test`` failed: the shared-index test's stand-in cell run had no ``three_state_record``, which the characterisation calls since the TE_B energies came in (2 failed, 892 passed).
     - serious
     - The stand-in answers with the table's record.
     - ``make test`` in .ci/run (tests/test_aged_pair.py).
   * - 63
     - The README did not state the budget of 7,000,000 accepted time points, so test_readme_states_the_budget failed, and the user guide still gave 600 core-seconds, without the measured need, the margin, the cost per time point of each cell or the one-CPU caveat.
     - serious
     - The user guide (Cost table and budget) and the README give the budget from the build of commit 735673a: 6,033,876 time points at tt_025C_1v80, a margin of 16%, each cell's core-seconds per million time points at both corners, and the FMA probe. The reviewer's own count of the fresh corner, from three cells at 735673a and six of an earlier build, was about 6.03 million.
     - tests/test_cost.py (test_readme_states_the_budget) and the counts that every build prints.
   * - 64
     - The samples in lib/ had not been rebuilt, so signoff's rebuilt check failed on both libraries: ebufn_1 gained its two TE_B groups, and 20 of dlxtp_1's energies moved by more than 1% (at most 9.2%).
     - serious
     - ``make samples`` on commit 735673a, whose libraries are committed.
     - signoff's rebuilt item in CI.
   * - 65
     - OpenSTA 3.1.0 charges the TE_B groups only when Z's data toggles: TE_B toggling with A held gave no internal power, A alone 99.0 nW and both 71.8 nW, because OpenSTA weighs the groups by TE_B's share of the activity and takes the mean of enable and disable, and the disable energies are negative. The kit's library gave no power for TE_B alone too, and 242 against 265 nW.
     - moderate
     - Not changed, because the groups have the kit's form and OpenSTA's power model decides how it uses them. The user guide (Three-state output) says how OpenSTA applies them.
     - Not covered by a test. The figures stand in the user guide with the run that made them.
   * - 66
     - The catalogue's worst case of 9,996 transients against the ceiling of 10,000 leaves out the doublings of an energy run's hold: ebufn_1's energy tails took 149 transients at tt and 150 aged, against 129 runs of one hold.
     - minor
     - The user guide lists the doublings among what the worst case leaves out, with the figure.
     - tests/test_run_helpers.py holds the worst case under the ceiling; each build prints its transients against the ceiling and fails one past it.
   * - 67
     - The hand deck of test_three_state_energy.py integrates over the product's own windows and reports its current at the end of each window without judging it (−1.03% of the leakage for 1 to Z at 10 ps), so a change of the TE_B hold rule would still pass.
     - minor
     - Not changed. The disable energies move with the hold whatever the rule, because a floating Z drifts for tens of milliseconds.
     - signoff/pending, review:disable-energy-hold, with its expected-failure test at first holds of 4 and 8 ms.

These cases held in the review: ngspice's counter of accepted time points is kept per circuit and adds up over its transients, and ``op``, ``destroy all``, ``alter`` of a value or a PWL, ``option`` and ``setcirc`` leave it as it is; no transient of a build runs outside Circuit.tran; inv_1 and buf_1 gave the same counts on one worker and on two; on glibc's path without FMA the transients were the same and the time points moved by at most 104 per million a cell (buf_1 aged, 239,444 against 239,419); the integrator added no time point at buf_8's 10 ps into 1,138.5 fF (1,166 either way), read its rise as 40.4731 fJ against 40.4732 fJ by the trapezoid rule, agreed within 0.0053 fJ with capacitors of 1 nF and 1 mF, and within 0.0007 fJ between holds of 1 and 2 ms; dlxtp_1's D energies at 10, 122.5 and 1500 ps stayed within 0.34% over holds of 1, 2 and 4 ms at both levels of Q; both planted faults of the TE_B energies were caught (−2.090 against −4.027 fJ, and 10.372 against 5.644 fJ); and OpenSTA read the TE_B groups, which mix two-dimensional and one-dimensional tables, with no warning. The reviewer read, without running, that the imports now run one way and that every run sets or releases the force.

Review of the latch's constraint grids
--------------------------------------

The latch's setup, hold and pulse-width tables got grids of their own, a search to a multiple of 0.25 ps that starts from a guess, and a ceiling of trial transients, and its tables of D falling were left out. One reviewer with no part in the change was given the issue, the plan and a copy of the first draft, whose D-rising grid was 8 by 9 with a ceiling of 1,160 trials, and worked cases against it on 2026-12-21: the build's search at all 13 by 13 positions of both D-falling tables and at quarter points of every written table at both corners, searches from five guesses, the counts in the build's results, garbled results and grids fed to the writer and the catalogue, and OpenSTA's report_checks on the sample. The reviewer did not run a full build, signoff or the test suite. Every figure below comes from those runs unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 68
     - The 3 by 3 constraint tables missed the latch between grid points by up to 30 ps (hold of D falling at GATE 430 ps, D 35 ps).
     - serious
     - Denser grids for every table.
     - tests/test_latch_tables.py
   * - 69
     - The draft left out the tables of D falling as needing more than all 13 positions an axis. An 8 by 8 grid (10 ps and 122.5 to 1500 ps) met the bound at every scan point (at most 0.64) and at 196 quarter points a table and corner (at most 0.70), for 128 searches a corner. With the tables out, report_checks finds no setup or hold path for a falling D.
     - serious
     - The tables of D falling are written on that grid, and the corner ceiling rose to 11,500 transients and 7,250,000 time points for their searches. The D-rising grid came down to 6 by 9 on the same analysis (at most 0.79 at the scan's points).
     - tests/test_latch_tables.py (the reported points and every grid cell's centre of both samples).
   * - 70
     - The catalogue's worst case was no upper bound for dlxtp_1: its fresh job took 1,739 transients without settle reruns, against 1,490 counted, because the opening edge runs two transients a point. mux2_1 took 2,242 against 1,926, from the second edges that start from an operating point, which the count is documented to leave out.
     - moderate
     - The count takes two transients a run for a latch's opening edge. The constraint ceiling came down from 1,160 to 950 trials, so the worst case is 9,997.
     - tests/test_latch_units.py (the latch's worst case) and tests/test_run_helpers.py (the catalogue under the corner ceiling).
   * - 71
     - The README still gave twelve bisection steps on a 3 by 3 grid, the D-falling rows of signoff's latch table and the old budget figures, and a catalogue comment gave 1,086 constraint trials where the build took 1,032.
     - moderate
     - The README and the comment now give the grids and the figures of the build and the CI run of this change.
     - Read, not tested.
   * - 72
     - The sweep of tests/test_latch.py ran on hold of D falling, a table that the change left out, and the trial step's evidence in the user guide came from D falling too.
     - minor
     - The sweep runs hold of D rising. The trial step was compared again on D rising (52 searches, at most 1.0 ps).
     - tests/test_latch.py
   * - 73
     - The writer wrote a table one value or one row short, or on 3 GATE slews against the catalogue's 8, with no error; a result without related_slews raised a bare KeyError, and a result in the old list form a TypeError. The catalogue took grids that end before or past position 12.
     - minor
     - The writer checks every constraint table against the catalogue's grid and names the table that does not fill it. The catalogue requires grids from position 0 to 12.
     - tests/test_liberty.py (eight garbled results) and tests/test_constraint_units.py.
   * - 74
     - A hold starts from the setup at the same index of the grid, and a hold grid larger than its setup's stopped the search with "no value at (2, 0) to start from".
     - minor
     - The catalogue refuses a hold whose grid is not its setup's.
     - tests/test_constraint_units.py
   * - 75
     - The build's list of what it left out of a library named only cells, so a left-out table was named only in the log line of its constraint and in signoff/pending.
     - minor
     - The build prints each table that the catalogue leaves out, with its reason, beside the cells.
     - Not covered by a test; the line stands in every build log.

These cases held in the review: on the draft's 8 by 9 grid, 224 quarter points of each D-rising table and corner stayed within 0.60 of the bound fresh (hold at GATE 1287.7 ps and D 162.4 ps, −6.00 against −4.80 ps) and 0.70 aged, and 19 pulse widths from 89 to 116 ps and beyond within 0.38, with the widths above the kink on the rail rule (800.25 against 800.13 ps at 600 ps); 24 searches at both corners gave the same value from no guess and from guesses 30 and 100 ps to either side, in 6 to 21 trials; the lowered ceilings lie above every measured need (inv_1 500 against 401, buf_1 60 against 46, buf_2 60 against 47, buf_4 90 against 72, buf_8 90 against 74, mux2_1 55 against 46), while nand2_1, unchanged, took 393 of its 400; and the writer refused a missing or extra table and a table left out without its reason. A probe that ran 158 searches in one cell run reached the ceiling, which counts a corner's trials, so a test that runs many searches takes a run for each batch.
