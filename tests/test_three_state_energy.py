"""ebufn_1's enable and disable energies against a hand deck with Z free"""
import os
import re
import string

import pytest

from benches import (CASES, CORNER, agree_over_holds, in_worker, in_worker_with, open_run,
                     report)
from otdrift import cells, kit
from otdrift.cells import DISABLE, ENABLE
from otdrift.characterise import grid
from otdrift.characterise.run import BASE_POINTS, FIRST_LOAD, FIRST_SLEW
from otdrift.spice import Session
from otdrift.views import liberty

EBUFN = "sky130_fd_sc_hd__ebufn_1"
VDD = CORNER.vdd

# The hand deck's own timing: the switch opens 30 to 25 ps before TE_B first
# falls, and each window opens 20 ps before its edge on a corner of TE_B's
# wave, so that it starts on a time point.
HAND_EDGE = 100e-12
HAND_OPEN = 30e-12
HAND_LEAD = 20e-12
HAND_STEP = 0.1e-12
HAND_LONGEST = 10e-6

# Each edge is compared on its own, by the state of A, within 0.05 fJ. In
# trial runs the two simulations agreed within 0.01 fJ at both slews. The
# energies are 5.5 to 12 fJ for an enable and -2.2 to -4.3 fJ for a disable,
# so a factor of 2 moves a value by 2.2 fJ or more. Where A is high and where
# it is low the enable energies differ by 4.6 fJ and the disable energies by
# 0.36 fJ or more, and the test requires them to differ by more than twice
# the tolerance, so an exchange of the two states or of rise and fall fails.
# The forced output of the delay runs puts +74 fJ on a disable at 1.5 ns.
TOLERANCE = 0.05e-15


def held_windows(bench):
    """Bench.held_energies with the windows of each run's last hold kept by the
    run's name, values unchanged."""
    found = {}
    held = bench.held_energies

    def keep(where, run):
        def recording(hold):
            windows = run(hold)
            found[where] = {key: (start, stop) for key, start, stop, _, _ in windows}
            return windows
        return held(where, recording)

    bench.held_energies = keep
    return found


