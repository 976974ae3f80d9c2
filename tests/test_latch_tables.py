"""dlxtp_1's constraint tables of both samples against the build's own searches"""
import os
import re

import pytest

from benches import CORNER, aged_netlist, arc_limits, in_worker_with, report
from otdrift import cells, kit
from otdrift.ageing.netlist import source_values
from otdrift.characterise import latch
from otdrift.characterise.grid import bilinear, linear, miss_ratio
from otdrift.characterise.run import GUESS_SPREAD, CellRun, record_point
from test_three_state_units import floats_of, parse_liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LATCH = "sky130_fd_sc_hd__dlxtp_1"
CELL = cells.cell(LATCH)
CORNERS = [corner.name for corner in kit.pair(CORNER)]
# the first load index, at which the build searches every constraint
LOAD = 0.5e-15

# The points of the reports that opened this check: hold of D falling with GATE at
# 430 ps and D at 35 ps, setup of D falling with GATE at 35 ps and D at 430 ps, and
# D rising at the same slews; hold of D falling at GATE 800 ps and D 70 ps, and at
# GATE 250 ps and D 35 ps.
REPORTED = [(cells.HOLD, edge, 430e-12, 35e-12) for edge in ("fall", "rise")] + \
    [(cells.SETUP, edge, 35e-12, 430e-12) for edge in ("fall", "rise")] + \
    [(cells.HOLD, "fall", 800e-12, 70e-12), (cells.HOLD, "fall", 250e-12, 35e-12)]


