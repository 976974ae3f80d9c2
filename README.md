# Otdrift

Otdrift characterises a small set of standard cells, built from sky130_fd_pr devices, and writes their timing as Liberty. It is meant for integrators of a small I/O macro who want its timing fresh and after years of NBTI ageing in the field. Each cell carries the name and pins of the sky130_fd_sc_hd cell of the same function, but its transistor netlist, sizing and Verilog model are Otdrift's own.

Every number in the written libraries comes from Otdrift's own ngspice runs. A worker process loads the kit's models with a cell's fresh and aged netlists into libngspice, once each, and then runs every point of that cell in both by altering the input sources and the load between transients. The units, thresholds, slew derating, default_max_transition and driver waveform are read from the header of the kit's sky130_fd_sc_hd Liberty of the same corner when the build runs, and the written library states the same values.

A build writes the libraries only when every job has passed. A bad netlist, a simulator error, a libngspice that can't be loaded, SIGINT or SIGTERM stop the build with a message and leave the last library and every saved result as they were. A cell leaves a written library only through a measured accuracy miss, which the build names with its error.

The first release builds these cells at the fresh corner tt_025C_1v80 and at its aged twin aged10y_tt_025C_1v80, which is the same corner after ten years of NBTI under the default mission profile (10 years of stress at 125 °C and 1.8 V, every input high half the time). buf_1 to buf_8 form the output driver chain of the macro, ebufn_1 drives a shared pad under an active-low enable, and mux2_1 chooses between two data sources.

| Cell | Function | Arcs |
| --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | Y = !A | A to Y, negative unate |
| sky130_fd_sc_hd__buf_1 | X = A | A to X, positive unate |
| sky130_fd_sc_hd__nand2_1 | Y = !(A & B) | A and B to Y, negative unate |
| sky130_fd_sc_hd__buf_2, buf_4, buf_8 | X = A | A to X, positive unate |
| sky130_fd_sc_hd__ebufn_1 | Z = A while TE_B is low, else high impedance | A to Z, positive unate; TE_B to Z three_state_enable and three_state_disable; Z capacitance with the driver off |
| sky130_fd_sc_hd__mux2_1 | X = S ? A1 : A0 | A0 to X when !S, A1 to X when S, S to X when !A0&A1 and when A0&!A1 |

The other cells and corners of the plan and the other views are listed in signoff/pending until they are built.

## Ageing

Each pFET of an aged netlist has a DC source in series with its gate, so that the gate pin sits higher than the gate net by the device's mean threshold shift, and the device is weaker. nFETs get no source. The shift follows the model of models/bti.toml, where every parameter names its source or says that it is the project's assumption:

⟨ΔVth⟩ = k(d) · 30 mV · (t / 10 years)^(1/6) · (Vov / 0.7 V)^3, with Vov = V_stress − |Vth0|, and zero at or below zero overdrive.

Vth0 of each pFET size comes from the kit's model at the stress temperature by a constant-current operating point (|ID| = 100 nA · W/L at |VDS| = 50 mV). The duty d of each pFET is the probability that its gate is low while its source or drain is near VPWR, from one operating point for every input vector. The build runs this analysis for every cell in one model load before the cell jobs start, and writes the duty and shift of every pFET to build/ageing/aged10y_tt_025C_1v80.md. A profile is a small TOML file (profiles/default.toml). A profile at a stress temperature other than 125 °C is refused, because the model has no cited activation energy.

