"""ebufn_1's A to Z and three_state_enable tables against a hand deck, which
loads Z with the index less Z's own capacitance, as OpenSTA reads the index"""
import os
import re
import string

import pytest

from benches import CASES, CORNER, aged_netlist, arc_limits, in_worker_with, report
from otdrift import kit
from otdrift.characterise.grid import bilinear
from otdrift.spice import Session
from test_three_state_units import floats_of, parse_liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "sky130_fd_sc_hd__ebufn_1.sp")
EBUFN = "sky130_fd_sc_hd__ebufn_1"
CORNERS = [corner.name for corner in kit.pair(CORNER)]
VDD = CORNER.vdd

# fixed fine step and long windows, so that nothing here follows the bench's ladders
STEP = 0.1e-12
EDGE_AT = 100e-12
HOLD_RELEASE = 30e-12
WINDOW = 3e-9


def limits():
    pct, seconds = arc_limits()
    return pct / 100, seconds


def sample_path(corner_name):
    return os.path.join(ROOT, "lib", f"{kit.corner(corner_name).library}.lib")


def sample_cell(corner_name):
    with open(sample_path(corner_name)) as handle:
        library = parse_liberty(handle.read()).one("library")
    cell = library.one("cell", EBUFN)
    pin = cell.one("pin", "Z")
    scale = kit.read_header(CORNER)
    tables = {}
    for power in pin.find("internal_power"):
        if power.attrs["related_pin"] == "A":
            for group in power.groups:
                slews = [v * scale.time_scale for v in floats_of(group.complex["index_1"])]
                loads = [v * scale.cap_scale for v in floats_of(group.complex["index_2"])]
                values = [[v * scale.energy_scale for v in floats_of(row)]
                          for row in re.findall(r'"([^"]*)"', group.complex["values"])]
                tables[("combinational", group.kind)] = (slews, loads, values)
    for timing in pin.find("timing"):
        kind = timing.attrs["timing_type"]
        if timing.attrs["related_pin"] == "A" or kind == "three_state_enable":
            for group in timing.groups:
                if group.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    slews = [v * scale.time_scale for v in floats_of(group.complex["index_1"])]
                    loads = [v * scale.cap_scale for v in floats_of(group.complex["index_2"])]
                    values = [[v * scale.time_scale for v in floats_of(row)]
                              for row in re.findall(r'"([^"]*)"', group.complex["values"])]
                    tables[(kind, group.kind)] = (slews, loads, values)
    return float(pin.attrs["capacitance"]) * scale.cap_scale, tables


def points(tables, kind):
    """A grid point at the smallest load, where Z's own capacitance weighs most,
    and a point between grid points, each with the table's four values."""
    slews, loads, _ = tables[(kind, "cell_rise")]
    chosen = [(slews[2], loads[0]),
              (0.5 * (slews[3] + slews[4]), 0.5 * (loads[1] + loads[2]))]
    found = []
    for slew, load in chosen:
        values = {}
        for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_power", "fall_power"):
            if (kind, group) in tables:
                index_1, index_2, table = tables[(kind, group)]
                values[group] = bilinear(index_1, index_2, table, slew, load)
        found.append((slew, load, values))
    return found


def ramp(start, slew, rising):
    """The kit's driver waveform: a straight ramp whose 20% to 80% time is the slew."""
    length = slew / 0.6
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [(start, low), (start + length, high)]


def pwl(points):
    return " ".join(f"{t:.10e} {v:.6g}" for t, v in points)


