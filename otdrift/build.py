"""Build of netlists, measurements and libraries"""
import ctypes
import dataclasses
import json
import multiprocessing
import multiprocessing.connection
import os
import resource
import signal
import time
import traceback

from . import cells as catalogue
from . import kit
from .characterise.cost import Ledger
from .spice import Session, SpiceError

BUILD = "build"
PR_SET_PDEATHSIG = 1


class BuildInterrupted(Exception):
    """SIGINT or SIGTERM reached the build."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number


def netlist_path(build, corner_name, cell_name):
    return os.path.join(build, corner_name, f"{cell_name}.sp")


def result_path(build, corner_name, cell_name):
    return os.path.join(build, corner_name, f"{cell_name}.json")


def run_folder(build, corner_name, cell_name):
    return os.path.join(build, "run", corner_name, cell_name)


def staged(build, corner_name, cell_name):
    """Where a job leaves its netlist and result until the whole build has passed."""
    folder = run_folder(build, corner_name, cell_name)
    return os.path.join(folder, f"{cell_name}.sp"), os.path.join(folder, "result.json")


def stress_path(build, corner_name, cell_name):
    """The duty, threshold and shift of every pFET of an aged cell."""
    return os.path.join(build, corner_name, f"{cell_name}.stress.json")


def staged_stress(build, corner_name, cell_name):
    return os.path.join(run_folder(build, corner_name, cell_name), "stress.json")


def essential_losses(corner, left_out):
    """Messages for each essential cell that a library was written without."""
    return [f"{corner.library} has no {name}, so Yosys can't map onto it"
            for name, _ in left_out if catalogue.cell(name).essential]


def corner_counts(results):
    """Per corner: transients and refinement runs of the jobs that passed,
    with the catalogue's refinement ceiling and worst case for those cells.
    A job reports each corner that it built in its states."""
    from .characterise.run import worst_case_transients

    counts = {}
    for result in results:
        if not result.get("ok"):
            continue
        cell = catalogue.cell(result["cell"])
        for state in result["states"]:
            count = counts.setdefault(state["corner"], {"cells": 0, "transients": 0,
                                                        "refinement_runs": 0,
                                                        "refinement_ceiling": 0,
                                                        "worst_case": 0})
            count["cells"] += 1
            count["transients"] += state["transients"]
            count["refinement_runs"] += state["refinement_runs"]
            count["refinement_ceiling"] += cell.refinement_runs * len(cell.arcs)
            count["worst_case"] += worst_case_transients(cell)
    return counts


def corner_costs(results):
    """Per corner: the cost table summed over the jobs that passed, each
    cell's core-seconds, and the ageing analysis where a corner has one. The
    time that a job spends outside every run kind belongs to both of its
    corners, so it is summed on its own, with the CPU time that the leader
    measured for the jobs."""
    from .characterise import cost

    costs, jobs = {}, {"outside": 0.0, "ledger": 0.0, "measured": 0.0, "longest": None}
    for result in results:
        if not result.get("ok"):
            continue
        if "job_cost" in result:
            jobs["outside"] += result["job_cost"]["outside"]
            jobs["ledger"] += result["job_cost"]["core_seconds"]
            jobs["measured"] += result["measured_core_seconds"]
            if jobs["longest"] is None or result["seconds"] > jobs["longest"][1]:
                jobs["longest"] = (result["label"], result["seconds"])
        for state in result.get("states", []):
            entry = costs.setdefault(state["corner"], {"results": [], "cells": {},
                                                       "analysis": 0.0})
            entry["results"].append({"cell": result["cell"], "corner": state["corner"],
                                     "cost": state["cost"]})
            entry["cells"][result["cell"]] = cost.total(state["cost"])
        if result.get("analysis_of"):
            entry = costs.setdefault(result["analysis_of"], {"results": [], "cells": {},
                                                             "analysis": 0.0})
            entry["analysis"] += result["measured_core_seconds"]
    for entry in costs.values():
        entry["table"] = cost.corner_table(entry["results"])
        entry["core_seconds"] = cost.total(entry["table"]) + entry["analysis"]
    return costs, jobs


def job_order(cell_names):
    """The costliest cells first, so that no large cell starts last and ends
    the build alone. A point costs one transient for each run state of an arc,
    and a transient's cost grows with the device lines that ngspice evaluates
    at each time point, where a device of m fingers counts once (buf_8 ran
    five times slower as 24 separate fingers than as four devices). A latch's
    constraint table costs about as much as an arc (dlxtp_1's three took 38
    core-seconds at tt, its two arcs' base grids 34)."""
    from .characterise.run import run_states

    def cost(name):
        cell = catalogue.cell(name)
        devices = sum(1 for line in cell.netlist_text().splitlines()
                      if line[:1].lower() in ("x", "m"))
        return devices * (sum(len(run_states(arc)) for arc in cell.arcs)
                          + len(cell.constraints))

    return sorted(cell_names, key=lambda name: (-cost(name), name))


def failed(outcome, started, error):
    return {**outcome, "ok": False, "error": error, "seconds": time.time() - started}


def crash_text(workdir, err):
    """A crash leaves its traceback in the run folder, not on the terminal."""
    os.makedirs(workdir, exist_ok=True)
    trace = os.path.join(workdir, "error.log")
    with open(trace, "w") as handle:
        handle.write(traceback.format_exc())
    return f"{type(err).__name__}: {err} (traceback in {trace})"


def analyse(job):
    """Worker: threshold, stress duty and shift of every pFET of the cells, for
    the aged twin of one corner, in one model load. Each cell's figures stay
    in its aged run folder until the whole build has passed."""
    cell_names, corner_name, build = job
    from .ageing import model as bti
    from .ageing import stress

    started = time.time()
    label = f"ageing analysis at {corner_name}"
    workdir = os.path.join(build, "run", corner_name, "ageing")
    try:
        fresh, aged = kit.pair(kit.corner(corner_name))
        cells = [catalogue.cell(name) for name in cell_names]
        model = bti.read_model(bti.DEFAULT_MODEL)
        profile = bti.read_profile(bti.DEFAULT_PROFILE, model)
        os.makedirs(workdir, exist_ok=True)
        found = stress.analyse(cells, model, profile, kit.model_path(), fresh.process, workdir,
                               log=lambda text: print(f"[ageing] {text}", flush=True))
        for name, devices in found.items():
            path = staged_stress(build, aged.name, name)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path + ".new", "w") as handle:
                json.dump({"cell": name, "corner": aged.name,
                           "model": os.path.relpath(bti.DEFAULT_MODEL, catalogue.ROOT),
                           "profile": os.path.relpath(bti.DEFAULT_PROFILE, catalogue.ROOT),
                           "devices": [dataclasses.asdict(device) for device in devices]},
                          handle, indent=1)
            os.replace(path + ".new", path)
        return {"label": label, "ok": True, "seconds": time.time() - started,
                "analysis_of": kit.pair(kit.corner(corner_name))[1].name}
    except (SpiceError, kit.KitError, catalogue.CellError, bti.AgeingError) as err:
        return failed({"label": label}, started, str(err))
    except Exception as err:
        return failed({"label": label}, started, crash_text(workdir, err))


