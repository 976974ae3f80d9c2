Design review
=============

The plan of Otdrift was read by three reviewers before any code existed, and their findings were fixed in the plan. This page keeps the same findings in the project's terms, with the test or run that covers each today, or the row of signoff/pending that says it is not covered yet. Later changes to the method get a review of their own, and their findings are added below.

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
     - inv_1 is built in every library (otdrift/cells.py). The mapping run is not written yet: ``plan:mapping``.
   * - 2
     - The nFET fault at the default profile moves the NAND2 rise delay by 3.0 ps, inside the 4 ps tolerance, so it escapes.
     - serious
     - Faults 1 and 2 are judged on the built gate sources against a hand list, and every delay check of a fault runs at a fault profile where the faulty delay moves by more than twice max(5%, 2 ps).
     - Not built: ``faults:nfet_shift``, ``faults:shift_sign``, ``faults:duty_ignored``.
   * - 3
     - ebufn_1 disable delay: a resistor that holds Z near the rail makes Z take 8.2 ns to move, against the kit's 30 to 36 ps.
     - serious
     - Disable delay is Otdrift's own definition, with Z held by an ideal source and the delay taken until the current through Z falls to 10% of its enabled value, checked at one point by a second method.
     - Not built: ``cells:sky130_fd_sc_hd__ebufn_1``.
   * - 4
     - OpenSTA adds Z's own capacitance to the net, so a table indexed by external load alone is read too far out.
     - serious
     - The three-state index includes the measured Z capacitance, and one report_net in OpenSTA confirms it.
     - Not built: ``cells:sky130_fd_sc_hd__ebufn_1``.
   * - 5
     - An overdrive of |VGS − Vth0| gives 0.86 V of shift in 10 years, and a stress supply of 0 V gives more shift than 1.8 V.
     - serious
     - Vov = V_stress − |Vth0| at the stress temperature, zero shift at or below zero overdrive, one worked value in models/bti.toml.
     - Not built: ``plan:ageing-model``.
   * - 6
     - The linear duty rule was cited to a slide that gives only the 50% point.
     - serious
     - Only k(0.5) = 0.5 is cited, the rest is the project's assumption, and the datasheet shows the plateau rule beside it.
     - Not built: ``plan:ageing-model`` and ``plan:datasheet``.
   * - 7
     - Each fault trial remade the whole aged corner, 32 minutes on 2 cores.
     - serious
     - A fault's build remakes only the reference cell's aged netlist and the point its test reads.
     - Not built: the three ``faults:`` rows.
   * - 8
     - Probing every interval and a 15-point cap would cost 54 minutes a corner on 2 cores.
     - serious
     - Centres of grid cells only, with ceilings on insertions and refinement runs. A table that still misses is left out and listed.
     - tests/test_grid.py (the 2.5% rule just inside and just past, and a table that hits each ceiling and comes back failed), tests/test_liberty.py (a failed table leaves its cell out and names it), and the build time and refinement count that .ci/run prints. The ceilings were changed after the first build; see the review of the refinement change below.
   * - 9
     - A step of 1% of a 10 ps ramp makes a latch search take 50,000 steps, and a worker that keeps every plot grows to 4.5 GB.
     - serious
     - The step is a tenth of the faster of the input ramp and the output transition, one rerun at half the step checks the worst point, and plots are destroyed after measuring.
     - The half-step rerun in every cell build (otdrift/characterise/run.py, which stops the build on a move over 0.5%), tests/test_run_helpers.py for the move rule, and tests/test_measure.py for the window rule.
   * - 10
     - The kit draws mismatch only when a netlist is parsed, so an A_VT Monte Carlo by ``alter`` gives one sample per model load.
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

These cases were found by reading the plan, before the parts they concern were built. Each held for the plan. The rule that answers each is written in doc/method.rst, section Rules for parts not built yet, and each case stands in signoff/pending until its part is built and a test covers it.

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
     - Not built: ``review:setup-metastable``.
   * - 2
     - Fresh and aged grids refined apart can make the aged table read 0.4% faster than the fresh one at a grid-cell centre.
     - Fresh and aged tables of an arc share one max_capacitance and every inserted row and column.
     - Not built: ``review:shared-aged-grid``.
   * - 3
     - A pass pFET whose gate is low while it carries a 0 is counted as stressed, which doubles its duty.
     - A state is stress only when the gate is low and the source or drain is near VPWR.
     - Not built: ``review:duty-channel``.
   * - 4
     - The Monte Carlo gives nFETs no mismatch, so falling edges show almost no spread.
     - nFET A_VT is measured too, and each nFET gets a zero-mean gate source with its time-zero sigma.
     - Not built: ``review:nfet-spread``.
