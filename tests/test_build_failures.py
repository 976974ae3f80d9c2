"""A failed or interrupted build keeps the last library and results"""
import hashlib
import json
import os
import shutil
import signal
import subprocess
import sys
import time
import uuid

import pytest

from otdrift import build, cells, cli, kit
from otdrift.views import liberty
from test_liberty import result

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = kit.corner("tt_025C_1v80")
INVERTER = "sky130_fd_sc_hd__inv_1"
WAIT = 120


def report(text):
    print(text, flush=True)


@pytest.fixture
def project(tmp_path):
    """A copy of the package, cells and decks, with a library and results from
    an earlier build in its build folder."""
    for folder in ("otdrift", "cells", "decks", "models", "profiles"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    results = tmp_path / "build" / CORNER.name
    results.mkdir(parents=True)
    for name in cells.CATALOGUE:
        (results / f"{name}.json").write_text(json.dumps(result(name)))
        (results / f"{name}.sp").write_text(f"* {name} of the earlier build\n")
    liberty.write_library(str(tmp_path / "build"), CORNER)
    return tmp_path


def checksums(project):
    found = {}
    for folder in ("lib", CORNER.name):
        for name in sorted(os.listdir(project / "build" / folder)):
            with open(project / "build" / folder / name, "rb") as handle:
                found[f"{folder}/{name}"] = hashlib.sha256(handle.read()).hexdigest()
    return found


def environment(project, **extra):
    env = dict(os.environ, PYTHONPATH=str(project), **extra)
    env.pop("OTDRIFT_LIBNGSPICE", None)
    env.update(extra)
    return env


def run_build(project, *options, **extra):
    command = [sys.executable, "-m", "otdrift", "build", "--build", "build", *options]
    report(f"running {' '.join(command[3:])} in a copy")
    return subprocess.run(command, cwd=project, env=environment(project, **extra),
                          capture_output=True, text=True, timeout=WAIT)


def damage_inverter(project, old, new):
    path = project / "cells" / f"{INVERTER}.sp"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# netlists that ngspice or the catalogue refuses
@pytest.mark.parametrize("old, new, code, message", [
    ("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_nosuch ", 1, "unknown subckt"),
    ("w=0.65", "w=abc", 1, "Undefined parameter [abc]"),
    (" VPB VPWR Y", " VPWR Y", 2, "the subcircuit's ports are A VGND VNB VPWR Y"),
    ("w=0.65 l=0.15", "w=0.65 l=0.15 (( =", 2, "'((=' is not a name=value parameter"),
    ("w=0.65", "wx=0.65", 2, "sky130_fd_pr__nfet_01v8 has no parameter wx"),
    ("w=0.65 ", "", 2, "sky130_fd_pr__nfet_01v8 needs w"),
])
def test_bad_netlist_keeps_the_library(project, old, new, code, message):
    before = checksums(project)
    damage_inverter(project, old, new)
    done = run_build(project, "--cell", INVERTER)
    report(done.stdout + done.stderr)
    assert done.returncode == code
    assert message in done.stdout + done.stderr
    assert "Traceback" not in done.stderr
    assert checksums(project) == before


# a library that is not libngspice
@pytest.mark.parametrize("library, message", [
    ("/nonexistent/libngspice.so", "libngspice can't be loaded from /nonexistent/libngspice.so"),
    ("libm.so.6", "libm.so.6 is not libngspice"),
])
def test_wrong_libngspice_stops_before_any_worker(project, library, message):
    before = checksums(project)
    done = run_build(project, OTDRIFT_LIBNGSPICE=library)
    report(done.stdout + done.stderr)
    assert done.returncode == 2
    (line,) = done.stderr.strip().splitlines()
    assert line.startswith(f"otdrift: {message}")
    assert "jobs on" not in done.stdout
    assert checksums(project) == before


# interrupts
def marked(mark):
    found = []
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            with open(f"/proc/{pid}/environ", "rb") as handle:
                if f"OTDRIFT_MARK={mark}".encode() in handle.read().split(b"\0"):
                    found.append(int(pid))
        except OSError:
            continue
    return found


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_interrupt_ends_every_worker(project, number):
    before = checksums(project)
    mark = uuid.uuid4().hex
    command = [sys.executable, "-m", "otdrift", "build", "--build", "build", "--jobs", "2"]
    leader = subprocess.Popen(command, cwd=project, env=environment(project, OTDRIFT_MARK=mark),
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # wait until a worker has loaded its bench, then interrupt the leader alone
    started = time.time()
    for line in leader.stdout:
        if "leakage of" in line:
            break
        assert time.time() - started < WAIT, "no worker started"
    workers = [pid for pid in marked(mark) if pid != leader.pid]
    assert workers, "no worker process found"
    report(f"sending {signal.Signals(number).name} to the leader with {len(workers)} "
           "other processes running")
    leader.send_signal(number)
    _, errors = leader.communicate(timeout=WAIT)
    assert leader.returncode == 128 + number
    assert errors.strip().splitlines() == [
        f"otdrift build: stopped by {signal.Signals(number).name}; no library was written "
        "and every earlier result is kept"]

    # every worker is gone within a few seconds
    for _ in range(50):
        if not marked(mark):
            break
        time.sleep(0.1)
    assert marked(mark) == []
    assert checksums(project) == before


# results
def test_library_needs_a_result_of_every_cell(tmp_path):
    folder = tmp_path / CORNER.name
    folder.mkdir()
    (folder / f"{INVERTER}.json").write_text(json.dumps(result(INVERTER)))
    others = ", ".join(name for name in cells.CATALOGUE if name != INVERTER)
    with pytest.raises(liberty.LibertyError, match=f"{others} have no result"):
        liberty.write_library(str(tmp_path), CORNER)
    assert not (tmp_path / "lib").exists()


# the leader's part, with the workers' results staged by hand
def staged_jobs(monkeypatch, results):
    """Replace the ageing analysis and the workers by results staged as they
    leave them, the same result at the fresh corner and its aged twin."""
    def age_cells(cell_names, corner_name, build_folder):
        _, aged = kit.pair(kit.corner(corner_name))
        for name in cell_names:
            path = build.staged_stress(build_folder, aged.name, name)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as handle:
                json.dump({"cell": name, "corner": aged.name, "devices": []}, handle)
        return {"label": "ageing", "ok": True, "seconds": 0.0}

    def run_jobs(jobs, workers):
        outcomes = []
        for cell_name, corner_name, build_folder in jobs:
            for corner in kit.pair(kit.corner(corner_name)):
                netlist, result_file = build.staged(build_folder, corner.name, cell_name)
                os.makedirs(os.path.dirname(netlist), exist_ok=True)
                with open(netlist, "w") as handle:
                    handle.write(f"* {cell_name} of this build\n")
                with open(result_file, "w") as handle:
                    json.dump(dict(results[cell_name], corner=corner.name), handle)
            outcomes.append({"cell": cell_name, "corner": corner_name, "ok": True,
                             "states": [], "seconds": 0.0})
        return outcomes
    monkeypatch.setattr(build, "age_cells", age_cells)
    monkeypatch.setattr(build, "run_jobs", run_jobs)
    monkeypatch.setattr(build, "write_stress_report", lambda folder, corner: "no report")


def test_first_cell_of_a_fresh_build_is_kept(tmp_path, monkeypatch, capsys):
    staged_jobs(monkeypatch, {INVERTER: result(INVERTER)})
    assert cli.main(["build", "--cell", INVERTER, "--build", str(tmp_path)]) == 0
    others = ", ".join(name for name in cells.CATALOGUE if name != INVERTER)
    assert f"{others} have no result" in capsys.readouterr().out
    assert (tmp_path / CORNER.name / f"{INVERTER}.json").exists()
    assert (tmp_path / CORNER.name / f"{INVERTER}.sp").exists()
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("damage, message", [
    ("nan", "nan"),
    ("missed", "sky130_fd_sc_hd__inv_1, so Yosys can't map onto it"),
])
def test_unwritable_library_keeps_everything(project, monkeypatch, capsys, damage, message):
    before = checksums(project)
    data = result(INVERTER, passed=damage != "missed")
    if damage == "nan":
        data["arcs"][0]["cell_rise"][0][0] = float("nan")
    staged_jobs(monkeypatch, {INVERTER: data})
    code = cli.main(["build", "--cell", INVERTER, "--build", str(project / "build")])
    assert code in (1, 2)
    assert message in capsys.readouterr().err
    assert checksums(project) == before


def test_signal_during_install_is_reported_after_it(project, monkeypatch, capsys):
    before = checksums(project)
    data = result(INVERTER)
    data["arcs"][0]["cell_rise"][0][0] *= 1.1
    staged_jobs(monkeypatch, {INVERTER: data})
    write_text = liberty.write_text

    def write_and_interrupt(path, text):
        os.kill(os.getpid(), signal.SIGTERM)
        return write_text(path, text)

    monkeypatch.setattr(liberty, "write_text", write_and_interrupt)
    code = cli.main(["build", "--cell", INVERTER, "--build", str(project / "build")])
    assert code == 128 + signal.SIGTERM
    assert "stopped by SIGTERM after the new results and libraries were written" in \
        capsys.readouterr().err
    after = checksums(project)
    assert after["lib/otdrift_fresh_tt_025C_1v80.lib"] != before[
        "lib/otdrift_fresh_tt_025C_1v80.lib"]
    assert after[f"{CORNER.name}/{INVERTER}.sp"] != before[f"{CORNER.name}/{INVERTER}.sp"]
