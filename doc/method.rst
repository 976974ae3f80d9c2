Characterisation method
=======================

Otdrift measures each cell in one worker process, at a fresh corner and its aged twin together (see NBTI ageing). The worker writes the cell's netlist of each corner to build/CORNER/CELL.sp, loads the aged one with the kit's models (libs.tech/combined/sky130.lib.spice, the section of the corner's process without its legacy discrete models) into libngspice once, runs the fresh state on it with every gate source at 0 V, and runs every point by altering the sources and the load capacitor between transients. The netlists that the worker simulates are the ones that ``signoff`` simulates again.

Bench and decks
---------------

The deck templates in decks/ are filled in by otdrift.characterise.bench.

=============  ================================================================
Template       Contents
=============  ================================================================
bench.sp       the circuit: models, temperature, the cell, one PWL source on
               every input, one capacitor on every output, a force on every
               three-state output, the supply vvpwr that feeds VPWR and VPB
               (VGND and VNB are ground), and an integrator of the supply's
               charge (see Internal energy)
force.sp       the force of a three-state output (see Three-state output)
delay.sp       ``meas`` lines for the delay and the transition of one output edge
settle.sp      the output level at the end of a half window
leakage.sp     the operating point of one input state at gmin 1e-15 S
force_op.sp    the current into the force at a DC operating point
zcap.sp        the charge into a floating output while the force ramps it
disable.sp     the times of a disable delay and of the current's fall
current.sp     the current through the force at one time
tail.sp        the options of an energy run (see Internal energy)
stored.sp      the options of a latch's held leakage run
tail_end.sp    the delay runs' options, set again after either
=============  ================================================================

Every measurement is an ngspice ``meas``, except two charges. The supply charge of an edge is read from the integrator in bench.sp (see Internal energy), and the charge into an input pin is a trapezoid integral of the source's current over the run's own time points. ngspice's ``meas integ`` missed the supply charge by 0.1% on steps of tens of picoseconds (240.33 against 240.07 fC for inv_1's rising output at 10 ps and 131.9 fF), and at a heavy load that is 8% of the internal energy. A measurement that fails raises an error that names the cell, the corner, the arc and the point, and no point falls back to a default or a neighbour. Each plot is destroyed once it has been measured, so a worker's memory stays flat.

Input edge
----------

The input edge is the kit's normalized driver waveform, interpolated in its index_1 at the wanted slew. For sky130_fd_sc_hd this is a straight ramp whose 20% to 80% time equals the library slew. One transient gives both output edges: the related input rises at 50 ps, falls one half window later, and the run ends one half window after that.

Delay, transition, window and step
----------------------------------

Delays run from the input's input_threshold_pct crossing to the output's output_threshold_pct crossing. Transitions run between the slew thresholds and are divided by slew_derate_from_library. All thresholds come from the kit's header.

The output must settle within 1% of the supply from its rail before each half window ends. A half window that is too short is doubled, at most six times, and then the point fails with its cell, arc and point named.

The longest time step is a tenth of the faster of the point's two output transitions, and the half window, which starts where the input ramp ends, must hold eight of them, at least 200 ps. The input ramp needs no step of its own, because its corners are breakpoints of the transient, at which ngspice cuts its step. Every run uses reltol 1e-4 and trtol 1, so that ngspice's truncation error control resolves an inner node that a fast input moves faster than the output, such as node an of ebufn_1 behind a heavily loaded Z. The written energies come from the energy run (section Internal energy), whose own tolerances hold them, so the delay runs keep the default chgtol. Both sit on ladders with a ratio of √2 between rungs, starting at 0.05 ps for the step and 200 ps for the window: the step is the largest rung at or below its rule, and the window the smallest rung at or above it. A point is first run at the rungs that a guess of its transition calls for, from the points already run for the same arc and state: the transition at the same load and the nearest other slew, scaled by the ratio of the two slews' transitions at the nearest load that both have run; else linear in load at each slew, then linear in slew; or else the transition of the nearest point already run. On mux2_1's A0 to X base grid the scaled guess cut the reruns from 43 to 26 of 98 points, in a scratch run on 2026-12-20. The aged state's first guess at a point is the fresh state's transition at the same point, which the fresh state has always run first. It is run again until the rungs that its own transitions call for are the ones it ran with. A point's settings therefore follow from the point alone, so the order in which points and arcs run can't move a value. Where a transition sits on a rung boundary and the two rungs call for each other, the run with the finer step is kept. A window that does not settle is doubled, at most six times, and then the point fails with its cell, arc and point named.

The step first followed the faster of the slew and the output transition, and the window held three ramp lengths. A fast input into a heavy load then ran a 0.8 ps step over nanoseconds, and a slow input into a small load held a settled output for three ramp lengths. In a scratch run on 2026-12-20, buf_8 at 10 ps and 1.14 pF took 16,129 time points at that step and 289 at a tenth of its output transition, with delays within 0.21% of a run at a quarter of the old step. Without the tighter tolerances the half-step rerun of ebufn_1's A to Z moved cell_fall by 0.81% at 10 ps and 66 fF.

An inner node of the cell can still be moving when the output has settled, and the second edge of the run would then start from a state that a real input never leaves behind. Before the second edge starts, every node inside the cell must lie within 1% of the supply of its level at the DC operating point of that input state, which the leakage run keeps for every state. Where a node misses, the second edge is run again on its own, in a transient that starts from that operating point, and its delay, transition and energy come from that run. The choice is kept with the point, so that its half-step rerun makes the same one. Where the second edge runs on its own, the first transient ends one step after the second input edge starts, because ngspice's time points up to there are those of the whole run, and ending on the input's corner itself stopped some runs with a step too small. The last point of the same arc and state guesses the choice, and a wrong guess runs the whole transient again, so the guess saves time and moves no value (tests/test_inner_settle.py). The output must then settle within the second half window only where the second edge is measured in the run. ebufn_1 A to Z and mux2_1 A0 and A1 to X need this, because the node between the stacked devices of the off stack creeps in weak inversion for nanoseconds after the first edge. For ebufn_1 A to Z at 10 ps and 2.023 fF, cell_fall is 63.62 ps from the operating point against 62.14 ps after the rising edge (tests/test_inner_settle.py, run on 2026-12-20). The design review of this release found it (doc/design_review.rst, row 26).

After the tables are complete, every point of every table is run again at half the step of its kept run, over the same window, and compared with the kept run. A delay may move by at most 0.5% of its own value or of its edge's transition, whichever is larger, and a transition by at most 0.5% of its value. A larger move stops the build of the cell. The build logs the largest move of each arc with its point. The plan reran only the point with the fastest output edge and the point with the largest step. A design review of the driver chain reran every grid point and found the largest moves elsewhere, on transitions at middle slews and small loads, about twice the moves at the chosen points (doc/design_review.rst, row 24). The edge's transition is the base for delays because a delay near zero (a fast input into a small load, or a slow input whose output switches early) would make any move look large.

Grid and refinement
-------------------

index_1 is the input transition and index_2 the total output net capacitance. The base grid has seven geometric slews from 10 ps to default_max_transition and seven geometric loads from 0.5 fF to the output's max_capacitance. max_capacitance is the load at which the slower output edge reaches default_max_transition with the fastest input slew, over every arc and side state that drives the output. It is found by a secant search to within 0.2%, at most ten runs. Each run of the search keeps its rungs as any point does and is then run again at a quarter of its step, whose transition the search reads, because a cell's own capacitance can turn a 0.1% error in the transition into 1% of the load. The test case of a 10 kΩ resistor into 100 fF (tests/test_measure.py) found 8.46 fF against 8.20 fF by hand when the search read the kept run at a tenth of the output transition.

The centre of every grid cell is simulated. A centre misses when the bilinear interpolation of its four corners, linear in the index values as OpenSTA reads the table, differs from the simulated value by more than 2.5% of that value or 1 ps, whichever is larger, in any of cell_rise, cell_fall, rise_transition and fall_transition. For each missed cell the two edge midpoints along each axis are simulated, and the axis whose one-dimensional interpolation misses more gets a row or column through the centre. All chosen rows and columns of a round are inserted together, their grid points and the new centres are simulated, and the rounds go on until no centre misses.

A table may gain at most 12 rows and 12 columns. Its refinement, every run after the base grid and its centres, may take at most the cell's ceiling of points, which the catalogue sets from measured need with room to spare: 500 for inv_1 (which took 401 at tt_025C_1v80, and at most 409 at ff_n40C_1v95 in a design-review trial), 400 for nand2_1 (393 and 350 for its two arcs), 60 for buf_1 and buf_2 (46 and 47), 90 for buf_4 and buf_8 (72 and 74), 55 for mux2_1 (46, at six side states a point), 75 for ebufn_1 (its enable table took 64) and 10 for dlxtp_1 (none). A point costs one transient for each side state, and one for both states of a three-state arc. Every grid point beyond the base grid is a refinement run, so a table holds at most its base grid and its ceiling of points, and at most 19 by 19. With every arc at its ceiling, an energy run and a half-step run at every point of the largest table (a half-step run only for a disable table, with an energy run for each slew that it inserts), and dlxtp_1's constraint searches at their ceiling of 2,050 trial transients (section Transparent latch), the cells of this release need at most 11,097 transients a corner. A latch's opening edge takes one transient for each output edge at every run of a point, and the count takes it so. The latch's constraint searches took 1,669 trial transients at tt_025C_1v80 and 1,459 at the aged corner in the CI run of commit fdd93e9, and their ceiling lies 23% above the larger. A search past the ceiling stops the build with its cell and corner named. A test holds the catalogue under the corner ceiling of 11,500 transients. The plan's ceiling of 6,000 could not hold the eight cells, because mux2_1 runs six side states at every point, so it was raised (doc/design_review.rst, section Review of the tri-state buffer and the mux). The count leaves out window and step reruns, the max_capacitance searches, the capacitance runs and the second edges that start from an operating point, which added 13% to 14% to the tables' own count for ebufn_1 and mux2_1 in the design review's builds, and the doublings of an energy run's hold, which added 20 transients to ebufn_1's 129 energy runs at each tt corner in a build of commit 735673a. It counts transients, and a transient of buf_8 costs ten times one of inv_1, so a corner's budget also counts the time points that ngspice accepted (see Cost table and budget). The build prints, for each corner, the transients and refinement runs it took beside these ceilings. A table that still misses at a ceiling leaves its cell out of the written library, and the build names the cell with its error. inv_1 is essential, because Yosys and ABC can't map onto a library with no inverter, so a build that would leave it out fails instead. The ceilings count runs, and each cell's runs belong to one worker, so the result of a build never depends on how the workers were scheduled.