The fresh and aged tables of an arc share their index values, so that a difference of grid can't make the aged table read faster. The aged rise of a cell whose input drives the output's pull-up pFETs directly (inv_1, nand2_1 and ebufn_1's enable) must not be faster than the fresh one by more than the half-step limit of 0.5%, or the build fails. Other aged values may be faster where physics makes them so. A weaker pFET speeds up an inverter's fall, and in a buffer it speeds up the first stage of the rise.

The method is described in doc/method.rst, section NBTI ageing.

## Set-up on a fresh machine

The machine needs Python 3.11 or newer, ngspice with its shared library (libngspice), the sky130A kit under `$PDK_ROOT`, OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog` and `vvp`), and the `signoff` command. Then, from a clone:

```
make          # installs the package and writes build/lib/otdrift_fresh_tt_025C_1v80.lib and build/lib/otdrift_aged10y_tt_025C_1v80.lib
make test     # installs the package with pytest and runs the tests
```

## Sign-off

`signoff` is a tool the project needs. It is not part of this repository. It reads both written libraries with OpenSTA and Yosys, checks the logic of every cell, simulates delays and slews on and off the grid against the very netlists that Otdrift characterised at each corner (build/CORNER/CELL.sp), and compares the fresh tables with the kit's own. The aged corner states its unlike_kit reason, because the kit ships no aged tables. signoff also plants the three faults of tests/faults in copies of the project (the shift on the nFETs, the sign of the shift reversed, the duty ignored), each of which tests/test_ageing_faults.py must then catch on a value.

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

The figures below were made on 2026-12-20 by `.ci/run` on a fresh clone of commit d1c6734, held to 2 cores of the development machine (`taskset -c 0,1`) with an empty HOME, so with two workers. The kit median is the median error of every delay and slew entry against the kit's table of the same cell, index and corner, from signoff's reference check. The worst arcs error is the largest difference between a table value and the nearest of signoff's own ngspice values for that item, over its on-grid and between-grid items. The build time is each worker's own time for its cell, after its model load. The half-step move is the largest move of any value of the cell when every table point is run again at half the step, against a limit of 0.5%.

| Cell | Kit median | Worst arcs error | Build time | Transients | Half-step move |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_1 | 10.6% | 0.90% (1.93 ps) | 53 s | 1147 | 0.342% |
| sky130_fd_sc_hd__buf_1 | 9.9% | 1.66% (0.75 ps) | 49 s | 315 | 0.327% |
| sky130_fd_sc_hd__buf_2 | 7.9% | 1.34% (0.49 ps) | 53 s | 320 | 0.372% |
| sky130_fd_sc_hd__buf_4 | 15.4% | 0.77% (1.01 ps) | 93 s | 367 | 0.403% |
| sky130_fd_sc_hd__buf_8 | 13.9% | 1.05% (0.55 ps) | 173 s | 375 | 0.396% |
| sky130_fd_sc_hd__nand2_1 | 6.6% | 0.98% (3.37 ps) | 135 s | 1755 | 0.383% |
| sky130_fd_sc_hd__ebufn_1 | 8.0% | 41.92% (31.46 ps), see below | 152 s | 800 | 0.480% |
| sky130_fd_sc_hd__mux2_1 | 17.7% | 1.72% (1.06 ps) | 618 s | 2583 | 0.398% |

ebufn_1's worst arcs error comes from signoff's items of Z, which load Z with the whole index beside Z's own capacitance and stand in signoff/pending as a fault of the tool (see Sign-off above). Its own check, tests/test_three_state_tables.py, held the A to Z and enable tables of the same library within 1.7% of its hand deck (cell_fall at 202.4 ps and 5.16 fF between grid points, 164.0 against 166.8 ps) in a run on the development machine on 2026-12-20. Its largest half-step move, 0.480%, is the disable delay's cell_rise at 202.4 ps.

The kit median of the whole corner was 10.51%, against signoff's limit of 25% for plain netlists. The corner took 7,662 transients, against the ceiling of 10,000 (the catalogue's worst case is 9,180 before reruns), and 1,497 refinement runs, against the catalogue's ceiling of 2,490. The transient count includes one energy tail run and one half-step run at every point of each finished table, and the second edges that start from an operating point, which added 206 transients to ebufn_1 and 872 to mux2_1 against builds of the same cells without that rule on the development machine. The build took 764 s of wall time, and the whole `.ci/run` 1,078 s (tests 250 s, build 772 s with installation, paths and mapping 44 s, signoff 12 s). The library that the run wrote was byte for byte the committed sample in lib/, and signoff's rebuilt check passed. Signoff ended SIGNOFF OPEN, with the Verilog specify blocks, the aged corner and ebufn_1's items of Z open.

The same run timed the five paths of designs/io_macro.v for both input edges at 30 ps and 250 ps with 20 fF on each pad. dout to pad_dout passes through the whole driver chain, and dout and test_mode reach pad_shared through mux2_1 and ebufn_1. The worst path error was −3.16% (dout to pad_dout_n, falling input, 30 ps: 191.2 ps in OpenSTA against 197.4 ps in ngspice), against the limit of 10%. Through mux2_1 and ebufn_1, the worst was +0.86% (test_mode to pad_shared, falling input, 30 ps: 381.5 against 378.3 ps). The worst stage error, which is for reading only, was +6.8% (u_dout_gate at 250 ps: 36.8 against 34.4 ps). Yosys mapped designs/map_logic.v onto the library with one inv_1, one nand2_1 and one buf_1, and Icarus agreed with the RTL on all 8 input vectors.

## Developer notes

Build one cell while you work on it, and run only the signoff groups you need. A build of a corner always builds its fresh and aged states together, because their tables share one grid:

```
python3 -m otdrift build --cell sky130_fd_sc_hd__nand2_1 --corner tt_025C_1v80
signoff run signoff/otdrift.toml --only arcs,reference
```

`otdrift build` prints the progress of the ageing analysis and of every worker, and at the end, for each corner, the transients against the ceiling of 10,000 a corner, the refinement runs against the sum of the catalogue's ceilings, and the build time. Each worker works in build/run/CORNER/CELL of the fresh corner, where it leaves the bench deck of each state and progress.log. It stages each corner's netlist and result in build/run/CORNER/CELL of that corner, with the aged cell's stress figures, until the leader moves them into build/CORNER. The library is written from every cell's result in build/CORNER, so a one-cell build rewrites it with the other cells as they were last built, and on a fresh clone it writes no library until every cell has been built once. `python3 -m otdrift scan --cell NAME` simulates one cell's base grid and the centres of its grid cells without refinement, and reports how far bilinear interpolation misses them. `python3 -m otdrift summary` prints the per-cell figures of the last build and signoff run at both corners, and the aged-to-fresh delay of every arc at its named point. `.ci/run` runs the tests, the build, the timed paths, the mapping and the whole signoff run, and prints signoff/pending.

The method, its limits and the deck templates are described in doc/method.rst, and the design review of the plan is kept in doc/design_review.rst.