def age_cells(cell_names, corner_name, build):
    """The ageing analysis in a spawned process of its own, since libngspice
    keeps global state. Returns its outcome."""
    (outcome,) = run_jobs([(tuple(cell_names), corner_name, build)], 1, analyse)
    return outcome


def read_shifts(path):
    """Gate-source shifts by device from a cell's stress figures."""
    try:
        with open(path) as handle:
            figures = json.load(handle)
        return {device["device"]: device["shift_v"] for device in figures["devices"]}
    except OSError as err:
        raise kit.KitError(f"{path}: {err.strerror}; the ageing analysis did not run") from None
    except (ValueError, KeyError, TypeError) as err:
        raise kit.KitError(f"{path}: not the stress figures of a cell ({err})") from None


def write_stress_report(build, corner):
    """build/ageing/CORNER.md from the stress figures of every cell of the
    aged corner that has them."""
    from .ageing import model as bti
    from .ageing import stress

    found = {}
    for name in catalogue.CATALOGUE:
        path = stress_path(build, corner.name, name)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            figures = json.load(handle)
        found[name] = [stress.DeviceStress(**device) for device in figures["devices"]]
    model = bti.read_model(bti.DEFAULT_MODEL)
    profile = bti.read_profile(bti.DEFAULT_PROFILE, model)
    target = os.path.join(build, "ageing", f"{corner.name}.md")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    with open(target + ".new", "w") as handle:
        handle.write(stress.report_text(found, model, profile))
    os.replace(target + ".new", target)
    return target