def sample(corner_name):
    """The latch's constraint tables, {(kind, edge): (index_1, index_2, values)}
    with index_2 None for a pulse width, and its D to Q and GATE to Q records
    at the first load, from the committed sample of the corner."""
    path = os.path.join(ROOT, "lib", f"{kit.corner(corner_name).library}.lib")
    with open(path) as handle:
        cell = parse_liberty(handle.read()).one("library").one("cell", LATCH)
    header = kit.read_header(CORNER)
    scale = header.time_scale
    tables, records = {}, {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attrs["timing_type"]
            for group in timing.groups:
                index_1 = [v * scale for v in floats_of(group.complex["index_1"])]
                values = [[v * scale for v in floats_of(row)]
                          for row in re.findall(r'"([^"]*)"', group.complex["values"])]
                if kind in (cells.SETUP, cells.HOLD, cells.PULSE):
                    edge = group.kind.split("_")[0]
                    if kind == cells.PULSE:
                        tables[(kind, edge)] = (index_1, None, values[0])
                    else:
                        index_2 = [v * scale for v in floats_of(group.complex["index_2"])]
                        tables[(kind, edge)] = (index_1, index_2, values)
                elif group.kind in ("cell_rise", "cell_fall", "rise_transition",
                                    "fall_transition"):
                    first = floats_of(group.complex["index_2"])[0] * header.cap_scale
                    assert first == pytest.approx(LOAD), \
                        f"{LATCH}: the first load of {group.kind} is {first} F"
                    record = records.setdefault(timing.attrs["related_pin"], {
                        "related": timing.attrs["related_pin"], "output": pin.args,
                        "kind": kind, "slews": index_1, "loads": [LOAD]})
                    record[group.kind] = [[row[0]] for row in values]
    return tables, records


def reading(table, related, constrained):
    index_1, index_2, values = table
    if index_2 is None:
        return linear(index_1, values, related)
    return bilinear(index_1, index_2, values, related, constrained)


def centres(table):
    """The centre of every grid cell, off the grid in both axes and in the last
    interval of each."""
    index_1, index_2, _ = table
    middles = [(a + b) / 2 for a, b in zip(index_1, index_1[1:])]
    if index_2 is None:
        return [(slew, latch.WRITE_SLEW) for slew in middles]
    return [(g, (a + b) / 2) for g in middles for a, b in zip(index_2, index_2[1:])]


def search_points(job):
    """The build's own search of each case (kind, edge, GATE slew, D slew,
    guess) at the corner, on the netlist that the build characterises."""
    corner_name, netlist, cases, records, workdir = job
    corner = kit.corner(corner_name)
    with open(netlist) as handle:
        sources = source_values(handle.read())
    if not corner.aged:
        sources = dict.fromkeys(sources, 0.0)
    run = CellRun(CELL, corner, kit.read_header(corner), netlist, kit.model_path(), workdir,
                  log=report, gate_sources=sources)
    found = []
    for kind, edge, related, constrained, guess in cases:
        constraint = next(c for c in CELL.constraints if c.kind == kind)
        if kind == cells.PULSE:
            transition, delay = record_point(records["GATE"], related, LOAD)
        else:
            transition, delay = record_point(records["D"], constrained, LOAD)
        search = run.search(constraint, edge == "rise", related, constrained, LOAD, transition,
                            delay, guess=guess, spread=GUESS_SPREAD)
        found.append(search["value"])
    report(f"{corner_name}: {len(cases)} searches in {run.constraint_spent} trial transients")
    return found


@pytest.fixture(scope="module", params=CORNERS)
def corner_netlist(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_tables")
    netlist = in_worker_with(aged_netlist, LATCH, str(folder))
    return request.param, netlist, folder


def test_the_reported_points_read_within_the_bound(corner_netlist):
    corner_name, netlist, folder = corner_netlist
    pct, ps = arc_limits()
    tables, records = sample(corner_name)
    cases = [(kind, edge, related, constrained,
              reading(tables[(kind, edge)], related, constrained)
              if (kind, edge) in tables else None)
             for kind, edge, related, constrained in REPORTED]
    values = in_worker_with(search_points, (corner_name, netlist, cases, records,
                                            str(folder / "reported")))
    misses = []
    for (kind, edge, related, constrained, guess), value in zip(cases, values):
        where = (f"{corner_name} {kind} of D {'rising' if edge == 'rise' else 'falling'} at "
                 f"GATE {related * 1e12:g} ps, D {constrained * 1e12:g} ps")
        if guess is None:
            report(f"{where}: transistors {value * 1e12:.2f} ps, no table")
            misses.append(f"{where}: the sample holds no {edge}_constraint of {kind}")
            continue
        ratio = miss_ratio(guess, value, pct, ps)
        report(f"{where}: transistors {value * 1e12:.2f} ps, table {guess * 1e12:.2f} ps, "
               f"{ratio:.2f} of the bound")
        if ratio > 1.0:
            misses.append(f"{where}: {ratio:.2f} of the bound")
    assert not misses, misses


def test_every_written_table_holds_between_its_grid_points(corner_netlist):
    corner_name, netlist, folder = corner_netlist
    pct, ps = arc_limits()
    tables, records = sample(corner_name)
    written = {key for key, grid in CELL.constraint_grids.items() if not grid.left_out}
    assert set(tables) == written, f"{corner_name}: the sample holds {sorted(tables)}"
    cases = [(kind, edge, related, constrained, reading(tables[(kind, edge)], related,
                                                        constrained))
             for kind, edge in sorted(written)
             for related, constrained in centres(tables[(kind, edge)])]
    values = in_worker_with(search_points, (corner_name, netlist, cases, records,
                                            str(folder / "centres")))
    misses = []
    for kind, edge in sorted(written):
        found = [(miss_ratio(guess, value, pct, ps), related, constrained, value, guess)
                 for (k, e, related, constrained, guess), value in zip(cases, values)
                 if (k, e) == (kind, edge)]
        ratio, related, constrained, value, guess = max(found)
        report(f"{corner_name} {kind} {edge}_constraint: {len(found)} centres, worst "
               f"{ratio:.2f} of the bound at GATE {related * 1e12:.4g} ps, D "
               f"{constrained * 1e12:.4g} ps ({value * 1e12:.2f} ps against "
               f"{guess * 1e12:.2f} ps)")
        misses += [(kind, edge, *item) for item in found if item[0] > 1.0]
    assert not misses, misses