def product(workdir):
    """The catalogue's ebufn_1 at the fastest and slowest slew and the first
    load index, from its delay runs to the Liberty groups of its TE_B energies,
    as the build runs them."""
    cell = cells.cell(EBUFN)
    run = open_run(cell, workdir)
    header = run.header
    slews = [FIRST_SLEW, header.max_transition]
    run.measure_leakage()
    middle = grid.geometric(FIRST_SLEW, header.max_transition, BASE_POINTS)[BASE_POINTS // 2]
    own = run.output_capacitance("Z", middle)["capacitance"]
    run.bench.own_capacitance["Z"] = own
    load = FIRST_LOAD + own
    report(f"{cell.name}: Z {own * 1e15:.4f} fF, first load index {load * 1e15:.4f} fF")

    enable = next(arc for arc in cell.arcs if arc.kind == ENABLE)
    disable = next(arc for arc in cell.arcs if arc.kind == DISABLE)
    windows = held_windows(run.bench)
    records = []
    for arc, at in ((enable, load), (disable, grid.SlewRefiner.LOAD)):
        points = {(slew, at): run.simulate(arc, slew, at) for slew in slews}
        table = grid.Table(slews, [at], points)
        records.append(run.three_state_record(arc, table, load))
    writer = liberty.Writer(header, "energy_check", CORNER)
    text = "\n".join(writer.three_state_power(cell, records[0], records))
    return {"own": own, "load": load, "slews": slews, "liberty": text, "windows": windows,
            "energy_scale": header.energy_scale, "time_scale": header.time_scale}


def floats(text):
    return [float(value) for value in text.split(",")]


def written_energies(figures):
    """The written energy of each edge at each slew, keyed by (arc, state of A),
    with the state named as the hand deck's copy of the cell."""
    found = {}
    for when, body in re.findall(r'internal_power \(\) \{\s*related_pin : "TE_B";\s*'
                                 r'when : "(!?A)";(.*?)\n      \}', figures["liberty"], re.S):
        copy = "zero" if when.startswith("!") else "one"
        for group, table in re.findall(r"(rise_power|fall_power) \(\w+\) \{(.*?)\}", body, re.S):
            slews = [value * figures["time_scale"]
                     for value in floats(re.search(r'index_1 \("([^"]*)"\)', table).group(1))]
            rows = [floats(row) for row in re.findall(r'"([^"]*)"', table.split("values", 1)[1])]
            enabled = "index_2" in table
            # a table in the slew alone is one row, and the enable's has one load
            values = [value * figures["energy_scale"]
                      for value in ([row[0] for row in rows] if enabled else rows[0])]
            # an enable drives Z to A, and a disable leaves it at A's level
            rising = group == "rise_power"
            if enabled != (rising == (copy == "one")):
                raise AssertionError(f"{group} when {when} is in the wrong group")
            kind = "enable" if enabled else "disable"
            for slew, value in zip(slews, values):
                found[(kind, copy, round(slew * 1e15))] = value
    return found


def pwl(points):
    return " ".join(f"{time:.12e} {value:.6g}" for time, value in points)


def hand(job):
    """Both copies of the hand deck through one enable and one disable of TE_B,
    each held as long as the product's run held it, with the energy of each
    edge from ngspice's own integral of the copy's supply current."""
    workdir, slew, index, held_for = job
    ramp = slew / (0.8 - 0.2)        # the kit's driver waveform: a straight ramp
    t_enable = HAND_EDGE
    t_disable = t_enable + held_for["enable"]
    stop = t_disable - HAND_LEAD + held_for["disable"]
    te_b = [(0.0, VDD), (t_enable - HAND_LEAD, VDD), (t_enable, VDD), (t_enable + ramp, 0.0),
            (t_disable - HAND_LEAD, 0.0), (t_disable, 0.0), (t_disable + ramp, VDD)]
    hold = [(0.0, VDD), (t_enable - HAND_OPEN, VDD), (t_enable - HAND_OPEN + 5e-12, 0.0)]
    with open(os.path.join(CASES, "ebufn_energy.sp")) as handle:
        deck = string.Template(handle.read()).substitute(
            models=kit.model_path(), process=CORNER.process, temp=f"{CORNER.temp:g}",
            netlist=cells.cell(EBUFN).netlist, cell=EBUFN, vdd=f"{VDD:g}", te_b=pwl(te_b),
            hold=pwl(hold), load=f"{index - held_for['own']:.10e}")
    session = Session(workdir, label="ebufn_energy")
    session.load(deck)
    where = f"ebufn_energy at {slew * 1e12:.4g} ps"

    # leakage of each copy, enabled and disabled, with the switches open
    leakage = {}
    session.command(f"alter @v_hold[pwl] = [ {pwl([(0.0, 0.0), (1.0, 0.0)])} ]")
    for enabled, level in ((True, 0.0), (False, VDD)):
        session.command(f"alter @v_te_b[pwl] = [ {pwl([(0.0, level), (1.0, level)])} ]")
        session.op(where)
        for copy in ("one", "zero"):
            leakage[(enabled, copy)] = -session.vector(f"v_vpwr_{copy}#branch")[0] * VDD
        session.destroy_plots()

    # one enable and one disable
    session.command(f"alter @v_te_b[pwl] = [ {pwl(te_b)} ]")
    session.command(f"alter @v_hold[pwl] = [ {pwl(hold)} ]")
    session.tran(HAND_STEP, stop, where, longest=HAND_LONGEST)
    found = {}
    for kind, start, end, enabled in (("enable", t_enable - HAND_LEAD, t_disable - HAND_LEAD,
                                       True),
                                      ("disable", t_disable - HAND_LEAD, stop, False)):
        for copy in ("one", "zero"):
            charge = -session.measure(f"q_{kind}_{copy}", f"integ i(v_vpwr_{copy}) "
                                      f"from={start:.12e} to={end:.12e}", where)
            energy = charge * VDD - leakage[(enabled, copy)] * (end - start)
            if kind == "enable" and copy == "one":
                energy -= index * VDD ** 2
            last = -session.measure(f"i_{kind}_{copy}", f"find i(v_vpwr_{copy}) "
                                    f"at={end - 1e-12:.12e}", where)
            found[(kind, copy)] = (energy, last * VDD / leakage[(enabled, copy)] - 1)
    session.destroy_plots()
    return found


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("three_state_energy")
    found = in_worker(product, folder / "product")
    written = written_energies(found)
    compared = {}
    for slew in found["slews"]:
        where = next(name for name in found["windows"]
                     if f"slew {slew * 1e12:.4g} ps," in name)
        windows = found["windows"][where]
        held_for = {"own": found["own"],
                    "enable": windows[(ENABLE, True)][1] - windows[(ENABLE, True)][0],
                    "disable": windows[(DISABLE, False)][1] - windows[(DISABLE, False)][0]}
        report(f"{where}: held {held_for['enable'] * 1e3:.4g} ms after an enable and "
               f"{held_for['disable'] * 1e3:.4g} ms after a disable")
        measured = in_worker_with(hand, (str(folder / f"hand_{slew:.3g}"), slew, found["load"],
                                         held_for))
        for (kind, copy), (energy, share) in measured.items():
            compared[(kind, copy, slew)] = (written[(kind, copy, round(slew * 1e15))], energy,
                                            share)
    return compared


NAMES = {("enable", "one"): "enable with A high (Z to 1, rise_power when A)",
         ("enable", "zero"): "enable with A low (Z to 0, fall_power when !A)",
         ("disable", "one"): "disable with A high (1 to Z, fall_power when A)",
         ("disable", "zero"): "disable with A low (0 to Z, rise_power when !A)"}


@pytest.mark.parametrize("kind", ["enable", "disable"])
def test_energy_against_hand_deck(figures, kind):
    for (name, copy, slew), (written, measured, share) in sorted(figures.items()):
        if name != kind:
            continue
        report(f"{NAMES[(kind, copy)]} at {slew * 1e12:.4g} ps: written "
               f"{written * 1e15:.4f} fJ, hand deck {measured * 1e15:.4f} fJ, hand deck's "
               f"current at the end {100 * share:+.2f}% of its leakage")
        assert abs(written - measured) <= TOLERANCE, \
            f"{NAMES[(kind, copy)]} at {slew * 1e12:.4g} ps: written {written * 1e15:.4f} fJ " \
            f"against {measured * 1e15:.4f} fJ from the hand deck"


@pytest.mark.parametrize("kind", ["enable", "disable"])
def test_states_of_a_differ_beyond_the_tolerance(figures, kind):
    # the comparison can only tell the two states apart where their energies differ
    slews = sorted({slew for name, _, slew in figures if name == kind})
    for slew in slews:
        one = figures[(kind, "one", slew)][1]
        zero = figures[(kind, "zero", slew)][1]
        report(f"{kind} at {slew * 1e12:.4g} ps: A high {one * 1e15:.4f} fJ, A low "
               f"{zero * 1e15:.4f} fJ")
        assert abs(one - zero) > 2 * TOLERANCE


# the disable energies against the first hold
DISABLE_HOLDS = (4e-3, 8e-3)
HOLD_SHARE = 0.01


def disable_holds(workdir):
    """The TE_B energies at the fastest slew and the first load index, with the
    first hold of the held run at each of DISABLE_HOLDS."""
    from otdrift.characterise import bench as bench_module
    from otdrift.characterise import three_state

    cell = cells.cell(EBUFN)
    run = open_run(cell, workdir)
    run.measure_leakage()
    middle = grid.geometric(FIRST_SLEW, run.header.max_transition, BASE_POINTS)[BASE_POINTS // 2]
    run.bench.own_capacitance["Z"] = run.output_capacitance("Z", middle)["capacitance"]
    load = FIRST_LOAD + run.bench.own_capacitance["Z"]
    enable = next(arc for arc in cell.arcs if arc.kind == ENABLE)
    run.simulate(enable, FIRST_SLEW, load)
    settings = run.settings[(enable, enable.states, FIRST_SLEW, load)]
    found = {}
    for hold in DISABLE_HOLDS:
        bench_module.TAIL_HOLD = hold
        energies = three_state.edge_energies(run.bench, enable, enable.states, FIRST_SLEW,
                                             load, settings["half"], settings["step"],
                                             run.leakage)
        found[hold] = energies[DISABLE]
        report(f"first hold {hold * 1e3:g} ms: disable 1 to Z {found[hold][False] * 1e15:.4f} "
               f"fJ, 0 to Z {found[hold][True] * 1e15:.4f} fJ; enable Z to 1 "
               f"{energies[ENABLE][True] * 1e15:.4f} fJ, Z to 0 "
               f"{energies[ENABLE][False] * 1e15:.4f} fJ")
    return found


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="review:disable-energy-hold: a floating Z drifts for tens "
                   "of milliseconds, and the disable energy grows with the hold")
def test_disable_energy_does_not_move_with_the_hold(tmp_path):
    agree_over_holds(in_worker(disable_holds, tmp_path), DISABLE_HOLDS, HOLD_SHARE)
