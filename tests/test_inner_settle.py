"""Inner nodes settled before the second edge of a delay run"""
import os

import pytest

from benches import CORNER, in_worker, in_worker_with, open_run, report
from otdrift import cells, kit
from otdrift.characterise.bench import Bench
from otdrift.spice import SpiceError

EBUFN = "sky130_fd_sc_hd__ebufn_1"
VDD = CORNER.vdd


class FakeSession:
    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return self.vectors[name]


def fake_bench(node_at_one, level):
    bench = object.__new__(Bench)
    bench.vdd = VDD
    bench.cell = cells.cell(EBUFN)
    bench.corner = CORNER
    bench.session = FakeSession({"time": [0.0, 1.0, 2.0], "xdut.nz": [0.0, node_at_one, 0.0],
                                 "xdut.an": [0.0, 0.3, 0.0]})
    bench.dc_levels = {(("A", 1), ("TE_B", 0)): {"xdut.nz": level, "xdut.an": 0.3}}
    return bench


# the limit is 1% of the supply either way
@pytest.mark.parametrize("offset, flagged", [(0.0099, False), (0.0101, True),
                                             (-0.0099, False), (-0.0101, True)])
def test_node_around_the_limit(offset, flagged):
    bench = fake_bench(1.0 + offset * VDD, 1.0)
    found = bench.unsettled_nodes({"A": 1, "TE_B": 0}, 1.0)
    assert [name for name, _, _ in found] == (["xdut.nz"] if flagged else [])


def test_node_between_time_points_is_interpolated():
    bench = fake_bench(1.0, 1.0)
    bench.session.vectors["xdut.nz"] = [0.0, 1.0, 2.0]
    bench.session.vectors["xdut.an"] = [0.3, 0.3, 0.3]
    assert bench.unsettled_nodes({"A": 1, "TE_B": 0}, 1.5)
    bench.dc_levels[(("A", 1), ("TE_B", 0))]["xdut.nz"] = 1.5
    assert not bench.unsettled_nodes({"A": 1, "TE_B": 0}, 1.5)


def test_state_without_operating_point_fails():
    bench = fake_bench(1.0, 1.0)
    with pytest.raises(SpiceError, match="no operating point of the state"):
        bench.unsettled_nodes({"A": 0, "TE_B": 0}, 1.0)


# ebufn_1 A to Z: the node between the nFETs creeps after the rising edge
SLEW = 10e-12
INDEX = 2.023e-15


def measure(workdir):
    cell = cells.cell(EBUFN)
    header = kit.read_header(CORNER)
    cell.write_netlist(os.path.join(workdir, f"{EBUFN}.sp"), CORNER.name)
    run = open_run(cell, workdir, header)
    run.measure_leakage()
    run.bench.own_capacitance["Z"] = 1.5232e-15
    arc = next(a for a in cell.arcs if a.related == "A")
    (state,) = arc.states
    edges, settings = run.points.edge_pair(arc, state, SLEW, INDEX)
    found = {"decided": settings["second_from_dc"], "kept": edges[1].delay}
    for forced in (False, True):
        again, _ = run.points.edge_pair(arc, state, SLEW, INDEX,
                                        fixed=dict(settings, second_from_dc=forced))
        found[forced] = again[1].delay
    return found


def test_second_edge_from_its_operating_point(tmp_path):
    found = in_worker(measure, tmp_path)
    report(f"ebufn_1 A to Z cell_fall at {SLEW * 1e12:.3g} ps and {INDEX * 1e15:.4g} fF: "
           f"{found[False] * 1e12:.3f} ps after the rising edge, {found[True] * 1e12:.3f} ps from "
           f"the operating point; the run chose the operating point: {found['decided']}")
    assert found["decided"] is True
    assert found["kept"] == found[True]
    assert abs(found[True] - found[False]) > 0.01 * abs(found[True])


# a load index against the output's own capacitance
class Loads:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


@pytest.mark.parametrize("index, refused", [(1.4999e-15, True), (1.5e-15, False),
                                            (1.5001e-15, False)])
def test_index_below_own_capacitance_is_refused(index, refused):
    bench = fake_bench(1.0, 1.0)
    bench.session = Loads()
    bench.own_capacitance = {"Z": 1.5e-15}
    if refused:
        with pytest.raises(SpiceError, match="below the output's own 1.5 fF"):
            bench.set_loads("Z", index)
        assert bench.session.commands == []
    else:
        bench.set_loads("Z", index)
        assert len(bench.session.commands) == 1


# a run that ends where the second edge starts gives the first edge of the whole run
MUX2 = cells.cell("sky130_fd_sc_hd__mux2_1")
INV_1 = cells.cell("sky130_fd_sc_hd__inv_1")
GUESS_POINTS = ((10e-12, 0.5e-15), (1.5e-9, 50e-15))


def guessed_pairs(name, workdir):
    """Each point's edges and choice with the second edge guessed to run on
    its own and guessed not to, at the point's own kept step and window."""
    cell = cells.cell(name)
    run = open_run(cell, workdir)
    run.measure_leakage()
    arc = cell.arcs[0]
    state = arc.states[0]
    found = []
    for slew, load in GUESS_POINTS:
        run.simulate(arc, slew, load)
        settings = run.settings[(arc, state, slew, load)]
        pairs = {}
        for guess in (False, True):
            runs = run.bench.runs
            edges = run.bench.edge_pair(arc, state, slew, load, settings["half"],
                                        settings["step"], run.leak_after(arc, state),
                                        expect_dc=guess)
            pairs[guess] = ([(e.delay, e.transition, e.energy, e.rising) for e in edges],
                            run.bench.last_second_from_dc, run.bench.runs - runs)
            report(f"{cell.name} at {slew * 1e12:g} ps and {load * 1e15:g} fF, guess {guess}: "
                   f"second edge on its own {pairs[guess][1]}, {pairs[guess][2]} transients")
        found.append(pairs)
    return found


@pytest.mark.parametrize("cell, alone", [(MUX2, True), (INV_1, False)])
def test_a_guess_of_the_second_edge_moves_no_value(tmp_path, cell, alone):
    for pairs in in_worker_with(guessed_pairs, cell.name, str(tmp_path)):
        assert pairs[True][:2] == pairs[False][:2]
        assert pairs[True][1] is alone
        # a right guess runs the first half alone, and a wrong one runs it again whole
        assert pairs[True][2] == 2
        assert pairs[False][2] == (2 if alone else 1)