def write_aged_netlist(cell, path, corner_name, shifts):
    """The fresh subcircuit with a DC source in series with every pFET gate."""
    from .ageing.netlist import aged_text

    text = aged_text(cell, shifts)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"* {cell.name} at {corner_name}, written by otdrift build from "
                     f"cells/{cell.name}.sp with a gate source of the NBTI shift on every "
                     "pFET\n")
        handle.write(text)
    return path


def characterise(job):
    """Worker: one cell at a fresh corner and its aged twin, in its own process
    and run folder, with one load of the aged netlist for both, so that the two
    tables of an arc share one grid. Netlists and results stay in the run
    folders; the leader moves them into place once every job has passed."""
    cell_name, corner_name, build = job
    from .ageing import stress
    from .ageing.netlist import source_values
    from .characterise.run import AgedFaster, CellRun, characterise as measure, rising_moves

    started = time.time()
    outcome = {"label": f"{cell_name} at {corner_name}", "cell": cell_name,
               "corner": corner_name}
    workdir = run_folder(build, corner_name, cell_name)
    try:
        cell = catalogue.cell(cell_name)
        corners = kit.pair(kit.corner(corner_name))
        ledger = Ledger([corner.name for corner in corners])
        headers = [kit.read_header(corner) for corner in corners]
        shifts = read_shifts(staged_stress(build, corners[1].name, cell_name))
        os.makedirs(workdir, exist_ok=True)
        files = [staged(build, corner.name, cell_name) for corner in corners]
        for paths in files:
            for path in paths:
                if os.path.exists(path):
                    os.remove(path)
        cell.write_netlist(files[0][0], corners[0].name)
        write_aged_netlist(cell, files[1][0], corners[1].name, shifts)
        with open(os.path.join(workdir, "progress.log"), "w") as log_file:
            def log(text):
                stamp = f"[{time.time() - started:6.1f} s] {text}"
                print(stamp, flush=True)
                log_file.write(stamp + "\n")
                log_file.flush()

            # one load of the aged netlist serves both states: the fresh one runs with
            # every gate source at 0 V
            with open(files[1][0]) as handle:
                sources = source_values(handle.read())
            session = Session(workdir, label=outcome["label"])
            fresh = CellRun(cell, corners[0], headers[0], files[1][0], kit.model_path(), workdir,
                            log, session=session, ledger=ledger,
                            gate_sources=dict.fromkeys(sources, 0.0))
            aged = CellRun(cell, corners[1], headers[1], files[1][0], kit.model_path(), workdir,
                           log, ledger=ledger, gate_sources=sources, share=fresh)
            results = measure([fresh, aged], log)
        driven = {(pin, output) for output in cell.outputs
                  for pin in stress.pull_up_gates(cell, output) if pin in cell.inputs}
        faster = rising_moves(*results, driven)
        if faster:
            arc, quantity, slew, load, fresh, aged = faster[0]
            raise AgedFaster(f"{cell_name}: {arc} {quantity} reads faster aged than fresh at "
                             f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF "
                             f"({aged * 1e12:.3f} against {fresh * 1e12:.3f} ps), beyond the "
                             f"half-step limit; {len(faster)} such entries")
        core_seconds = ledger.total()
        job_cost = {"outside": ledger.outside, "core_seconds": core_seconds}
        for result, header, (_, result_file) in zip(results, headers, files):
            result["header"] = header.source
            result["job_cost"] = job_cost
            with open(result_file + ".new", "w") as handle:
                json.dump(result, handle, indent=1)
            os.replace(result_file + ".new", result_file)
        return {**outcome, "ok": True, "seconds": time.time() - started,
                "job_cost": job_cost,
                "states": [{"corner": result["corner"], "transients": result["transients"],
                            "refinement_runs": result["refinement_runs"],
                            "cost": result["cost"]}
                           for result in results]}
    except (SpiceError, kit.KitError, catalogue.CellError) as err:
        return failed(outcome, started, str(err))
    except Exception as err:
        return failed(outcome, started, crash_text(workdir, err))