The plan's first ceilings were four insertions an axis and 400 runs a corner. A scan of inv_1 at tt_025C_1v80 (``python3 -m otdrift scan --cell sky130_fd_sc_hd__inv_1``, which simulates the base grid and its centres with no refinement, run on 2026-12-19) found that 21 of its 36 centres miss by the rule above. Misses of 3% to 4.5% of the value run through the larger slews and loads, the largest 22 ps (4.1%) on cell_rise in the grid cell from 651 ps and 8.4 fF, because delay against slew is curved over the ratio of 2.3 between neighbouring slews. With four insertions an axis, and also with eight, inv_1 still missed, so the ceilings were raised to those above. doc/design_review.rst records the change and the cases worked against it.

Driver chain
------------

buf_1, buf_2, buf_4 and buf_8 are each two inverters. The output stage of buf_N is N unit fingers (an nFET of 0.65 µm and an hvt pFET of 1.0 µm, both 0.15 µm long, as in inv_1). The input stage of buf_2, buf_4 and buf_8 is one, two or four fingers of buf_1's input stage (0.42 µm and 0.64 µm), so each input stage drives about 3.1 times its own width. buf_1 keeps a smaller output stage of 0.52 µm and 0.79 µm. Each stage is one device per type with the finger count as ngspice's multiplier m, which scales every current and charge of the device, so ngspice evaluates the model once a stage instead of once a finger. In a scratch run on 2026-12-20, buf_8 with its 24 separate fingers and with four devices of m=4 and m=8 gave the same delays and transitions to seven digits and energies within 2e-5 at three points, and the four devices took a fifth of the CPU time. The stress analysis takes the threshold of one finger (NBTI ageing). Each cell takes the area of the hd cell of the same name (3, 4, 6 and 12 sites), so that a design mapped onto these cells keeps the hd footprint.

The CI run of commit e9f6e82 (README.md, section Results) gave these figures. The tables of the three larger buffers grew to 9 by 7 or 9 by 8.

==========  ================  ===========================  ==================
Cell        max_capacitance   pin A rise and fall          refinement runs
==========  ================  ===========================  ==================
buf_1       113.1 fF          1.327 fF and 1.244 fF        46
buf_2       284.6 fF          1.315 fF and 1.162 fF        47
buf_4       569.1 fF          2.629 fF and 2.324 fF        72
buf_8       1138.5 fF         5.253 fF and 4.650 fF        74
==========  ================  ===========================  ==================

buf_8 drives 1.14 pF within default_max_transition. The OUT pin of the kit's GPIO pad cell is 0.037 pF in its Liberty (sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30.lib), so the pad and a long route to it stay well inside this limit. designs/io_macro.v drives pad_dout through buf_1, buf_2, buf_4 and buf_8, so the timed-path check runs through all four.

tests/test_driver_chain.py runs buf_8, ebufn_1's A to Z and ebufn_1's enable at each end of their slew and load range: the fastest and the slowest input, each into max_capacitance and into the smallest load. At each point the run keeps the step and window that its own transitions call for, and a rerun at half the step and a rerun over twice the window each move no delay or transition by more than 0.5%. At the fastest input into max_capacitance, where the kept step is over forty times the first rule's, the energies of buf_8 and of ebufn_1's A to Z must agree with an energy run at the first rule's step within 1%, or within 1e-6 of the load's C·V². A planted fault of signoff's faults check (tests/faults/doubled_step.patch) doubles the step, and the half-step test must then fail. In a run of the test with the fault on 2026-12-20, ebufn_1's fall_transition moved by 0.66% (A to Z) and 0.85% (enable) at the fastest input into the smallest load, and by 1.03% and 0.60% at the slowest. At max_capacitance a window of a quarter of the kept one does not settle. buf_8's delays stay positive at every point, because its output waits for its input stage, so inv_1 stands in for a negative delay: with a 1.5 ns input into 0.5 fF its output falls 62.9 ps before the input's midpoint.

max_capacitance is checked against a second simulation. The test searches buf_8's max_capacitance with the build's code and then loads a deck of its own (tests/cases/max_transition.sp) with that load, a fixed 1 ps step and 40 ns between the edges. The slower edge must reach default_max_transition within 0.5% and the faster edge must stay below it. In a run of the test on the development machine on 2026-12-19, the rising edge took 1500.4 ps and the falling edge 607.6 ps at 1138.5 fF.

ngspice-45 stops some transients with "Timestep too small" at an input breakpoint when the longest step is 0.8 ps. This was found at the end of the input ramp of buf_8 with a 1.5 ns input and 0.5 fF, and the same deck stops the same way in the ngspice command line while 0.79 ps and 0.81 ps run through. A transient that stops this way is run again one rung finer (a step smaller by √2), at most twice, and the point keeps the finer run with the step that it ran, so that its half-step rerun halves that step. The stopped run counts as a transient. The build prints each such run with its point and keeps the list in the cell's result, beside the ngspice release that ran it. The path check prints its own. Whether ngspice stops depends on the last digits of the times, so a slew of 122.4745 ps stops where 122.47 ps runs through. No transient of the build in the CI run of commit e9f6e82 needed a finer rung.

Side states
-----------

Where an arc can switch in several states of the other inputs, every state is simulated at every point, and each table entry holds the slowest state's value. Arcs with a ``when`` are simulated in the states that their ``when`` allows.

Three-state output
------------------

ebufn_1 drives Z from A while TE_B is low. A and TE_B each drive an inverter (an and te), and the output stage is a clocked inverter of an. The pFET stack has its enable device (gate TE_B) at VPWR and its data device (gate an) at Z. The nFET stack has its enable device (gate te) at Z and its data device at VGND. Devices are sized as in inv_1 (0.65 µm and 1.0 µm) and the two inverters as buf_1's input stage.

Each three-state output of the bench carries a force (decks/force.sp): a conductance from the output to a PWL level, switched by a second PWL between 0 and 1 kS, in series with a 0 V source that measures its current. At 1 kS the force is an ideal source for the cell, and at 0 S it is not there. Every ordinary run sets the force to 0 S.

The output must float before anything else is measured. At DC operating points, with the force holding Z at each rail in every input state where three_state is true, the force may draw at most 1% of the least current that it draws from the enabled output at the opposite rail. Otherwise the build stops and says that the output is not a three-state output. A three_state condition that is never true, or always true, is refused by the catalogue.

Z's capacitance is measured with the cell disabled. The force ramps Z up and down with the driver waveform of the middle slew, and the charge that flows into Z while it moves, divided by the supply, is the capacitance of that edge. The largest over both edges and the floating input states is written as the capacitance of Z. It depends on A, because an enabled data pFET joins its internal node to Z. The charge over each whole settled edge is kept in the result as the second method, as for input pins. It can only be larger, because it also holds what an internal node takes through an enabled data device after the ramp has ended, and tests/test_output_capacitance.py requires the value while Z moves to lie within 10% below it. A run of that test on the development machine on 2026-12-20 gave, at 122.5 ps:

==========  ====================  ====================
State       rise (whole edge)     fall (whole edge)
==========  ====================  ====================
!A&TE_B     0.511 fF (0.512 fF)   0.511 fF (0.512 fF)
A&TE_B      1.523 fF (1.601 fF)   1.421 fF (1.503 fF)
==========  ====================  ====================

tests/test_three_state.py measures an ideal 5 fF capacitor in place of the cell with the same code and reads 4.989 fF. The 0.22% shortfall is ngspice's first step after the ramp starts, whose charge ``integ`` counts only half of, and it shrinks with the step.

OpenSTA adds the capacitance of a driver pin to its net (tests/test_report_net.py confirms it with report_net), so the index_2 of every table of Z is the total net capacitance with Z's own capacitance in it, as in the kit's tables. The bench loads Z with the index less Z's capacitance. The first load of the base grid is 0.5 fF plus Z's capacitance, and max_capacitance is found in the same terms. The timed path through ebufn_1's A to Z agrees with ngspice within 0.9% in this convention. The load's C·V² that the energy of a rising edge leaves out is taken at the index too, so it holds Z's largest capacitance (1.52 fF, with A high), while Z measures 0.51 fF with A low. At the smallest loads this C·V² is more than the supply gives the rising edge, and A to Z's rise_power is slightly negative (−0.55 fJ at 53.1 ps and 2.02 fF in the library of the CI run of commit d1c6734). Its sum with fall_power is what a toggling net draws.

``signoff`` loads Z in its own deck with the index itself, beside Z's own capacitance in the netlist, so it simulates every point of these tables 1.52 fF heavier than OpenSTA reads them. At the first index (2.023 fF, a load of 0.5 fF) its A to Z cell_rise came out 20.6% slower than the table, and its enable and energy items of Z missed the same way, each by the 1.52 fF. These items stand in signoff/pending as a fault of the tool. tests/test_three_state_tables.py stands in for them: a hand-written deck (tests/cases/ebufn_tables.sp) that holds Z with a switch instead of the force, starts each edge from its operating point and loads Z with the index less the capacitance written on the pin, checks the A to Z and enable tables of the committed library at a grid point and a point between grid points within signoff's 5% or 2 ps, and A to Z's rise_power and fall_power at the grid point within 10%.

