"""Case cells and spawned workers for the ngspice tests"""
import dataclasses
import multiprocessing
import os
import time
import tomllib

import pytest

from otdrift import cells, kit
from otdrift.characterise.run import CellRun

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNER = kit.corner("tt_025C_1v80")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def arc_limits():
    """The specification's arcs limit, (percent, seconds), from the locked limits."""
    with open(os.path.join(ROOT, "signoff", "otdrift.limits.toml"), "rb") as handle:
        found = tomllib.load(handle)["limits"]
    return found["arc_error_pct"], found["arc_error_ps"] * 1e-12


def report(text):
    print(text, flush=True)


def near(value, share):
    """Relative tolerance alone, because pytest.approx also passes anything
    within 1e-12 of the value, which swamps a femtofarad or a femtojoule."""
    return pytest.approx(value, rel=share, abs=0)


def agree_over_holds(energies, holds, share):
    """Each edge's energy, from {hold: {rising: energy}}, at the second hold
    within share of its value at the first."""
    for rising in (True, False):
        short, longer = (energies[hold][rising] for hold in holds)
        report(f"{'rise' if rising else 'fall'}: {short * 1e15:.4f} fJ after "
               f"{holds[0] * 1e3:g} ms, {longer * 1e15:.4f} fJ after {holds[1] * 1e3:g} ms")
        assert longer == near(short, share)


def case_cell(name, functions, inputs=("A",)):
    ports = tuple(inputs) + cells.SUPPLIES + tuple(functions)
    return cells.Cell(name, ports, tuple(inputs), dict(functions), 1,
                      netlist=os.path.join(CASES, f"{name}.sp"))


def open_run(cell, workdir, header=None):
    started = time.time()
    run = CellRun(cell, CORNER, header or kit.read_header(CORNER), cell.netlist,
                  kit.model_path(), workdir, log=report)
    report(f"{cell.name}: bench loaded in {time.time() - started:.1f} s")
    return run


def aged_netlist(cell_name, workdir):
    """A cell with the gate sources of the default profile, by the build's own
    ageing analysis, since the aged netlist is a build output."""
    from otdrift import build
    from otdrift.ageing import model as bti
    from otdrift.ageing import stress

    cell = cells.cell(cell_name)
    model = bti.read_model(bti.DEFAULT_MODEL)
    profile = bti.read_profile(bti.DEFAULT_PROFILE, model)
    (devices,) = stress.analyse([cell], model, profile, kit.model_path(), CORNER.process,
                                workdir, log=report).values()
    path = os.path.join(workdir, f"{cell_name}.sp")
    build.write_aged_netlist(cell, path, kit.pair(CORNER)[1].name,
                             {device.device: device.shift_v for device in devices})
    return path


def in_worker(function, workdir):
    """libngspice keeps global state, so every case runs in a spawned process."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(processes=1, maxtasksperchild=1) as pool:
        return pool.apply(function, (str(workdir),))


def in_worker_with(function, *arguments):
    """in_worker for a function of several arguments."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(processes=1, maxtasksperchild=1) as pool:
        return pool.apply(function, arguments)


def variant(tmp_path, old, new, name):
    """A copy of a catalogue cell with one piece of its netlist replaced."""
    cell = cells.cell(name)
    with open(cell.netlist) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / f"{name}.sp"
    path.write_text(text.replace(old, new, 1))
    return dataclasses.replace(cell, netlist=str(path), arcs=list(cell.arcs))