def measure(job):
    workdir, corner_name, netlist = job
    header = kit.read_header(kit.corner(corner_name))
    own, tables = sample_cell(corner_name)
    template = string.Template(open(os.path.join(CASES, "ebufn_tables.sp")).read())
    session = Session(workdir, label=f"ebufn_1 tables at {corner_name}")
    session.load(template.substitute(models=kit.model_path(), netlist=netlist))
    thresholds = {name: header.pct(name) * VDD for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_fall")}

    def edge(pin, start, in_edge, out_edge):
        low = thresholds[f"slew_lower_threshold_pct_{out_edge}"]
        high = thresholds[f"slew_upper_threshold_pct_{out_edge}"]
        first, second = (low, high) if out_edge == "rise" else (high, low)
        delay = session.measure(
            "d", f"trig v({pin}) val={thresholds[f'input_threshold_pct_{in_edge}']} "
                 f"{in_edge}=1 td={start:.10e} targ v(z) "
                 f"val={thresholds[f'output_threshold_pct_{out_edge}']} {out_edge}=1 "
                 f"td={start:.10e}", "hand deck")
        transition = session.measure(
            "t", f"trig v(z) val={first} {out_edge}=1 td={start:.10e} targ v(z) val={second} "
                 f"{out_edge}=1 td={start:.10e}", "hand deck")
        return delay, transition / header.derate

    def run(stop):
        session.command(f"tran {STEP:.4g} {stop:.10e} 0 {STEP:.4g}")

    found = {"own": own, "combinational": [], "three_state_enable": []}

    # leakage of the two enabled states, at the operating point's gmin
    session.command(f"alter @vte[pwl] = [ {pwl([(0, 0), (1, 0)])} ]")
    session.command(f"alter @vhold[pwl] = [ {pwl([(0, 0), (1, 0)])} ]")
    leakage = {}
    for level in (0, 1):
        session.command(f"alter @va[pwl] = [ {pwl([(0, VDD * level), (1, VDD * level)])} ]")
        session.command("option gmin=1e-15")
        session.command("op")
        leakage[level] = -session.vector("vvpwr#branch")[0] * VDD
        session.command("option gmin=1e-12")
        session.destroy_plots()

    # A to Z, enabled: each edge of A from its own operating point
    for slew, load, values in points(tables, "combinational"):
        session.command(f"alter cz {load - own:.10e}")
        measured = {}
        for rising, out_edge in ((True, "rise"), (False, "fall")):
            start = 0.0 if rising else VDD
            session.command("alter @va[pwl] = [ " + pwl(
                [(0, start)] + ramp(EDGE_AT, slew, rising) + [(1, VDD - start)]) + " ]")
            stop = EDGE_AT + slew / 0.6 + WINDOW
            run(stop)
            delay, transition = edge("a", EDGE_AT, out_edge, out_edge)
            charge = -session.measure("q", f"integ i(vvpwr) from={EDGE_AT / 2:.10e} "
                                           f"to={stop:.10e}", "hand deck")
            energy = charge * VDD - leakage[int(rising)] * (stop - EDGE_AT / 2)
            if rising:
                energy -= load * VDD ** 2
            session.destroy_plots()
            measured[f"cell_{out_edge}"] = delay
            measured[f"{out_edge}_transition"] = transition
            measured[f"{out_edge}_power"] = energy
        found["combinational"].append((slew, load, values, measured))

    # enable: Z held at the opposite rail by the switch, released before TE_B falls
    for slew, load, values in points(tables, "three_state_enable"):
        session.command(f"alter cz {load - own:.10e}")
        measured = {}
        for level, out_edge in ((1, "rise"), (0, "fall")):
            held = VDD * (1 - level)
            session.command(f"alter @va[pwl] = [ {pwl([(0, VDD * level), (1, VDD * level)])} ]")
            session.command(f"alter @vrail[pwl] = [ {pwl([(0, held), (1, held)])} ]")
            session.command("alter @vhold[pwl] = [ " + pwl(
                [(0, VDD), (EDGE_AT - HOLD_RELEASE, VDD), (EDGE_AT - HOLD_RELEASE + 5e-12, 0),
                 (1, 0)]) + " ]")
            session.command("alter @vte[pwl] = [ " + pwl(
                [(0, VDD)] + ramp(EDGE_AT, slew, False) + [(1, 0)]) + " ]")
            run(EDGE_AT + slew / 0.6 + WINDOW)
            delay, transition = edge("te_b", EDGE_AT, "fall", out_edge)
            session.destroy_plots()
            measured[f"cell_{out_edge}"] = delay
            measured[f"{out_edge}_transition"] = transition
        found["three_state_enable"].append((slew, load, values, measured))
    return found


@pytest.fixture(scope="module", params=CORNERS)
def figures(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ebufn_tables")
    netlist = NETLIST
    if kit.corner(request.param).aged:
        netlist = in_worker_with(aged_netlist, EBUFN, str(folder))
    report(f"ebufn_1 at {request.param}: {os.path.basename(sample_path(request.param))} "
           f"against the hand deck on {netlist}")
    return in_worker_with(measure, (str(folder), request.param, netlist))


# The hand deck's window closes 3 ns after each edge, before a slow inner node
# of the stack has settled, while the table's energy holds a tail run that
# goes on until the supply current is back at leakage. So the two are held
# together to 10%, which a factor of 2, a lost load C·V² (6.6 fJ at the
# smallest index) or an exchange of rise and fall would break.
ENERGY_SHARE = 0.10


def test_energy_against_hand_deck(figures):
    slew, load, table, hand = figures["combinational"][0]
    written = table["rise_power"] + table["fall_power"]
    measured = hand["rise_power"] + hand["fall_power"]
    report(f"A to Z rise_power and fall_power at slew {slew * 1e12:.4g} ps, index "
           f"{load * 1e15:.4g} fF: table {table['rise_power'] * 1e15:.4f} and "
           f"{table['fall_power'] * 1e15:.4f} fJ, hand deck {hand['rise_power'] * 1e15:.4f} and "
           f"{hand['fall_power'] * 1e15:.4f} fJ")
    assert abs(written - measured) <= ENERGY_SHARE * abs(measured)
    for edge in ("rise", "fall"):
        assert abs(table[f"{edge}_power"] - hand[f"{edge}_power"]) <= \
            ENERGY_SHARE * abs(measured)


@pytest.mark.parametrize("kind", ["combinational", "three_state_enable"])
def test_tables_against_hand_deck(figures, kind):
    share, floor = limits()
    report(f"Z capacitance in the sample {figures['own'] * 1e15:.4f} fF")
    for slew, load, table, hand in figures[kind]:
        for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            allowed = max(share * abs(hand[group]), floor)
            report(f"{kind} {group} at slew {slew * 1e12:.4g} ps, index {load * 1e15:.4g} fF "
                   f"(load {(load - figures['own']) * 1e15:.4g} fF): table "
                   f"{table[group] * 1e12:.2f} ps, hand deck {hand[group] * 1e12:.2f} ps")
            assert abs(table[group] - hand[group]) <= allowed
