"""Build of netlists, measurements and libraries"""
import ctypes
import json
import multiprocessing
import multiprocessing.connection
import os
import signal
import time
import traceback

from . import cells as catalogue
from . import kit
from .spice import SpiceError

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


def essential_losses(corner, left_out):
    """Messages for each essential cell that a library was written without."""
    return [f"{corner.library} has no {name}, so Yosys can't map onto it"
            for name, _ in left_out if catalogue.cell(name).essential]


def corner_counts(results):
    """Per corner: transients and refinement runs of the jobs that passed,
    with the catalogue's refinement ceiling and worst case for those cells."""
    from .characterise.run import worst_case_transients

    counts = {}
    for result in results:
        if not result.get("ok"):
            continue
        cell = catalogue.cell(result["cell"])
        count = counts.setdefault(result["corner"], {"cells": 0, "transients": 0,
                                                     "refinement_runs": 0,
                                                     "refinement_ceiling": 0, "worst_case": 0})
        count["cells"] += 1
        count["transients"] += result["transients"]
        count["refinement_runs"] += result["refinement_runs"]
        count["refinement_ceiling"] += cell.refinement_runs * len(cell.arcs)
        count["worst_case"] += worst_case_transients(cell)
    return counts


def characterise(job):
    """Worker: one cell at one corner, in its own process and run folder. The
    netlist and the result stay in the run folder; the leader moves them into
    place once every job of the build has passed."""
    cell_name, corner_name, build = job
    from .characterise.run import CellRun

    started = time.time()
    workdir = run_folder(build, corner_name, cell_name)
    try:
        cell = catalogue.cell(cell_name)
        corner = kit.corner(corner_name)
        if corner.aged:
            raise kit.KitError(f"corner {corner.name}: the aged netlists are not built yet")
        header = kit.read_header(corner)
        os.makedirs(workdir, exist_ok=True)
        netlist, result_file = staged(build, corner_name, cell_name)
        for path in (netlist, result_file):
            if os.path.exists(path):
                os.remove(path)
        cell.write_netlist(netlist, corner_name)
        with open(os.path.join(workdir, "progress.log"), "w") as log_file:
            def log(text):
                stamp = f"[{time.time() - started:6.1f} s] {text}"
                print(stamp, flush=True)
                log_file.write(stamp + "\n")
                log_file.flush()

            run = CellRun(cell, corner, header, netlist, kit.model_path(), workdir, log)
            result = run.run()
        result["header"] = header.source
        with open(result_file + ".new", "w") as handle:
            json.dump(result, handle, indent=1)
        os.replace(result_file + ".new", result_file)
        return {"cell": cell_name, "corner": corner_name, "ok": True,
                "transients": result["transients"], "seconds": time.time() - started,
                "refinement_runs": result["refinement_runs"]}
    except (SpiceError, kit.KitError, catalogue.CellError) as err:
        return {"cell": cell_name, "corner": corner_name, "ok": False, "error": str(err),
                "seconds": time.time() - started}
    except Exception as err:
        # a crash leaves its traceback in the run folder, not on the terminal
        os.makedirs(workdir, exist_ok=True)
        trace = os.path.join(workdir, "error.log")
        with open(trace, "w") as handle:
            handle.write(traceback.format_exc())
        return {"cell": cell_name, "corner": corner_name, "ok": False,
                "error": f"{type(err).__name__}: {err} (traceback in {trace})",
                "seconds": time.time() - started}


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


def work(job, sender):
    """A worker process: one job, its result sent back to the leader."""
    start_worker()
    sender.send(characterise(job))
    sender.close()


def run_jobs(jobs, workers):
    """One spawned process per job, so that each loads libngspice anew, with
    at most `workers` running. Any exception here, BuildInterrupted among
    them, ends every worker first."""
    context = multiprocessing.get_context("spawn")
    waiting, running, results = list(jobs), {}, []
    try:
        while waiting or running:
            while waiting and len(running) < workers:
                job = waiting.pop(0)
                receiver, sender = context.Pipe(duplex=False)
                process = context.Process(target=work, args=(job, sender), daemon=True)
                process.start()
                sender.close()
                running[receiver] = (process, job)
            for receiver in multiprocessing.connection.wait(list(running)):
                process, (cell_name, corner_name, _) = running.pop(receiver)
                try:
                    result = receiver.recv()
                except EOFError:
                    process.join()
                    result = {"cell": cell_name, "corner": corner_name, "ok": False,
                              "seconds": 0.0, "error": "the worker process died with exit "
                                                       f"code {process.exitcode}"}
                receiver.close()
                process.join()
                state = "done" if result["ok"] else "FAILED"
                print(f"{result['cell']} at {result['corner']}: {state} in "
                      f"{result['seconds']:.0f} s" + (f", {result['transients']} transients"
                                                       if result["ok"]
                                                       else f": {result['error']}"),
                      flush=True)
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
            netlist, result = staged(build, corner_name, cell_name)
            os.makedirs(os.path.join(build, corner_name), exist_ok=True)
            os.replace(netlist, netlist_path(build, corner_name, cell_name))
            os.replace(result, result_path(build, corner_name, cell_name))
        for path, _ in libraries:
            os.replace(path + ".next", path)
        pending = signal.sigpending() & stops
        return signal.sigwait(pending) if pending else None
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)
