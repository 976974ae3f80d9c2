"""Centre misses of a base grid"""
import os

from .. import kit
from .grid import TIMING, Refiner, geometric
from .run import BASE_POINTS, FIRST_LOAD, FIRST_SLEW, CellRun


def scan_base_grid(cell, corner, build):
    """Simulate the base grid and its centres of every arc, with no
    refinement, and report how the centres miss."""
    header = kit.read_header(corner)
    workdir = os.path.join(build, "run", "scan", corner.name, cell.name)
    netlist = cell.write_netlist(os.path.join(workdir, f"{cell.name}.sp"), corner.name)
    run = CellRun(cell, corner, header, netlist, kit.model_path(), workdir, lambda _: None)
    run.measure_leakage()
    slews = geometric(FIRST_SLEW, header.max_transition, BASE_POINTS)
    for arc in cell.arcs:
        max_cap = run.max_capacitance(arc.output, slews[0])
        loads = geometric(FIRST_LOAD, max_cap, BASE_POINTS)
        refiner = Refiner(lambda s, l, arc=arc: run.simulate(arc, s, l), slews, loads, 0)
        for slew in slews:
            for load in loads:
                refiner.point(slew, load)
        misses = refiner.centre_misses()
        yield (f"{cell.name} {arc.name} at {corner.name}: {len(misses)} of "
               f"{(len(slews) - 1) * (len(loads) - 1)} centres miss")

        # worst miss of each table
        for quantity in TIMING:
            worst = None
            for i in range(len(slews) - 1):
                for j in range(len(loads) - 1):
                    centre = refiner.point(0.5 * (slews[i] + slews[i + 1]),
                                           0.5 * (loads[j] + loads[j + 1]))
                    corners = [refiner.point(s, l) for s in slews[i:i + 2]
                               for l in loads[j:j + 2]]
                    estimate = sum(p[quantity] for p in corners) / 4
                    miss = estimate - centre[quantity]
                    pct = 100 * abs(miss) / abs(centre[quantity])
                    if worst is None or pct > worst[0]:
                        worst = (pct, miss, i, j)
            pct, miss, i, j = worst
            yield (f"  {quantity}: worst {pct:.2f}% ({miss * 1e12:+.2f} ps) in the cell from "
                   f"slew {slews[i] * 1e12:.4g} ps and load {loads[j] * 1e15:.4g} fF")
