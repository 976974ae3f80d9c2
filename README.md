# Otdrift

Otdrift characterises a small set of standard cells, built from sky130_fd_pr devices, and writes their timing as Liberty. It is meant for integrators of a small I/O macro who want its timing fresh and after years of NBTI ageing in the field. Each cell carries the name and pins of the sky130_fd_sc_hd cell of the same function, but its transistor netlist, sizing and Verilog model are Otdrift's own.

Every number in the written libraries comes from Otdrift's own ngspice runs. A worker process loads the kit's models with a cell's aged netlist into libngspice once, and then runs every point of that cell in both states by altering the input sources and the load between transients, with every NBTI gate source at 0 V for the fresh state. The units, thresholds, slew derating, default_max_transition and driver waveform are read from the header of the kit's sky130_fd_sc_hd Liberty of the same corner when the build runs, and the written library states the same values.

A build writes the libraries only when every job has passed. A bad netlist, a simulator error, a libngspice that can't be loaded, SIGINT or SIGTERM stop the build with a message and leave the last library and every saved result as they were. A cell leaves a written library only through a measured accuracy miss, which the build names with its error.

The first release builds these cells at the fresh corner tt_025C_1v80 and at its aged twin aged10y_tt_025C_1v80, which is the same corner after ten years of NBTI under the default mission profile (10 years of stress at 125 °C and 1.8 V, every input high half the time). buf_1 to buf_8 form the output driver chain of the macro, ebufn_1 drives a shared pad under an active-low enable, mux2_1 chooses between two data sources, and dlxtp_1 holds a level while its enable is low.

| Cell | Function | Arcs |
| --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | Y = !A | A to Y, negative unate |
| sky130_fd_sc_hd__buf_1 | X = A | A to X, positive unate |
| sky130_fd_sc_hd__nand2_1 | Y = !(A & B) | A and B to Y, negative unate |
| sky130_fd_sc_hd__buf_2, buf_4, buf_8 | X = A | A to X, positive unate |
| sky130_fd_sc_hd__ebufn_1 | Z = A while TE_B is low, else high impedance | A to Z, positive unate; TE_B to Z three_state_enable and three_state_disable, each with its energy measured with Z free; Z capacitance with the driver off |
| sky130_fd_sc_hd__mux2_1 | X = S ? A1 : A0 | A0 to X when !S, A1 to X when S, S to X when !A0&A1 and when A0&!A1 |
| sky130_fd_sc_hd__dlxtp_1 | Q follows D while GATE is high and holds while GATE is low | D to Q, positive unate; GATE to Q, rising_edge; setup_falling and hold_falling of D rising against GATE; min_pulse_width of GATE high |

The latch's setup is the least time from D's edge to GATE's falling edge at which the latch takes the new level with its D to Q delay within 10% of its value at an ample margin, its hold the least time from GATE's falling edge to D's edge at which Q keeps the old level without a glitch of 10%, and its pulse width the least GATE high pulse that writes D with its GATE to Q delay within 10%. Each is searched to a multiple of 0.25 ps at every point of its table's grid, 6 GATE slews by 9 D slews for setup and hold of D rising, 8 by 8 slews for setup and hold of D falling and 6 GATE slews for the pulse width, on which OpenSTA's bilinear reading stays within 5% or 2 ps of the latch between grid points (doc/method.rst, section Transparent latch). The tables of D falling cross zero along their diagonal, where the bound is 2 ps, so their grid takes every position from 122.5 ps up in both slews.

The other corners of the plan and the other views are listed in signoff/pending until they are built.

## Ageing

Each pFET of an aged netlist has a DC source in series with its gate, so that the gate pin sits higher than the gate net by the device's mean threshold shift, and the device is weaker. nFETs get no source. The shift follows the model of models/bti.toml, where every parameter names its source or says that it is the project's assumption:

⟨ΔVth⟩ = k(d) · 30 mV · (t / 10 years)^(1/6) · (Vov / 0.7 V)^3, with Vov = V_stress − |Vth0|, and zero at or below zero overdrive.

Vth0 of each pFET size comes from the kit's model at the stress temperature by a constant-current operating point (|ID| = 100 nA · W/L at |VDS| = 50 mV). The duty d of each pFET is the probability that its gate is low while its source or drain is near VPWR, from one operating point for every input vector and, where the latch is closed, for each level that it holds, which is high as often as D. The build runs this analysis for every cell in one model load before the cell jobs start, and writes the duty and shift of every pFET to build/ageing/aged10y_tt_025C_1v80.md. A profile is a small TOML file (profiles/default.toml). A profile at a stress temperature other than 125 °C is refused, because the model has no cited activation energy.

The fresh and aged tables of an arc share their index values, so that a difference of grid can't make the aged table read faster. The aged rise of a cell whose input drives the output's pull-up pFETs directly (inv_1, nand2_1 and ebufn_1's enable) must not be faster than the fresh one by more than the half-step limit of 0.5%, or the build fails. Other aged values may be faster where physics makes them so. A weaker pFET speeds up an inverter's fall, and in a buffer it speeds up the first stage of the rise.

The method is described in doc/method.rst, section NBTI ageing.

## Set-up on a fresh machine

The machine needs Python 3.11 or newer, ngspice with its shared library (libngspice), the sky130A kit under `$PDK_ROOT`, OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog` and `vvp`), and the `signoff` command. Then, from a clone:

```
make          # installs the package and writes build/lib/otdrift_fresh_tt_025C_1v80.lib and build/lib/otdrift_aged10y_tt_025C_1v80.lib
make test     # installs the package with pytest and runs the tests
```

## Sign-off

`signoff` is a tool the project needs. It is not part of this repository. It reads both written libraries with OpenSTA and Yosys, checks the logic of every cell, simulates delays and slews on and off the grid against the very netlists that Otdrift characterised at each corner (build/CORNER/CELL.sp), and compares the fresh tables with the kit's own. The aged corner states its unlike_kit reason, because the kit ships no aged tables. signoff also plants the four faults of tests/faults in copies of the project: the shift on the nFETs, the sign of the shift reversed and the duty ignored, each of which tests/test_ageing_faults.py must then catch on a value, and a doubled time step, which the range-end tests of tests/test_driver_chain.py must catch.

```
signoff run signoff/otdrift.toml
```

lib/ holds a committed sample of each written library. Signoff's rebuilt check compares it with the library that the build has just written, within 1% or 0.5 ps, so a change that moves a table shows in CI. After such a change, run `make samples`, which builds every cell and copies the new libraries to lib/, and commit the samples.

Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and the libraries are not signed off.

An accuracy item (delays, slews, the kit median, timed paths) may stand in signoff/pending only where signoff itself can't serve the design. Its reason then begins with `tool:` and names the project's own check that stands in (`own check: PATH`), and `python3 -m otdrift pending`, which CI runs, refuses any other accuracy row and any tool row whose check does not exist. The only such rows are ebufn_1's delay, slew and energy items of Z at both corners: signoff loads Z with the whole table index beside Z's own capacitance, while OpenSTA adds that capacitance to the net, and tests/test_three_state_tables.py checks the tables of both committed samples against a deck of its own (doc/method.rst, section Three-state output).

Two checks of the project's own run beside it in CI, at both corners, and each fails CI when it misses:

```
python3 -m otdrift paths --corner tt_025C_1v80           # every path of designs/io_macro.v, OpenSTA against ngspice, within 10%
python3 -m otdrift paths --corner aged10y_tt_025C_1v80   # the same on the aged library and netlists
python3 -m otdrift map --corner tt_025C_1v80 --corner aged10y_tt_025C_1v80   # Yosys maps designs/map_logic.v onto each library, Icarus compares every vector
```

## Results

The figures below were made on 2026-12-21 by `.ci/run` on a fresh clone of commit fdd93e9, held to 2 cores of the development machine (`taskset -c 0,1`) with an empty HOME and a read-only copy of shared/ beside the clone, so with two workers. The kit median is the median error of every delay and slew entry against the kit's table of the same cell, index and corner, from signoff's reference csv (`python3 -m otdrift summary`, which leaves out the csv's setup, hold and pulse-width rows). The aged corner has no kit tables. The worst arcs error is the largest difference between a table value and the nearest of signoff's own ngspice values for that item, over its on-grid and between-grid items. The build time is each worker's own time for its cell at both corners. The half-step move is the largest move of any value of the cell when every table point is run again at half the step, against a limit of 0.5%.

| Cell | Kit median | Worst arcs error, fresh | Worst arcs error, aged | Build time | Transients, fresh and aged | Half-step move, fresh and aged |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | 10.8% | 1.49% (4.09 ps) | 1.08% (0.99 ps) | 32 s | 1004, 942 | 0.346%, 0.347% |
| sky130_fd_sc_hd__buf_1 | 10.1% | 1.55% (0.69 ps) | 0.66% (5.44 ps) | 21 s | 294, 267 | 0.337%, 0.383% |
| sky130_fd_sc_hd__buf_2 | 7.9% | 1.33% (0.48 ps) | 5.07% (0.91 ps) | 20 s | 293, 269 | 0.374%, 0.330% |
| sky130_fd_sc_hd__buf_4 | 14.2% | 0.78% (1.00 ps) | 1.43% (0.48 ps) | 23 s | 344, 312 | 0.329%, 0.358% |
| sky130_fd_sc_hd__buf_8 | 13.9% | 1.06% (0.53 ps) | 1.46% (1.90 ps) | 25 s | 347, 318 | 0.356%, 0.393% |
| sky130_fd_sc_hd__nand2_1 | 6.5% | 0.65% (1.98 ps) | 2.60% (0.71 ps) | 94 s | 1838, 1741 | 0.410%, 0.392% |
| sky130_fd_sc_hd__ebufn_1 | 8.0% | 41.92% (31.46 ps), see below | 41.04% (33.18 ps), see below | 138 s | 808, 771 | 0.417%, 0.404% |
| sky130_fd_sc_hd__mux2_1 | 17.5% | 1.71% (1.03 ps) | 1.46% (1.47 ps) | 376 s | 2430, 2320 | 0.424%, 0.462% |
| sky130_fd_sc_hd__dlxtp_1 | 18.7% | 0.78% (0.10 ps) | 1.20% (3.37 ps) | 450 s | 2479, 2265 | 0.238%, 0.376% |

The arcs limit is 5% or 2 ps, whichever is larger, so buf_2's aged 5.07% (0.91 ps), buf_1's aged 5.44 ps (0.66%) and dlxtp_1's aged 3.37 ps (1.20%) pass. ebufn_1's worst arcs errors come from signoff's items of Z, which load Z with the whole index beside Z's own capacitance and stand in signoff/pending as a fault of the tool (see Sign-off above). Its own check, tests/test_three_state_tables.py, held the A to Z and enable tables of both samples within 1.7% of its hand deck in a run on the development machine on 2026-12-20 (fresh cell_fall at 202.4 ps and 5.04 fF between grid points, 163.26 against 165.99 ps; aged 174.38 against 177.13 ps). The largest half-step move is aged mux2_1's at 0.462%. dlxtp_1's kit median of 18.7% is the largest. 83% of its 392 delay and slew entries in signoff's reference csv read faster than the kit's (D to Q cell_rise at 10 ps and 3.42 fF 238.5 against 310.4 ps), as its netlist carries no layout parasitics and 0.42 µm nFETs where the kit's has 0.36 µm special nFETs. The corner's median over every cell is 10.74%, against signoff's limit of 25% for plain netlists.

signoff simulated each of dlxtp_1's written setup, hold and pulse-width tables at one grid point of its own choosing at each corner, checked that the latch works at the table's value and is disturbed short of it, and passed every item:

| Constraint | Fresh: GATE slew, D slew | Table | Works at, disturbed at | Aged: GATE slew, D slew | Table | Works at, disturbed at |
| --- | --- | --- | --- | --- | --- | --- |
| setup_falling, D rising | 122.5 ps, 466.5 ps | 154.8 ps | 162.5 ps, 108.3 ps | 10 ps, 53.13 ps | 164.8 ps | 173.0 ps, 115.3 ps |
| setup_falling, D falling | 10 ps, 650.7 ps | 215.2 ps | 226.0 ps, 150.7 ps | 122.5 ps, 202.4 ps | 68.5 ps | 75.26 ps, 45.97 ps |
| hold_falling, D rising | 122.5 ps, 282.3 ps | −143.0 ps | −135.8 ps, −185.9 ps | 282.3 ps, 650.7 ps | −114.8 ps | −108.0 ps, −169.0 ps |
| hold_falling, D falling | 122.5 ps, 1075 ps | −235.0 ps | −223.2 ps, −324.6 ps | 10 ps, 1075 ps | −330.8 ps | −314.2 ps, −430.0 ps |
| min_pulse_width, GATE high | 10 ps | 122.3 ps | 128.7 ps, 85.58 ps | 10 ps | 126.2 ps | 133.0 ps, 88.38 ps |

signoff compares constraints only roughly, so the bound between grid points is the project's own check. tests/test_latch_tables.py searches the centre of every grid cell of each written table of both samples on the transistors, and found at most 0.63 of 5% or 2 ps fresh and 0.69 aged in a run on the development machine on 2026-12-21 (doc/method.rst, section Transparent latch).

Its held-level leakage (5.884 pW with D low and a high level held, 12.51 pW with D high and a low level held) matched signoff's operating points from the same states to the last digit, its pin capacitances came within 0.5% and its input energies within 2.2% of signoff's own runs (D 6.391 against 6.254 fJ and GATE 13.60 against 13.33 fJ, rise plus fall at 10 ps). The D energies now start from the held level's operating point, and read 6.748 fJ before (doc/method.rst, section Internal energy).

This is the delay of every arc aged against fresh at its named point, the base grid's fourth slew (122.5 ps) and third load, from the libraries of the same run (`python3 -m otdrift summary`):

| Cell | Arc | Load | cell_rise fresh, aged | Ratio | cell_fall fresh, aged | Ratio |
| --- | --- | --- | --- | --- | --- | --- |
| inv_1 | A to Y | 3.21 fF | 88.36, 95.00 ps | 1.075 | 47.28, 47.23 ps | 0.999 |
| buf_1 | A to X | 2.97 fF | 91.49, 95.28 ps | 1.041 | 113.87, 120.25 ps | 1.056 |
| buf_2 | A to X | 4.04 fF | 106.08, 108.96 ps | 1.027 | 143.32, 151.32 ps | 1.056 |
| buf_4 | A to X | 5.09 fF | 99.57, 102.00 ps | 1.024 | 138.26, 146.13 ps | 1.057 |
| buf_8 | A to X | 6.41 fF | 95.10, 97.24 ps | 1.023 | 134.49, 142.25 ps | 1.058 |
| nand2_1 | A to Y | 3.20 fF | 90.74, 97.39 ps | 1.073 | 62.80, 62.75 ps | 0.999 |
| nand2_1 | B to Y | 3.20 fF | 100.31, 106.96 ps | 1.066 | 63.11, 63.12 ps | 1.000 |
| ebufn_1 | A to Z | 6.47 fF | 168.89, 181.90 ps | 1.077 | 143.91, 150.88 ps | 1.048 |
| ebufn_1 | TE_B to Z, three_state_enable | 6.47 fF | 148.50, 162.81 ps | 1.096 | 108.79, 115.85 ps | 1.065 |
| ebufn_1 | TE_B to Z, three_state_disable | none | 32.74, 32.53 ps | 0.994 | −4.73, −7.15 ps | none (not positive) |
| mux2_1 | A0 to X when !S | 3.21 fF | 124.57, 128.75 ps | 1.034 | 238.34, 251.46 ps | 1.055 |
| mux2_1 | A1 to X when S | 3.21 fF | 124.59, 128.80 ps | 1.034 | 238.38, 251.51 ps | 1.055 |
| mux2_1 | S to X when !A0&A1 | 3.21 fF | 121.45, 125.19 ps | 1.031 | 248.16, 264.11 ps | 1.064 |
| mux2_1 | S to X when A0&!A1 | 3.21 fF | 184.02, 193.98 ps | 1.054 | 243.07, 255.56 ps | 1.051 |
| dlxtp_1 | D to Q | 3.21 fF | 264.09, 275.44 ps | 1.043 | 205.85, 216.32 ps | 1.051 |
| dlxtp_1 | GATE to Q, rising_edge | 3.21 fF | 245.32, 254.13 ps | 1.036 | 199.18, 206.05 ps | 1.035 |

The single-stage cells slow down most on the edge that their pFETs drive (inv_1 and nand2_1 by 7% on cell_rise), while their fall is unchanged. The buffers, the mux and the latch slow down on both edges, the buffers more on the fall, whose first stage is pulled up by a pFET. The disable delays get slightly shorter, because a weaker pFET lets go of Z sooner.

The run's ageing analysis (build/ageing/aged10y_tt_025C_1v80.md) gave these figures for the pFETs of mux2_1 and dlxtp_1 whose duty is not 0.5. Every other pFET has a duty of 0.5 and a shift of 58.36 mV (W 1.0 µm), 60.34 mV (W 0.79 µm), 61.84 mV (W 0.64 µm) or 58.61 mV (W 0.42 µm).

| Cell | Device | W | Gate | Vth0 at 125 °C | Duty | Overdrive | Shift |
| --- | --- | --- | --- | --- | --- | --- | --- |
| mux2_1 | XMP0 | 0.42 µm | A0 | −0.69746 V | 0.375 | 1.10254 V | 43.96 mV |
| mux2_1 | XMP1 | 0.42 µm | A1 | −0.69746 V | 0.375 | 1.10254 V | 43.96 mV |
| dlxtp_1 | XMPIG | 0.42 µm | gn | −0.69746 V | 0.25 | 1.10254 V | 29.31 mV |
| dlxtp_1 | XMPFG | 0.42 µm | g | −0.69746 V | 0.25 | 1.10254 V | 29.31 mV |

XMP0 and XMP1 sit below the select pFETs of mux2_1. When S picks the other input, the node above each carries xb's level, so each is stressed in only three of the four input states in which its gate is low. dlxtp_1's XMPIG passes D into the latch and is stressed only while GATE and D are high, and its XMPFG passes the held level back and is stressed only while GATE is low and a high level is held.

The fresh corner took 9,837 transients and 6,298,031 accepted time points, and the aged one 9,205 transients and 5,977,203 time points, against the ceiling of 11,500 transients (the catalogue's worst case is 11,097 before reruns) and the budget of 7,250,000 accepted time points a corner. Of these, dlxtp_1's constraint searches took 1,669 transients at the fresh corner and 1,459 at the aged one, against their ceiling of 2,050; the setup and hold of D falling take about half of them. Each corner took 1,612 refinement runs, against the catalogue's ceiling of 2,065. The budget lies 17% over the fresh corner's need of transients and 15% over its need of time points, and a corner one transient or one time point past its budget fails the build. The counts depend on the work alone, while the core-seconds that the build prints beside them depend on the machine: this run gave 604 core-seconds for the fresh corner and 568 for the aged one, and earlier builds, with less work a corner, took from 201 to 540 core-seconds a corner on the machines that ran them (doc/method.rst, section Cost table and budget, which also gives each cell's core-seconds per million time points). The longest job, dlxtp_1 at both states, took 450 s, and the build 601 s of wall time. The whole `.ci/run` took 1,333 s (tests 587 s, build 613 s with installation, paths and mapping at both corners 39 s, signoff 94 s, of which the six fault trials took 71 s side by side). Both libraries that the run wrote were byte for byte the committed samples in lib/, and signoff's rebuilt check passed. Signoff ended SIGNOFF OPEN, with the Verilog specify blocks, ebufn_1's items of Z and the four corners that are not built yet open, and its faults check caught all six planted faults.

ebufn_1's TE_B edges carry their energies, measured with Z free (doc/method.rst, section Three-state output). In this run the enable that raises Z took 5.489 to 7.253 fJ over the fresh enable table and the enable that lowers it 10.21 to 11.88 fJ, and at the first load index (2.023 fF) the disable of the high output took −4.346 to −2.542 fJ and that of the low output −3.667 to −2.181 fJ. A disable's energy is small and negative and still moves with the hold of its run, because a floating Z drifts for tens of milliseconds (signoff/pending, review:disable-energy-hold). tests/test_three_state_energy.py compares every TE_B edge at 10 ps and 1.5 ns with a hand deck of its own within 0.05 fJ, and two planted faults of signoff's faults check must fail it.

The same run timed the five paths of designs/io_macro.v for both input edges at 30 ps and 250 ps with 20 fF on each pad, at both corners. The worst path error was −3.06% fresh (dout to pad_dout_n, falling input, 30 ps) and −2.90% aged (the same path), against the limit of 10%. Yosys mapped designs/map_logic.v onto each library with one inv_1, one nand2_1 and one buf_1, and Icarus agreed with the RTL on all 8 input vectors.

## Developer notes

Build one cell while you work on it, and run only the signoff groups you need. A build of a corner always builds its fresh and aged states together, because their tables share one grid:

```
python3 -m otdrift build --cell sky130_fd_sc_hd__nand2_1 --corner tt_025C_1v80
signoff run signoff/otdrift.toml --only arcs,reference
```

`otdrift build` prints the progress of the ageing analysis and of every worker, and at the end, for each corner, the transients against the ceiling of 11,500 a corner, the refinement runs against the sum of the catalogue's ceilings, its cost table by run kind in core-seconds, transients and ngspice's accepted time points, each cell's core-seconds, its transients against the ceiling of 11,500 and its time points against the budget of 7,250,000 accepted time points a corner, and the build time. A corner one transient or one time point over its budget makes the build exit with status 1 after the libraries are written. Core-seconds are a printed figure that never fails a build (doc/method.rst, section Cost table and budget). Each worker works in build/run/CORNER/CELL of the fresh corner, where it leaves the bench deck and progress.log. It stages each corner's netlist and result in build/run/CORNER/CELL of that corner, with the aged cell's stress figures, until the leader moves them into build/CORNER. The library is written from every cell's result in build/CORNER, so a one-cell build rewrites it with the other cells as they were last built, and on a fresh clone it writes no library until every cell has been built once. `python3 -m otdrift scan --cell NAME` simulates one cell's base grid and the centres of its grid cells without refinement, and reports how far bilinear interpolation misses them. `python3 -m otdrift summary` prints the per-cell figures of the last build and signoff run at both corners, and the aged-to-fresh delay of every arc at its named point. `.ci/run` runs the tests, the build, the timed paths, the mapping and the whole signoff run, and prints signoff/pending.

The method, its limits and the deck templates are described in doc/method.rst, and the design review of the plan is kept in doc/design_review.rst.
