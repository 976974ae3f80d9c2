"""Build of netlists, measurements and libraries"""
import json
import multiprocessing
import os
import time
import traceback

from . import cells as catalogue
from . import kit

BUILD = "build"


def netlist_path(build, corner_name, cell_name):
    return os.path.join(build, corner_name, f"{cell_name}.sp")


def write_netlist(build, corner, cell):
    """The netlist that both the characteriser and signoff simulate."""
    if corner.aged:
        raise kit.KitError(f"corner {corner.name}: the aged netlists are not built yet")
    path = netlist_path(build, corner.name, cell.name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"* {cell.name} at {corner.name}, written by otdrift build from "
                     f"cells/{cell.name}.sp\n")
        handle.write(cell.netlist_text())
    return path


def essential_losses(corner, left_out):
    """Messages for each essential cell that a library was written without."""
    return [f"{corner.library} has no {name}, so Yosys can't map onto it"
            for name, _ in left_out if catalogue.cell(name).essential]


def result_path(build, corner_name, cell_name):
    return os.path.join(build, corner_name, f"{cell_name}.json")


def characterise(job):
    """Worker: one cell at one corner, in its own process and run folder."""
    cell_name, corner_name, build = job
    from .characterise.run import CellRun

    started = time.time()

    # drop the last result first, so that a failed run never leaves old tables behind
    result_file = result_path(build, corner_name, cell_name)
    if os.path.exists(result_file):
        os.remove(result_file)
    try:
        cell = catalogue.cell(cell_name)
        corner = kit.corner(corner_name)
        header = kit.read_header(corner)
        netlist = write_netlist(build, corner, cell)
        workdir = os.path.join(build, "run", corner_name, cell_name)
        os.makedirs(workdir, exist_ok=True)
        log_path = os.path.join(workdir, "progress.log")
        with open(log_path, "w") as log_file:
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
    except Exception as err:
        return {"cell": cell_name, "corner": corner_name, "ok": False,
                "error": f"{type(err).__name__}: {err}",
                "trace": traceback.format_exc(), "seconds": time.time() - started}


def run_jobs(jobs, workers):
    """One worker process per job, spawned so that each loads libngspice anew."""
    context = multiprocessing.get_context("spawn")
    results = []
    with context.Pool(processes=workers, maxtasksperchild=1) as pool:
        for result in pool.imap_unordered(characterise, jobs):
            state = "done" if result["ok"] else "FAILED"
            print(f"{result['cell']} at {result['corner']}: {state} in "
                  f"{result['seconds']:.0f} s" + (f", {result['transients']} transients"
                                                   if result["ok"] else f": {result['error']}"),
                  flush=True)
            results.append(result)
    return results