**Enable.** One transient gives both three_state_enable edges. With A high, the force holds Z low and lets go 12.5 ps before TE_B starts to fall, so Z rises from the opposite rail. TE_B then rises again, A falls, the force holds Z high and lets go, and TE_B falls once more, so Z falls from the opposite rail. Delays, transitions, windows and steps follow the rules of the other arcs, and the table is refined in slew and load like theirs.

**Disable.** Otdrift's own definition, because ``signoff`` does not simulate three_state_disable. The force holds Z at the rail opposite to the one that the cell drives it to, as an ideal source, and the disable delay runs from TE_B's input threshold until the current through Z falls to 10% of its enabled value for the last time in the window. One transient gives both edges: first the high output (Liberty's cell_fall, 1 to Z), then the low one (cell_rise, 0 to Z). The table is one-dimensional in the TE_B slew, and its slews are refined by linear interpolation with the 2.5% or 1 ps rule. The current's fall time from 90% to 10% sets the step and window of each run and is not written. rise_transition and fall_transition are written as scalar zeros, because a floating output makes no transition and OpenSTA warns on a disable arc without them. tests/test_three_state.py checks one point against a second method, the times at which the gate nodes of the enable devices cross their thresholds: TE_B rising past VPWR less the |Vth| of the pFET enable device, and te falling past the Vth of the nFET enable device, each threshold taken from the device's own operating point with the output enabled. A run of the test on the development machine on 2026-12-20 gave these values at the base grid's third slew (53.1 ps), with |Vth| of 0.860 V and 0.821 V:

==============  ==================  =============
Edge            Disable delay       Gate crossing
==============  ==================  =============
1 to Z (fall)   2.88 ps             1.99 ps
0 to Z (rise)   28.18 ps            23.59 ps
==============  ==================  =============

The 0 to Z delay must lie between 0.8 and 1.5 times the gate crossing, and the 1 to Z delay within 2.5 ps of it, which a factor of 2 or an exchange of the two edges breaks. At this slew the current falls to 10% a few picoseconds after the gate crosses. Half the 1 to Z delay lies too near the gate crossing to be caught this way, so the test also measures the disable delay in a hand-written deck with an ideal source on Z (tests/cases/ebufn_disable_gates.sp), which must agree within 0.5 ps.

At slow slews the 1 to Z edge has a quasi-static second method. With A high and Z held at 0 V, DC operating points over TE_B give the level V10 at which the current through the force falls to 10% of its value with TE_B low, and because the input ramp is straight the delay is (V10 − 0.9 V) / 1.8 V times the ramp length. In the same run of tests/test_three_state.py, V10 was 0.7907 V, and at 650.7 ps the method gave −65.85 ps against −67.25 ps from the bench (ratio 1.02). The ratio must lie between 0.8 and 1.25, which half or twice the delay or the 0 to Z value (+27.8 ps) would leave. The method holds only from about 650 ps upward, because it sees only the channel current of the pFET enable device. The stack's internal node discharging into Z and te coupling into the nFET stack add two nearly fixed charges, which nearly cancel at 650.7 ps (ratio 1.10 at 1.5 ns, 0.79 at 282 ps, and of the wrong sign below about 100 ps). It does not hold for 0 to Z at any slew of the grid, because te lags its DC level.

The 1 to Z delay turns negative from a slew of about 80 ps and reaches −168 ps at 1.5 ns, and the 0 to Z delay is −17 ps at 1.5 ns. With a slow TE_B the enable devices cut the current to 10% before TE_B reaches its threshold. OpenSTA then releases the bus that much before TE_B's threshold, which matters for a hand-over between two drivers of one net.

The current through Z can cross 10% more than once. With the enable devices of both stacks at the rails, as first built, te coupled into the internal node of the nFET stack, and the current of the 1 to Z edge rose again where TE_B's ramp ended. The crossing then jumped by 5.5 ps (first crossing) or 6.3 ps (last crossing) within 0.1 ps and 3.5 ps of slew near 38 ps, and no refinement could meet the rule. With both enable devices at Z, the enable table kept inserting loads to its ceiling, because the charge of the stack's internal node reaches Z as soon as the enable device turns on. With the pFET enable at VPWR and the nFET enable at Z both tables pass.

**Energy.** Z carries two internal_power groups related to TE_B, one for each level of A, as the kit's ebufn_1 does:

==========  =====================================  =====================================
``when``    rise_power                             fall_power
==========  =====================================  =====================================
A           enable, Z to 1, in the enable grid     disable, 1 to Z, in the disable slews
!A          disable, 0 to Z, in the disable slews  enable, Z to 0, in the enable grid
==========  =====================================  =====================================

Every point of the finished enable table takes one held run, in which Z is free at every edge. With A high the force holds Z low and lets go 12.5 ps before TE_B falls, the driver raises Z, and after the hold TE_B rises again from the settled, enabled state. The force then takes Z high, A falls, and after a second hold the force lets go before the enable that lowers Z and the disable that follows it. Each edge is counted and held as in Internal energy, less the leakage of the state that it ends in, and the enable that raises Z leaves out the index's C·V². Both levels of A share the run, because a run for each would have put the catalogue's worst case over the corner ceiling, and ebufn_1's ceiling came down from 95 to 75 refinement runs to make room for one. The disable energies are taken from the runs at the first load index of Z (2.023 fF), at every slew of the disable table, and a slew that the enable table lacks gets a run of its own. The runs at the other loads do not hold their disables to the leakage, because a floating Z drifts for longer on a heavier load. A disable is never measured with Z held: with the force at the opposite rail, as in the delay run, the disable of the high output at 1.5 ns drew +74.4 fJ in a scratch run on 2026-12-20 (tests/faults/forced_disable.patch), because the driver sources current into the force until TE_B has turned it off.

tests/test_three_state_energy.py runs both arcs at 10 ps and 1.5 ns, at the first load index, through the build's code to the written groups, and compares each edge with a hand-written deck (tests/cases/ebufn_energy.sp). The deck holds each Z with a switch, gives each level of A a copy of the cell with its own supply, and integrates over the windows that the build's run settled on. Each edge must agree within 0.05 fJ. In a run of the test on the development machine on 2026-12-20, the disable of the high output at 1.5 ns took −2.543 fJ against −2.543 fJ from the deck, and the enable that raises Z 7.253 fJ against 7.250 fJ. The test must fail with either planted fault: the disable energies taken from the forced delay run (tests/faults/forced_disable.patch), or the enable's rise and fall exchanged (tests/faults/enable_swap.patch).

OpenSTA 3.1.0 charges these groups only when Z's data toggles, never for an enable or a disable on its own. In a run of ``report_power`` by the design review of this release on 2026-12-20, on one ebufn_1 driving a port with 0.5 fF, 10 ps inputs and an activity of 0.2, TE_B toggling with A held gave no internal power, A toggling alone 99.0 nW, and both toggling 71.8 nW. OpenSTA weighs the TE_B groups by TE_B's share of the input activity and takes the mean of their rise and fall entries, so the negative disable energies lower the power of a data toggle whenever TE_B moves. The kit's library, whose TE_B groups have the same form, gave no internal power for TE_B alone, 242 nW for A alone and 265 nW for both in the same script.

A floating Z drifts on leakage towards its operating point (1.43 V with A high at 25 °C), which it reaches only after tens of milliseconds, so the energy of a disable moves with the hold at which the supply current comes within 1% of the leakage. The disable of the high output at 10 ps and 2.023 fF took −3.80 fJ with a hold of 1 ms, −4.03 fJ with 4 ms and −4.21 fJ with 8 ms, in scratch runs on 2026-12-20. Each disable window opens on a flat corner of TE_B's wave 12.5 ps before its ramp, because after a long step ngspice enters an edge in steps of a tenth of the way to its next breakpoint (250 ps into a 1.5 ns ramp), which put that energy at 1.5 ns 0.18 fJ high. The run's longest step stays 20 µs, the step of the first hold, because from a hold of 8 ms on the force's corners stopped runs with "Timestep too small".

Multiplexer
-----------

mux2_1 is an AND-OR-invert of A0 with the inverse of S and A1 with S, followed by an output inverter (0.42 µm devices in the first two stages, 0.65 µm and 1.0 µm at the output). Every arc of mux2_1 carries a ``when`` of the side pins that its states hold fixed: A0 to X when !S, A1 to X when S, and S to X as a positive_unate arc when !A0&A1 and a negative_unate arc when A0&!A1. A0 and A1 each switch X in two states of the other data input, and their tables hold the slower value of the two at each point.

Transparent latch
-----------------

dlxtp_1 follows the kit's latch. GATE drives an inverter (gn) and a second one (g), and D drives an inverter (dn). A clocked inverter of dn drives the storage node m while GATE is high. m drives mb, and mb drives both Q and a second clocked inverter back onto m, which holds the level while GATE is low. Q sits at m's level. The netlist uses the kit's widths, except that the three 0.36 µm special_nfet_01v8 devices of the kit's netlist are nfet_01v8 devices of 0.42 µm, because the combined models hold no special_nfet_01v8 and reject nfet_01v8 at 0.36 µm ("could not find a valid modelname").

=====================  ==========================================================
Table                  Definition
=====================  ==========================================================
D to Q                 combinational, positive_unate, with GATE high
GATE to Q              rising_edge, non_unate: Q's rise with D high after the
                       latch held a low level, and its fall with D low after it
                       held a high level
setup_falling of D     GATE's falling threshold crossing less D's, the least at
                       which the latch still takes the new level
hold_falling of D      D's threshold crossing less GATE's falling one, the least
                       at which the latch still keeps the old level
min_pulse_width        the least GATE high pulse, from its rising to its falling
of GATE                threshold crossing, that writes D into the latch
=====================  ==========================================================

**Opening edge.** Q's rise (D high) and fall (D low) after GATE opens take one transient each. The latch starts closed and holding the old level, with D at that level. A closed latch has two operating points, so a force in the bench (decks/force.sp, an ideal source through 1000 S) holds the storage node m at the old level while ngspice finds the operating point, and lets go between 12.5 and 25 ps. D then moves to the new level by a 10 ps edge at 50 ps, and GATE opens 200 ps later with the point's slew. When GATE opens, Q and every inner node that drives a gate (dn, g, gn, m and mb) must lie within 1% of the supply of their levels at the end of the held state's leakage run, and Q must settle within the half window after the edge, or the window doubles. The nodes inside the series stacks (ni, pi, nf and pf) drive no gate, and with both of their devices off they sit wherever leakage and the last edge left them, so they are not compared. The force draws no current once it has let go, and the netlist that signoff simulates has none. The energy of each opening edge comes from the same run with a hold after the edge, as for a combinational arc (Internal energy).

The D edge shortly before GATE opens is the slow case. The fast D edge couples the node between the input nFETs below ground (−0.39 V when GATE opened, in a scratch run), and nothing drives it back before GATE opens. Starting from the operating point with D already at the new level read cell_rise 5.1 to 5.3 ps faster at five table points (186.56 against 191.87 ps at 10 ps and 0.5 fF) and 2 to 3% under signoff's own runs, which write the level with 50 ps edges. With the D edge a half window before GATE opened, four of signoff's points from the same build agreed within 0.4% (256.54 against 255.90 ps at 23.05 ps and 8.12 fF), in scratch runs on 2026-12-20. A first build that wrote the level by a whole sequence in one transient (GATE closes, D moves, GATE opens) cost four more edges a point.

**Setup, hold and pulse width.** Each constraint is searched at every point of its table's grid, with Q loaded by the first load index (0.5 fF). index_1 is GATE's slew (related_pin_transition) and index_2 D's slew (constrained_pin_transition). rise_constraint is the table of D rising and fall_constraint that of D falling. Each trial is one transient from the open latch holding the old level, and is read one half window after its last input edge has ended. The half window is that of Q's transition at the point's D slew (GATE's slew for a pulse width) in the D to Q (GATE to Q) table at that load, linear in the slew between the table's rows.

