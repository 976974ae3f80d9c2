"""Z capacitance of ebufn_1 against the charge over each whole settled edge"""
import os

from benches import CORNER, in_worker, open_run, report
from otdrift import cells, kit
from otdrift.characterise.grid import geometric
from otdrift.characterise.run import BASE_POINTS, FIRST_SLEW

EBUFN = "sky130_fd_sc_hd__ebufn_1"

# The whole edge also holds the charge that an internal node takes after the
# ramp has ended, through a data device that joins it to Z, so it can only be
# larger. A factor of 2 either way falls outside, and so does an exchange of
# rise and fall in the state with A high, whose two edges differ by 7%.
WHOLE_EDGE_SHARE = 0.10
ABOVE_WHOLE_EDGE = 0.01


def measure(workdir):
    cell = cells.cell(EBUFN)
    header = kit.read_header(CORNER)
    netlist = cell.write_netlist(os.path.join(workdir, f"{EBUFN}.sp"), CORNER.name)
    run = open_run(cell, workdir, header)
    middle = geometric(FIRST_SLEW, header.max_transition, BASE_POINTS)[BASE_POINTS // 2]
    assert netlist
    return run.output_capacitance("Z", middle)


def test_capacitance_while_moving_against_whole_edge(tmp_path):
    found = in_worker(measure, tmp_path)
    written = found["capacitance"]
    report(f"Z capacitance written: {written * 1e15:.4f} fF at slew {found['slew'] * 1e12:.4g} ps")
    for state, edges in sorted(found["states"].items()):
        for edge in ("rise", "fall"):
            moving, whole = edges[edge], edges[f"{edge}_whole_edge"]
            report(f"  {state} {edge}: {moving * 1e15:.4f} fF while Z moves, "
                   f"{whole * 1e15:.4f} fF over the whole edge")
            assert (1 - WHOLE_EDGE_SHARE) * whole <= moving <= (1 + ABOVE_WHOLE_EDGE) * whole
    assert written == max(edges[edge] for edges in found["states"].values()
                          for edge in ("rise", "fall"))