def start_worker():
    """Leave SIGINT to the leader, which ends the workers itself, and end this
    worker when the leader dies, even by SIGKILL."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM)
    except (OSError, AttributeError):
        pass


def _interrupt(number, _frame):
    raise BuildInterrupted(number)


def catch_signals():
    """Turn SIGINT and SIGTERM into BuildInterrupted; returns the old handlers."""
    return {number: signal.signal(number, _interrupt)
            for number in (signal.SIGINT, signal.SIGTERM)}


def restore_signals(previous):
    for number, handler in previous.items():
        signal.signal(number, handler)


def work(job, sender, function=characterise):
    """A worker process: one job, its result sent back to the leader."""
    start_worker()
    sender.send(function(job))
    sender.close()


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_jobs(jobs, workers, function=characterise):
    """One spawned process per job, so that each loads libngspice anew, with
    at most `workers` running. Any exception here, BuildInterrupted among
    them, ends every worker first."""
    context = multiprocessing.get_context("spawn")
    waiting, running, results = list(jobs), {}, []
    reaped = children_seconds()
    try:
        while waiting or running:
            while waiting and len(running) < workers:
                job = waiting.pop(0)
                receiver, sender = context.Pipe(duplex=False)
                process = context.Process(target=work, args=(job, sender, function),
                                          daemon=True)
                process.start()
                sender.close()
                running[receiver] = (process, job)
            for receiver in multiprocessing.connection.wait(list(running)):
                process, job = running.pop(receiver)
                try:
                    result = receiver.recv()
                except EOFError:
                    process.join()
                    result = {"label": f"job {job[:2]}", "cell": job[0], "corner": job[1],
                              "ok": False, "seconds": 0.0,
                              "error": f"the worker process died with exit code "
                                       f"{process.exitcode}"}
                receiver.close()
                process.join()

                # each join reaps one worker, whose CPU time then joins the children's
                now = children_seconds()
                result["measured_core_seconds"], reaped = now - reaped, now
                if result["ok"]:
                    counts = ", ".join(f"{state['transients']} transients at {state['corner']}"
                                       for state in result.get("states", []))
                    print(f"{result['label']}: done in {result['seconds']:.0f} s"
                          + (f", {counts}" if counts else ""), flush=True)
                else:
                    print(f"{result['label']}: FAILED in {result['seconds']:.0f} s: "
                          f"{result['error']}", flush=True)
                results.append(result)
    finally:
        held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
        try:
            for process, _ in running.values():
                process.terminate()
            for process, _ in running.values():
                process.join()
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, held)
    return results


def install(jobs, libraries):
    """Move every job's netlist and result into place and write the libraries,
    with SIGINT and SIGTERM held off so that an interrupt can't leave a cell's
    netlist, its result and the library from different builds. A signal that
    came meanwhile is taken here and returned, so that the caller can say
    that the build was stopped after it had written everything."""
    from .views.liberty import write_text

    stops = {signal.SIGINT, signal.SIGTERM}
    held = signal.pthread_sigmask(signal.SIG_BLOCK, stops)
    try:
        for path, text in libraries:
            write_text(path + ".next", text)
        for cell_name, corner_name, build in jobs:
            fresh, aged = kit.pair(kit.corner(corner_name))
            for corner in (fresh, aged):
                netlist, result = staged(build, corner.name, cell_name)
                os.makedirs(os.path.join(build, corner.name), exist_ok=True)
                os.replace(netlist, netlist_path(build, corner.name, cell_name))
                os.replace(result, result_path(build, corner.name, cell_name))
            os.replace(staged_stress(build, aged.name, cell_name),
                       stress_path(build, aged.name, cell_name))
        for path, _ in libraries:
            os.replace(path + ".next", path)
        pending = signal.sigpending() & stops
        return signal.sigwait(pending) if pending else None
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)