* A setup trial passes when Q ends within 10% of the supply from the new level and the D to Q delay (D's threshold to Q's) lies within 10% of its value at the bracket's high end, where D has settled long before GATE falls.
* A hold trial passes when Q never leaves 10% of the supply from the old level, up to and at the read.
* A pulse-width trial starts with the latch closed on the old level and D at the new one, which D reaches by a 10 ps edge a half window before the pulse. GATE then rises and falls at the point's slew, and where the two edges overlap the pulse is cut where they meet. It passes when GATE comes within 10% of the supply of its high rail, Q ends within 10% of the new level, and the GATE to Q delay lies within 10% of its value at the bracket's high end. A pulse that stops short of the rail fails without a run, because it is no logic pulse even where the latch takes it, so the written width is at least 0.8 of GATE's ramp length (2.0 ns at 1500 ps). Both levels of D are searched, and the wider pulse is written, so the table is one-dimensional in GATE's slew.

The delay rule keeps the written value away from the metastable point, where the level is still stored but Q arrives far later than its table says. At 10 ps on both pins, setup of D rising is 145.75 ps with the rule and 141.75 ps on the stored level alone, where D to Q takes 298.92 ps against 215.76 ps at an ample margin (tests/test_latch.py, run on the development machine on 2026-12-21).

The written value is the least multiple of 0.25 ps at which the trial passes, and the multiple below it must fail. The setup and hold bracket runs from the longer of the two ramp lengths and a half window before the boundary to as far after it, and the pulse-width bracket from zero to GATE's ramp length, the GATE to Q delay and two half windows. A setup and a pulse width first run the bracket's high end, whose delay the rule needs. A search with no guess then runs both ends of the bracket and bisects the multiples between them. A search with a guess starts at the multiple at or above it and steps away by one multiple, doubling each step, until the outcome turns, and then bisects. Where a step reaches an end of the bracket, a low end that passes or a high end that fails stops the build with an error that names the search, because the boundary lies outside the bracket. Every trial is run once, and the value does not depend on the guess wherever the outcome turns once across the bracket. In two builds of 2026-12-21 whose setup searches started from other guesses, the 312 values of both states were the same, and in the design review's runs 24 searches at both corners each gave one value from no guess and from guesses 30 and 100 ps to either side.

The guess is the same point's value in the state that ran first, for the aged state. In the fresh state it is, for a setup, the D to Q delay of its own high-end trial, because setup of D rising lies a nearly fixed time (70 to 71 ps at GATE 10 ps) before it; for a hold, the negative of the point's setup, because the two add up to a nearly fixed time; and for a pulse width nothing, but never below the rail rule's floor. To each base the guess adds the trend of the value less its base over the points already found, from the three neighbours before it as if the table were a sum of its two axes, else straight on from the two before it in its row or its column. In the build of 2026-12-21 a fresh search took 7.2 trial transients and an aged one 6.0, most of them where a row or column starts.

A trial's longest step is 0.8 of Q's transition, eight times the step of the tables, since it only judges a level and a delay against 10%. In scratch runs on 2026-12-21, 49 of 52 searches of D rising with GATE at 650.7 and 1500 ps moved by at most one multiple (0.25 ps) at 0.4 of the transition, and the largest move was 1.0 ps (setup at GATE 1500 ps and D 282.3 ps). After each search, trials a margin beyond its last passing and last failing value are run again at half the step and must keep their outcomes, or the build fails. The margin is the resolution or 0.5% of Q's delay at the point, whichever is larger, as the half-step check of the tables allows 0.5%, so 1.08 ps for setup at 10 ps slews. Hold is the most sensitive, because its glitch rule reads the largest sampled point of Q.

The second method is a linear sweep of the offset in steps of half the resolution around the written value (tests/test_latch.py). In its run on the development machine on 2026-12-21, the sweep's boundary equalled the written hold of D rising (−140.75 ps) at 10 ps slews, and lay 0.125 ps below the written setup of D rising (145.75 ps) and pulse width of D high (122.25 ps), within the resolution.

**Constraint grids.** Each table takes its grid from the catalogue, as positions on the base slews and the midpoints of their intervals (10, 16.5, 23.1, 38.1, 53.1, 87.8, 122.5, 202.4, 282.3, 466.5, 650.7, 1075.4 and 1500 ps), and every grid starts at the first and ends at the last. OpenSTA reads a constraint table bilinearly in the two slews, and between grid points that reading must lie within 5% or 2 ps of the build's own search, the bound of the delay tables.

=====================  =====================================  ==================================
Table                  GATE slews (index_1)                   D slews (index_2)
=====================  =====================================  ==================================
setup and hold,        10, 122.5, 282.3, 466.5, 1075.4,       10, 53.1, 122.5, 202.4, 282.3,
D rising               1500 ps                                466.5, 650.7, 1075.4, 1500 ps
setup and hold,        10, 122.5, 202.4, 282.3, 466.5,        10, 122.5, 202.4, 282.3, 466.5,
D falling              650.7, 1075.4, 1500 ps                 650.7, 1075.4, 1500 ps
pulse width            10, 23.1, 53.1, 87.8, 122.5, 1500 ps   none
=====================  =====================================  ==================================

The grids come from a scratch scan of both tt corners on 2026-12-21, which ran the build's search of every table at all 13 by 13 positions. A table's value bends in both slews, so a straight line over a wide interval misses the knee: hold of D falling is 17.0 ps at GATE 122.5 ps and 294.5 ps at 1500 ps with D at 10 ps, but already 98.5 ps at GATE 430 ps and D 35 ps. The tables of D rising are close to linear in GATE's slew up to 122.5 ps and share the grid above, which met the bound at every other position of the scan, at most 0.79 of it. The pulse width is flat up to a kink near 90 ps and then follows the rail rule, linear in the slew, so it needs no position above 122.5 ps. A hold searches from the setup at the same grid point, so the catalogue refuses a hold whose grid is not its setup's.

The tables of D falling share one grid too. Their values cross zero along the diagonal of the table, where GATE's and D's slews are alike and the bound is 2 ps, and on the 7 by 7 base grid the reading missed the scan's searches by up to 2.19 times the bound (aged setup at GATE 466.5 ps and D 282.3 ps, −24.50 against −20.12 ps). Their grid of GATE and D at 10 ps and at every position from 122.5 to 1500 ps met the bound at every scan point (at most 0.64 of it) and, in the design review's runs of 2026-12-21, at 196 quarter points of each table and corner (at most 0.70). Their 128 searches a corner took about half of the constraint trials in the CI run of commit fdd93e9, 1,669 at tt_025C_1v80 against 862 without them in the CI run of commit 30d44a7 (section Grid and refinement).

tests/test_latch_tables.py checks each written table of both samples at the centre of every grid cell, which lies off the grid in both axes and includes the last interval of each, against the build's own search on the netlist that the build characterises. In its run on the development machine on 2026-12-21 the worst centres of D falling were 0.63 of the bound fresh (setup at GATE 863.1 ps and D 558.6 ps, −35.25 against −34.00 ps) and 0.69 aged (the same point, −47.25 against −45.63 ps), those of D rising 0.50 fresh and 0.66 aged (hold at GATE 1288 ps and D 863.1 ps), and the pulse width at most 0.20. The same test searches the reported points of D falling: hold at GATE 430 ps and D 35 ps took 98.50 ps fresh and 116.00 ps aged against the tables' 97.56 and 114.78 ps, setup at GATE 35 ps and D 430 ps 159.50 and 178.25 ps against 158.30 and 176.99 ps, and hold at GATE 800 ps and D 70 ps and at GATE 250 ps and D 35 ps at most 0.32 of the bound. Hold and setup of D rising at the first two points read within 0.17 of it. A scratch run on 2026-12-21 searched 160 quarter points (a quarter and three quarters of every interval in both axes) of each D-rising table and 10 of the pulse width at both corners, and found at most 0.53 of the bound (aged setup of D rising at GATE 1181.5 ps and D 70.5 ps, 33.00 against 31.94 ps).

**Input energy.** D and GATE each carry an internal_power table of their own, in the slew alone: the energy of each edge of the pin while Q stays where it is, the larger of the two held levels. D toggles from the operating point of the closed latch, whose level the force on m picks as for the opening edge, and GATE closes and opens from the operating point with GATE high and D at the held level. Each edge is held until the supply current is back at the leakage, as in Internal energy. The output's rise_power and fall_power hold the whole event, as for the other cells, so a tool that adds the pin's table to an event that also switches Q counts the pin's own part of that event twice.

Pin capacitance
---------------

rise_capacitance and fall_capacitance are the charge that the input source delivers while the input moves, from a quarter window before its ramp to the end of the ramp, divided by the supply. They are measured at the middle slew of the base grid, with the arc's output loaded by the middle load of its base grid, in the first side state of the first arc from the pin. capacitance is the larger of the two. The charge over the whole settled edge is kept in each cell's result as the second method (rise_whole_edge and fall_whole_edge). It depends only on the two end states, so it can't tell rise from fall, and it holds the whole Miller charge of an output that switches after the ramp has ended.

For pin B of nand2_1 at 122.5 ps and 8.41 fF, the build in the CI run of commit 8f39c57 (README.md, section Results) gave these values:

============  ===============  ===============
Method        rise             fall
============  ===============  ===============
while moving  1.916 fF         1.757 fF
whole edge    2.021 fF         1.997 fF
============  ===============  ===============

The whole-edge values were the written ones before this change. tests/test_edges.py holds a case whose input couples to a node that switches fast one way and slowly the other, so that the two edges draw 25 fF and 15 fF while the input moves and 25 fF over the whole edge.

Leakage
-------

Leakage is the supply current times the supply at a DC operating point, for every input state, each written with its ``when``. The operating point runs at gmin 1e-15 S because the default gmin adds picowatts that are larger than the off-state leakage of a small cell. cell_leakage_power is the mean over the states.

A closed latch has two operating points, so each level that dlxtp_1 holds with GATE low is measured by a transient that starts at the state's operating point, whose level the force on m picks as for the opening edge. The run holds with the settings of decks/stored.sp until the supply current changes by less than 1% over the last half of the hold (1 ms, doubling at most four times). Every inner node must end within 1% of the supply of its level at the operating point, or the build stops with the nodes named. The state is written with Q in its ``when`` (D&!GATE&Q), so dlxtp_1 has six states. The node levels at the end of the run stand in for the state's operating point in the settle checks of the opening edge.

The run starts from the operating point because a node inside a series stack with both of its devices off can take more than 4 ms to reach its level, while the supply current moves by less than 1% on the way. The first leakage runs set the level up by a transient instead, in which GATE fell with D at the held level and D then moved to its level in the state. In D&!GATE&Q that left ni, between the input nFETs, at 0.789 V after 1 ms and still falling by about 0.09 V a millisecond, where the operating point holds it at 0.026 V, and the leakage read 8.3570 against 8.3786 pW. In !D&!GATE&!Q, pi sat at 0.751 against 1.797 V, and the leakage read 9.9768 against 9.9799 pW (scratch runs on the development machine on 2026-12-20). The second method (tests/test_latch.py) is an operating point of a second deck whose nodesets are the levels at the end of the run, and the two must agree within 0.1%. In its run on the development machine on 2026-12-20 they agreed within 0.003% in all four held states (12.5077 against 12.5081 pW for D&!GATE&!Q, the largest difference).

Internal energy
---------------

The energy of an output edge is written as rise_power and fall_power in the timing grid of the arc, in the library's energy unit (capacitive_load_unit times voltage_unit squared). It comes from a second transient at every point of the finished table, whose two edges lie a hold of 1 ms apart. An edge's energy is the charge that vvpwr delivers from a quarter window before its input edge until the next input edge (or the end of the run), times the supply, less the leakage of the state that the edge ends in over that time, and less the load's C·V² on the edge that charges the load. The hold doubles, at most four times, until the supply current at the end of each hold is within 1% of the leakage of the state (or 1 fA), so that each edge holds all that it draws and the second edge starts from a settled state. The delay run measures the same quantity over its own half window, and what the whole edge holds beyond it is logged as the edge's tail.

The energies first added the tail run's charge after the delay run's windows to the delay run's window energies, and counted the first edge's tail from where the delay run's second window ends. The first edge's charge between the end of its own window and that point went to the second edge, or nowhere where the second edge was run again from its operating point. With the half window of eight output transitions this grew, and the design review of the cost repair found it (doc/design_review.rst, row 38).

The energy run uses trapezoidal integration with reltol 3e-6, trtol 1, chgtol 1e-17 and abstol 1e-14, a longest step of 1/50 of the hold, and the operating point's gmin of 1e-15 S, so that its steady current is the leakage that the operating point measured (decks/tail.sp). The supply's charge is read from an integrator in the bench, a 1 µF capacitor (c_charge in decks/bench.sp) that takes a copy of vvpwr's current, so ngspice integrates that current by the same rule as every charge of the cell, step by step. Under trapezoidal integration that rule gives every capacitance exactly the charge that its end voltages call for, so the load's charge, which can be a hundred times the internal energy, adds no error of its own. Under gear integration it does not, and the energies of a rising edge into a heavy load came out low by up to 0.3%. The capacitor is biased at 1 V through 1 TΩ, so that its own charge is too large for its truncation check to cut a step, and the copy starts after the operating point. On long steps each point's current alternates about the step's mean by up to tens of nanoamps, so the check that the current is back at the leakage reads the mean over the last whole time step of each window (``step_mean`` in bench.py). Every window ends within its lead (a quarter of START) before a time point, where ngspice cut its step at the next input edge or ended the run, and tests/test_held_energy.py holds this on inv_1. A latch's held leakage run has no charge to integrate, and it keeps gear integration (decks/stored.sp). The delay runs then go back to their own settings.

The energies were first the trapezoid integral of vvpwr's current over the run's own time points. ngspice takes the first step after every input corner by backward Euler, and over that step the trapezoid rule misses half the step's change of current times its length. The step's length follows from the steps before it, so after a hold it can be close to a picosecond, and it starts where the current jumps. tests/test_held_energy.py holds a case (tests/cases/supply_coupled.sp) whose input is coupled to VPWR through 5 fF, so that each edge moves C·V² (16.2 fJ) through the supply. Its edge after a hold of 1 ms read 15.795 fJ by the trapezoid rule and reads 16.200 fJ from the integrator, which the test requires within 0.1%. The integrator moved the energies of the edges that follow the hold and left those of the first edge, which starts from the operating point, within 0.0002 fJ. It left every delay and transition of inv_1, nand2_1 and dlxtp_1 unchanged to the last digit at two points of every arc (10 ps and 0.5 fF, and 1500 ps with 100 to 142.4 fF), and moved the operating points of the leakage by up to 0.03% (nand2_1's !A&B). These moves come from a scratch run of bench.edge_energies at a first hold of 1 ms on the development machine on 2026-12-20:

==============  =================  ====  ==============  ==============  ======
Arc             Point              Edge  Trapezoid rule  Integrator      Move
==============  =================  ====  ==============  ==============  ======
inv_1 A to Y    10 ps, 0.5 fF      rise  4.6925 fJ       4.7379 fJ       +0.97%
inv_1 A to Y    122.5 ps, 8.41 fF  rise  4.7548 fJ       4.7977 fJ       +0.90%
inv_1 A to Y    10 ps, 142.4 fF    rise  5.4787 fJ       5.5208 fJ       +0.77%
inv_1 A to Y    1500 ps, 142.4 fF  rise  5.1455 fJ       5.1729 fJ       +0.53%
nand2_1 B to Y  10 ps, 0.5 fF      rise  8.0323 fJ       8.0765 fJ       +0.55%
nand2_1 B to Y  122.5 ps, 8.41 fF  rise  7.8115 fJ       7.8544 fJ       +0.55%
nand2_1 B to Y  1500 ps, 131 fF    rise  8.1562 fJ       8.1600 fJ       +0.05%
buf_8 A to X    10 ps, 0.5 fF      fall  48.5618 fJ      48.7274 fJ      +0.34%
buf_8 A to X    122.5 ps, 60 fF    fall  51.7373 fJ      51.8707 fJ      +0.26%
buf_8 A to X    1500 ps, 1054 fF   fall  58.1417 fJ      58.2544 fJ      +0.19%
==============  =================  ====  ==============  ==============  ======

The trapezoid rule also tied these energies to the hold, through the steps before the edge. With a first hold of 2 ms, inv_1's rise at 1500 ps and 142.4 fF read 5.1298 fJ and nand2_1's at 1500 ps and 131 fF 8.1518 fJ, and from the integrator they read 5.1730 and 8.1600 fJ.

The energy run first took gear integration at reltol 1e-6 and a longest step of 1/400 of the hold, then gear at reltol 3e-6 and 1/50, until the cost table showed it at a third of a corner's core-seconds. A scratch run on 2026-12-20 compared gear at reltol 3e-6 and the present settings with trapezoidal and gear runs at reltol 1e-7, through the bench's energy runs, at 146 edge energies of inv_1, nand2_1, mux2_1, buf_1, buf_8 and dlxtp_1 (the range ends of every arc, a middle point and the latch's input energies). At the 119 edges where the two references agreed within 0.05%, gear at 3e-6 missed by a median of 0.030% and at most 0.699%, and the present settings by a median of 0.018% and at most 0.706%. At the other 27, where the references differed by up to 2.5%, the medians were 0.162% and 0.091% and the largest misses 2.15% and 1.54%. The present settings took 17% less CPU time on these runs. nand2_1 B to Y's rise at 1500 ps and 131 fF was 8.0987 fJ under gear at 3e-6 and 8.1562 fJ under the present settings, against 8.1595 and 8.1508 fJ from the two references, and buf_8's rise at 1500 ps and 1054 fF 41.054 fJ and 41.188 fJ, against 41.187 and 41.176 fJ. The 0.1% holds at most points and not at every point (signoff/pending, review:tail-accuracy). These comparisons read every energy by the trapezoid rule, before the integrator.

dlxtp_1's input energies grew with the hold for three reasons, which scratch runs on the development machine on 2026-12-20 took apart. First, the held leakage of D&!GATE&Q was 0.26% low (Leakage), so D's rise with Q high gained 0.021 fJ for every millisecond of hold. Second, the trapezoid rule read the first nanosecond of that edge as 1.1246 fJ after a hold of 1 ms, whose first step after the input corner was 0.12 ps, and as 1.1634 fJ after 2 ms, whose first step was 0.84 ps, while every node of the two runs agreed within 3 mV. With that step counted by backward Euler the two read 1.1199 and 1.1190 fJ. Third, D's runs started 200 ps after GATE fell, and D's first edge carried the end of GATE's edge, with m 19 mV short of its rail and nf at 1.03 against 1.48 V. From the operating point, D's fall with Q high reads 4.953 against 5.347 fJ and its rise with Q low 1.091 against 1.363 fJ. The rest of D's move is ni, which D's rising edge couples to −0.36 V and which takes about 2 ms to come back, so D's rise with Q high reads 1.3315 fJ after 0.5 ms and 1.3415 fJ after 4 ms.

tests/test_held_energy.py requires D's energies at 10 ps with first holds of 1 ms and 2 ms to agree within 1%, with Q high and with Q low. In its run on the development machine on 2026-12-20 they agreed within 0.18%. The table gives the energies at 10 ps before the three changes (a scratch run of commit 5660f0b) and after them (that test for D, and a scratch run for GATE):

====  =  ====  ============  ============  ============  ============
Pin   Q  Edge  Before, 1 ms  Before, 2 ms  After, 1 ms   After, 2 ms
====  =  ====  ============  ============  ============  ============
D     1  rise  1.3628 fJ     1.4249 fJ     1.3370 fJ     1.3394 fJ
D     1  fall  5.3467 fJ     5.3467 fJ     4.9537 fJ     4.9541 fJ
D     0  rise  1.3622 fJ     1.3624 fJ     1.0912 fJ     1.0916 fJ
D     0  fall  5.0174 fJ     5.0222 fJ     5.0536 fJ     5.0549 fJ
GATE  1  rise  4.5336 fJ     4.5508 fJ     4.4869 fJ     4.5035 fJ
GATE  1  fall  9.0344 fJ     9.0346 fJ     9.0130 fJ     8.9915 fJ
GATE  0  rise  4.5248 fJ     4.5616 fJ     4.4781 fJ     4.5151 fJ
GATE  0  fall  9.1147 fJ     9.1152 fJ     9.1117 fJ     9.1085 fJ
====  =  ====  ============  ============  ============  ============

GATE's energies still move with the hold, by up to 0.83% from 1 ms to 2 ms and 1.6% from 2 ms to 4 ms (its rise with Q low reads 4.5863 fJ after 4 ms). GATE's fall leaves a node of the input stack floating (ni with Q high, pi with Q low), and that node drifts towards the held state's level for more than 4 ms (ni was still at 0.529 V after 4 ms, against 0.026 V at the operating point). Meanwhile the supply draws 0.25% less than the held state's leakage, so GATE's fall with Q high loses 0.021 fJ a millisecond. GATE's rise draws more the further that node has drifted: with Q high, ni stood at 0.789, 0.697 and 0.529 V after holds of 1, 2 and 4 ms, and GATE's rise drew 4.498, 4.536 and 4.608 fJ in its first 100 µs. GATE's run with Q low stopped with a step too small at a hold of 16 ms. These energies stay an open item (signoff/pending, review:held-energy-hold).

The tail is large where an internal node goes on charging after the output has settled. In nand2_1, the node between the series nFETs charges through the A nFET after a rising output of B to Y, in subthreshold, for hundreds of microseconds. At 122.5 ps and 8.41 fF, B to Y's rise_power rose from 7.501 fJ (the window alone) to 7.846 fJ, a tail of 0.345 fJ or 4.4% of the written value, in the CI run of commit 8f39c57. The largest tails of that build were 0.423 fJ (5.2% of rise_power) on nand2_1 B to Y, 0.096 fJ (1.8%) on inv_1 and under 0.001 fJ on buf_1. inv_1's tail is the end of its output's exponential approach to the rail, which the window's 1% rule leaves out. Scratch runs on 2026-12-19 compared the tail run with runs at finer steps, and came within 0.003 fJ at three points: 0.0961 against 0.0968 fJ on inv_1 at 10 ps and 21.65 fF, and 0.0626 against 0.0648 fJ at 10 ps and 142.4 fF (each against a 100 ns hold at the delay run's step), and 0.3451 against 0.3423 fJ on nand2_1 B to Y at 122.5 ps and 8.41 fF (against a longest step of 25 ns). The tail run's first settings (reltol 1e-5, default chgtol and abstol) missed up to 0.058 fJ of these tails, which the design review of the repairs found. tests/test_measure.py holds a case with a 10 ns node behind 1 MΩ, whose falling edge draws C·V² within 1% only with its tail.

Cost table and budget
---------------------

Each cell job keeps its cost by run kind and corner: the transients that it ran, the time points that ngspice accepted in them, and the CPU time of its worker process, which includes libngspice. The code that runs a kind of simulation opens that kind, and each transient and each second of CPU time go to the innermost kind that is open. A transient with no kind open, or under a kind of the other state, stops the job. Time with no kind open, from the start of the process, belongs to the job as a whole.

A transient's time points come from ngspice's own counter of accepted time points (``rusage accept``), which sums the transients of the loaded circuit, so the bench reads it before and after each run and charges the difference. A run that ngspice stopped with a step too small and the finer run after it count as two transients with the points of both. A counter that is missing or not a whole number stops the job with its cell, arc and point named (tests/test_cost.py).

======================  ===============================================================
Run kind                Holds
======================  ===============================================================
model load              parsing the bench deck with the kit's models (the aged state has none, because it runs on the fresh state's load)
leakage                 the operating points of every input state
capacitance             input pin charges and the charges of a three-state output
max_capacitance search  the load search of each output
base grid               the 7 by 7 grid and the centres of its grid cells
refinement              every point after that, edge midpoints and inserted rows and columns
settle reruns           a point run again because its window did not settle or its own transition called for another rung
half-step reruns        every point of every table again at half its step
energy tails            the energy run of every point of every combinational, enable and latch opening-edge table, of each slew that only a disable table holds, and a latch's input energies
constraints             a latch's setup, hold and pulse-width searches
======================  ===============================================================

The job writes its table into the result of each state, and the leader measures each worker's CPU time with getrusage when it reaps the worker. At the end of a build, for each corner, the build prints the table summed over the cells, each cell's core-seconds and, for the aged corner, the ageing analysis, with the two job totals. tests/test_cost.py runs one job of inv_1 and requires its table to sum to the leader's measure within 5%, with every kind in it.

A corner's budget counts simulator work and never time, because the same commit must get the same verdict on every machine. Summed over its cells, a corner may take at most 11,500 transients (the corner ceiling of Grid and refinement) and at most 7,250,000 accepted time points. The budget was set from the CI run of commit fdd93e9 on 2026-12-21 (README.md, section Results), whose libraries are the samples in lib/ and which took 9,837 transients and 6,298,031 time points at tt_025C_1v80 and 9,205 and 5,977,203 at the aged corner, so it leaves 15% over the fresh corner's need of time points and 17% over its need of transients. A corner one transient or one time point past its budget makes the build exit with status 1 after it has written the libraries and results, and the message names the corner (tests/test_cost.py holds each limit and one unit past it at either corner). Core-seconds are printed beside the counts, with the ageing analysis in the aged corner's, and no budget judges them. The job's time outside every kind is printed beside the corners and counted in neither.

The count follows the method and the cells, so it is the same for a commit on any load and any number of workers. tests/test_cost.py builds inv_1 and buf_1 on one worker and on two and requires every run kind to have the same transients and time points to the last unit. The count is exact only on one kind of CPU, because ngspice's accepted time points depend on the last digits of its arithmetic. In a probe on commit 2a27319 they moved by a few per million between glibc's FMA path and the path without FMA (``GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F``), where ngspice's iteration count went from 1,354,165 to 2,709,610 on one long transient. The iteration count is therefore not counted, and the budget's margin lies far above that drift.

The cost of a time point depends on the cell, because ngspice evaluates every device of the netlist at every point, and for one cell it stays nearly the same from one corner to the other. The build of commit 735673a gave these figures, with its eight workers on the eight cores of the development machine, and the last two columns give each cell's core-seconds per million time points:

==========  ==============  ==============  ==============  ==============  ================  ================
Cell        Time points     Time points     Core-seconds    Core-seconds    Per million       Per million
            tt_025C_1v80    aged10y         tt_025C_1v80    aged10y         tt_025C_1v80      aged10y
==========  ==============  ==============  ==============  ==============  ================  ================
inv_1       609,977         583,216         12.2            13.3            20.0              22.8
buf_1       258,004         239,419         8.2             7.3             31.7              30.5
buf_2       240,540         227,628         7.9             6.8             32.8              29.9
buf_4       287,421         270,407         9.7             9.7             33.7              35.8
buf_8       308,550         291,645         10.0            9.3             32.3              31.7
nand2_1     1,089,286       1,052,345       35.6            36.9            32.7              35.0
ebufn_1     930,408         881,242         60.7            64.6            65.3              73.3
mux2_1      1,384,534       1,351,157       171.3           165.4           123.7             122.4
dlxtp_1     925,156         866,494         180.8           168.3           195.4             194.3
==========  ==============  ==============  ==============  ==============  ================  ================

A core-second is no fixed amount of work. The same workload took 427 and 540 core-seconds for the fresh corner on the development machine two hours apart (builds of commit 80ae378 on 2026-12-20), and a clean-clone CI run of commit 2a27319 on another machine gave 201 and 191 core-seconds for the two corners. The corner budget was first 600 core-seconds, the plan's five minutes a corner on two cores, and the landing of commit 34d6e32 failed on it with 684 core-seconds at the aged corner, for the same work that had taken 577 to 582 in green runs.

The bench loads the kit's section of the corner's process without its legacy discrete models (RF devices, vpp capacitors, SONOS and SRAM cells, and the rescap tables), which no cell uses. A load of dlxtp_1 with the whole section took 6.85 s of ngspice's CPU time and 0.20 s without the legacy files, and the model loads of the nine cells had come to 49 of the fresh corner's 611 core-seconds in a build on 2026-12-20. tests/test_model_section.py runs dlxtp_1's D to Q with the whole section and without it, and requires the same delays to 1e-9. The stress analysis and the timed paths load the same lines.

The same workload does not take the same time on every run. With dlxtp_1, the nine cells took 577 core-seconds at tt_025C_1v80 and 580 at the aged corner in the CI run of commit 7fc912f, and 639 and 640 in the CI run of commit 1e9bcde, whose fresh corner ran the same 8,713 transients and 6,728,248 time points. The CI run of the landing of commit 34d6e32 took 684 core-seconds at the aged corner and failed on the budget. A second repair therefore cut real work: each stage of buf_2, buf_4 and buf_8 is one device of m fingers (Driver chain), the energy runs take trapezoidal integration (Internal energy), a point whose second edge runs from its operating point ends its first transient where the second edge starts (Delay, transition, window and step), and the aged state's first guess is the fresh state's transition at the same point, scaled by the two states' ratio at the nearest point that both have run. Builds of commit 34d6e32 and of this release ran side by side on 2026-12-20 on the development machine, started together with two workers each on two cores of their own (``taskset -c 0,1`` and ``2,3``):

======================  ==============  ==============  ==============  ==============
Run kind                tt_025C_1v80    tt_025C_1v80    aged10y         aged10y
                        before          after           before          after
======================  ==============  ==============  ==============  ==============
model load              1.1             0.9             0.0             0.0
leakage                 1.3             1.0             1.2             0.7
capacitance             0.4             0.3             0.5             0.5
max_capacitance search  7.6             6.1             7.1             5.8
base grid               90.1            68.4            87.0            67.0
refinement              59.7            42.3            59.5            42.6
settle reruns           28.9            20.9            31.3            11.5
half-step reruns        137.1           111.0           126.8           103.4
energy tails            191.2           137.7           203.9           138.8
constraints             30.1            37.9            26.3            26.8
total                   547.4           426.7           543.6           397.1
======================  ==============  ==============  ==============  ==============

The ratios are 0.78 and 0.73. The constraints run the same trials before and after, so their 30.1 against 37.9 core-seconds shows how far two builds on this machine can differ for the same work. Two earlier pairs of side-by-side builds that day, on the code before the last two of the four changes, gave 584 and 603 against 474 and 468 core-seconds, and 670 and 675 against 521 and 501. The samples of this release moved no delay or transition by more than 0.21% and no constraint against the samples of commit 34d6e32. Their rise_power and fall_power moved by a median of 0.03%. More than 1% moved at one entry of dlxtp_1 (GATE's rise_power at 650.7 ps, 4.361 against 4.315 fJ) and at 44 fresh and 50 aged entries of ebufn_1's A to Z rise_power, whose values are at most 0.96 fJ there, against a C·V² of up to 214 fJ, and moved by at most 0.019 fJ.

The step, window, load and energy rules of this release halved the cost of a corner. Builds of commit 3ea8611 (the cost table alone, on the rules before) and of commit e3d06df (the rules of this release) ran side by side on 2026-12-20 on the development machine, started together with four workers each on four cores of their own (``taskset -c 0-3`` and ``4-7``):

======================  ==============  ==============  ==============  ==============
Run kind                tt_025C_1v80    tt_025C_1v80    aged10y         aged10y
                        before          after           before          after
======================  ==============  ==============  ==============  ==============
model load              35.8            33.5            90.1            0.0
leakage                 0.0             0.0             0.0             0.0
capacitance             0.3             0.3             0.4             0.3
max_capacitance search  27.0            4.3             27.8            3.8
base grid               143.0           46.1            151.8           46.3
refinement              113.0           49.2            119.1           48.6
settle reruns           103.9           25.7            108.0           25.0
half-step reruns        237.2           95.0            301.4           99.1
energy tails            171.9           105.6           180.1           103.6
ageing analysis                                         4.4             4.2
total                   832.1           359.7           983.0           330.9
======================  ==============  ==============  ==============  ==============

The fresh corner took 0.43 of its core-seconds before and the aged one 0.34, and the time points a transient fell from 2,187 to 749. The longest job, mux2_1 at both states, took 807 s of wall time before and 299 s after, and the builds took 812 s and 304 s. The second build ended first, so the first one ran its last jobs on a quieter machine, which can only have made its figures smaller.

Failed builds
-------------

A build writes no library and changes no saved result unless every job has passed. Each worker leaves its netlist and result in its run folder (build/run/CORNER/CELL), and the leader moves them into build/CORNER and writes the libraries only once every job is done, with SIGINT and SIGTERM held off while it does. A library is made only when every cell of the catalogue has a result, so a cell can leave a written library only through a measured accuracy miss, which is named with its error. A build of some cells into a folder where other cells have no result yet keeps its results and says which cells the library still waits for. A library that can't be made from the new results (a value that is not finite, or a missed table of the essential inv_1) stops the build before anything is moved.

Before any worker starts, the leader checks every cell netlist and loads libngspice. A netlist must hold one subcircuit of the cell's name with the catalogue's ports in their order, and its element lines must hold nodes, a model or value and name=value parameters only, because ngspice passes over some garbled parameters in silence. A libngspice that can't be loaded, or that lacks the calls a session makes, stops the build with the path that was tried. ngspice's own error and warning lines from loading a circuit stop the job and are shown in its message. SIGINT and SIGTERM end every worker, and the build prints one line and exits with 128 plus the signal's number.

Timed paths
-----------

designs/io_macro.v is the output side of a small I/O block, built from the cells of the library. It has five timed paths from an input to a pad (dout to pad_dout, dout to pad_dout_n, dout to pad_shared, test_mode to pad_shared and oe_n to pad_oe), a fanout of two on dout and on dout_n, and side inputs of the NAND2 gates tied to 1'b1 in the netlist. The shared pad is driven by ebufn_1 while oe_n is low, and mux2_1 places either dout or a test value tied to 1'b1 on it, as test_mode selects. Because the deck holds the other inputs low, the tie lets test_mode switch the pad through the positive_unate S to X arc (when !A0&A1).

For each input, designs/io_macro.tcl holds the other inputs at 0 with set_case_analysis, as the deck does, so that OpenSTA applies the mux arc whose ``when`` is true at those levels. It also disables every instance arc whose input does not switch in the deck, because OpenSTA 3.1.0 still merges the slew of a held side arc into the output pin, which added 1.6 to 2.2 ps to a rising path in a trial.

The enable of the shared pad (oe_n to pad_shared through TE_B) is not timed. The deck measures only nets that move between two driven levels, and an enable arc starts at high impedance while a disable arc ends there. A net whose three-state driver is off is left out of the settling check, and a cell that reads such a net stops the check.

``python3 -m otdrift paths`` times every path for a rising and a falling input edge at two input transitions (30 ps and 250 ps) with 20 fF on every pad, twice:

* OpenSTA reads the written library and the macro through designs/io_macro.tcl and reports each path with ``report_checks -unconstrained -format json``.
* ngspice runs a deck of the same netlist (decks/path.sp), made from the Verilog and the cell netlists that were characterised (build/CORNER/CELL.sp), with the kit's driver waveform on the input and the other inputs low. Delays are measured at the library's thresholds, every net must settle within 1% of its logic level before each edge, and the step and window follow the rules of the cell bench. Each input at each transition is run again at half the step, and a delay that moves by more than 0.5% of itself or of its net's transition stops the check.

The command prints a table of every path, edge and transition with both delays, the error of the STA delay against ngspice and the stage with the largest error, and writes it to build/paths/CORNER.md. A path error over 10% fails the command and CI. Stage errors are for reading only, because a stage's delay depends on the slew that the stage before it hands on. The deck's measurement was compared with two ideally buffered RC stages of 200 ps and 600 ps, whose step response has a closed form (tests/test_paths.py). The rising path came within 0.01% of the closed form. The falling path came 0.5% short, because the slow stage is only within 1% of its rail when the falling edge starts.

Mapping
-------

``python3 -m otdrift map`` maps designs/map_logic.v, a few gates that need an inverter, a NAND2 and a buffer, onto each written library with Yosys (designs/map.tcl: ``synth``, ``abc -liberty`` and ``insbuf`` for an output driven straight by an input). The design has no flops, so ``dfflibmap`` is not run. Icarus then simulates the mapped netlist, with the Verilog models in cells/, beside the RTL over every input vector. The check fails when a tool fails, when the mapped netlist holds a cell outside the library or lacks one of the three cells, or when any vector differs.

NBTI ageing
-----------

The aged corner aged10y_tt_025C_1v80 holds the same cells after ten years of negative bias temperature instability (NBTI) in their pFETs. Every pFET of the fresh subcircuit gets a DC source in series with its gate, so that its gate pin sits higher than the gate net by the device's mean threshold shift and the device is weaker. The nFETs get no source. The aged netlists are written to build/aged10y_tt_025C_1v80/CELL.sp and are characterised by the same code as the fresh ones, and ``signoff`` simulates them again at that corner.

For example, the aged nand2_1 holds these lines for its A pFET (the shift of the default profile):

.. code-block:: spice

   XMPA Y A_bti_xmpa VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
   VBTI_XMPA A_bti_xmpa A 0.0583635501591

**Shift.** A pFET's mean shift is

.. math::

   \langle \Delta V_{th} \rangle = k(d) \cdot 30\,\mathrm{mV} \cdot (t / 10\,\mathrm{years})^{n} \cdot (V_{ov} / 0.7\,\mathrm{V})^{\gamma}, \qquad V_{ov} = V_{stress} - |V_{th0}|

and zero at or below zero overdrive. models/bti.toml holds every parameter with its source, a reference document by title and slide or section, or marks it as the project's assumption with the reason. The calibration point (30 mV after 10 years at 125 °C and 0.7 V of overdrive) and k(0.5) = 0.5 are cited. The time exponent n = 1/6, the overdrive exponent γ = 3 and the linear duty rule through (0, 0), (0.5, 0.5) and (1, 1) are assumptions. The measured duty dependence has a plateau instead, as the file says. models/bti.toml also carries the worked value of the NAND2 pFET (W 1.0 µm, L 0.15 µm) at the default profile: Vth0 −0.69901 V at 125 °C, overdrive 1.10099 V, duty 0.5 and a shift of 58.36 mV. tests/test_bti_model.py checks it by hand.

**Mission profile.** profiles/default.toml gives 10 years of stress at 125 °C and 1.8 V, with every input high with probability 0.5. A profile may give a probability per pin, keyed CELL/PIN or PIN. A profile at another stress temperature is refused, because the model has no cited activation energy. A probability outside 0 to 1, a negative lifetime, a stress supply that is not positive and a garbled file are refused with the file and key named.

**Threshold.** Vth0 of every distinct pFET size (model, W and L) is found at the profile's stress temperature from the kit's model by a constant-current operating point: source and bulk at 0 V, the drain at −50 mV, and a high-gain controlled source that sets the gate so that |ID| is 100 nA · W/L. The loop's current must reach its target within 0.1%. The rule takes W/L of one device. A pFET with m fingers in parallel shares the threshold of one finger, so the threshold deck places it without m, while a pFET with nf or mult other than 1 is refused, and so is an m that is not a whole number from 1. tests/test_stress.py compares the rule with a second method, the linear extrapolation of an ID–VG sweep at |VDS| = 50 mV from its point of largest gm (less VDS/2). For W 1.0 µm and L 0.15 µm at 125 °C the constant-current Vth0 is −0.69901 V and the extrapolated |Vth| 0.67864 V, 20 mV apart against a limit of 100 mV. The same test holds every |Vth0| at 125 °C below its value at 25 °C. These are the thresholds of the four sizes of this release (the test's run on the development machine on 2026-12-20):

============  ==============  ==============
W (L 0.15)    Vth0 at 125 °C  Vth0 at 25 °C
============  ==============  ==============
0.42 µm       −0.69746 V      −0.86972 V
0.64 µm       −0.67759 V      −0.86802 V
0.79 µm       −0.68674 V      −0.88111 V
1.0 µm        −0.69901 V      −0.89704 V
============  ==============  ==============

**Stress duty.** A pFET is under stress while its gate is low and its source or drain is within 10% of the supply from VPWR. A pass pFET that carries a 0, or the lower pFET of an off stack, sees no field across its channel. The levels come from one operating point for every input vector of every cell, with VPWR and VPB at the stress supply and at the stress temperature. The duty of a pFET is the summed probability of the vectors in which it is stressed, with the inputs independent. A gate node is low within 10% of the supply from ground and high within 10% from the supply, and a gate between the two is refused with the cell, device, node and vector named, because a static cell's gates sit at a rail. tests/test_stress.py checks the duty of every pFET of nand2_1 and buf_1 by hand, at 0.5 and with unequal probabilities in both orders, and the series stack of a NOR2 case cell (tests/cases/nor2_case.sp), whose lower pFET is stressed only when both inputs are low.

With GATE low, dlxtp_1 has an operating point at each held level, and each counts with the probability of D high (or low), since the latch holds the last level of D. In the stress deck a source holds the storage node m at the level through 1 Ω for those operating points, and is disconnected (1e15 Ω) otherwise. It may carry at most 1% of the current that it draws against the open latch driving the other level, or the analysis stops, so that it only picks one of the two operating points. The pass pFET of the input clocked inverter (XMPIG) is then stressed only with GATE and D high, and that of the keeper (XMPFG) only with GATE low and a high level held, so each has a duty of 0.25 under the default profile, and every other pFET of the latch 0.5. tests/test_stress.py checks all nine by hand at 0.5 and at unequal probabilities of D and GATE in both orders.

At the default profile every pFET of this release has a duty of 0.5, except mux2_1's stacked data pFETs XMP0 and XMP1, which have 0.375. When S selects the other input, the node between XMP0 and XMP0S carries xb's level, so XMP0 is stressed only while xb is high. ebufn_1's data pFET XMPD counts the disabled state with A high as stress, because the floating Z sits at 1.75 V through leakage at the operating point. On a shared bus, Z is set by another driver instead, and XMPD's duty could be as low as 0.25. The rule takes the operating point as it is, which is the pessimistic choice (signoff/pending, review:floating-output-duty).

**One analysis a build.** Before the cell jobs start, one spawned process loads a deck that holds a threshold loop for every distinct size and one instance of every cell with DC sources on its inputs, at the stress temperature, and runs every operating point from that one model load. It took 8 s for the eight cells of this release in the CI run of commit cb77f4c (README.md, section Results). The duty, threshold, overdrive and shift of every pFET are kept beside the aged netlist (build/aged10y_tt_025C_1v80/CELL.stress.json) and written as a short report to build/ageing/aged10y_tt_025C_1v80.md.

**One grid for both states.** A build job is one cell at the fresh corner together with its aged twin. The worker loads the aged netlist once and runs both states on it: the aged state with each gate source at its shift, and the fresh state with every gate source altered to 0 V. Before a command of one state, the sources are altered into place if the other state ran last. Every table point is run in both, and the refinement judges the centres of both states' tables together, so a row or column that either state needs is inserted in both. max_capacitance of an output is the smaller of the two states' searched values, which is the aged one, because the weaker pFET slows the rising output. A three-state output's index starts at 0.5 fF plus the larger of the two states' own capacitance of Z. Each state's table is then judged on its own values, so a cell can leave one library through a measured miss while it stays in the other. A grid that differs between the two states can't make an aged table read faster than the fresh one. tests/test_aged_pair.py runs one point of inv_1 in both states of one circuit, in the order fresh, aged, fresh. The fresh value must agree with a session that loads the fresh netlist alone to 1e-5, and the aged value with a session that loads the aged netlist alone to 1e-9. In a run of the test on 2026-12-20 both agreed to the last printed digit (140.5161 and 149.0042 ps). The fresh netlist written to build/tt_025C_1v80/CELL.sp, which ``signoff`` simulates, is still the plain subcircuit. The two states first ran as two circuits of one session, but ngspice parses the kit's models again for a second circuit, which took 114 of the aged corner's 1,053 core-seconds in a build on 2026-12-20 (see Cost table and budget).

**The aged cell is not faster where the pFETs drive.** After both tables are built, the job fails if an aged cell_rise reads faster than the fresh one by more than the half-step limit (0.5% of the delay or of its transition, whichever is larger). The check applies to arcs whose related pin gates a pFET of the output's own pull-up network: inv_1's A, nand2_1's A and B, and ebufn_1's TE_B enable. Other aged values may be faster where physics makes them so, and three cases were seen in trial builds of the change:

* In a cell of two stages the first stage's weaker pFET can make the aged rise faster. buf_1's A to X aged cell_rise at 1075 ps and 0.5 fF was 90.77 ps against 93.36 ps fresh, because the weaker pFET of the input stage fights a slowly rising A less.
* At the lightest loads an aged rise_transition can be faster. inv_1's at 53.13 ps and 0.5 fF was 17.375 ps against 17.922 ps fresh, while its cell_rise was 8.4% slower. The aged pFET turns on later, when the falling input has gone further and the nFET is further off, so the output rises later and more steeply.
* A weaker pFET lowers an inverter's switching threshold, so its aged cell_fall is faster at most points.

**Planted faults.** Three patches under tests/faults each plant a deliberate bug in the ageing code: the shift on the nFETs instead of the pFETs, the sign of the shift reversed, and the duty ignored. signoff's faults check plants each in a copy of the project and runs tests/test_ageing_faults.py, which must then fail on a value. The check runs the build's own ageing analysis of nand2_1 at a fault profile (tests/cases/fault_profile.toml, 1000 years) and writes its aged netlist. The gate sources read from that netlist must match a hand list computed from the literal numbers of models/bti.toml (both pFETs +125.74 mV, nothing on the nFETs) within 0.05 mV. The build's aged rise delay of A to Y at 53.13 ps and 10 fF must match a hand-written deck with those shifts (tests/cases/nand2_aged_fault.sp) within 5% or 2 ps. The fault profile's lifetime was chosen by simulation so that each fault moves that delay by more than twice that tolerance. The moves are recorded in doc/design_review.rst.

Rules for parts not built yet
-----------------------------

These rules come from a second review of the plan. They hold for the parts named when those are built, and each stands in signoff/pending until then.

* The delay spread includes nFET mismatch: A_VT is measured for the nFET as well, and each nFET gets a zero-mean gate source with its time-zero sigma, while its mean ageing shift stays zero.
