"""Command line"""
import argparse
import os
import sys
import time

from . import build as builder
from . import cells as catalogue
from . import kit
from . import pending
from . import report
from .paths import PathError
from .spice import SpiceError, check_library
from .views import liberty


def cmd_build(args):
    started = time.time()
    asked = [kit.corner(name) for name in (args.corner or ["tt_025C_1v80"])]
    pairs = list(dict.fromkeys(kit.pair(corner) for corner in asked))
    corners = [corner for pair in pairs for corner in pair]
    cell_names = args.cell or list(catalogue.CATALOGUE)
    for name in cell_names:
        catalogue.cell(name).netlist_text()
    for corner in corners:
        kit.read_header(corner)
    kit.model_path()
    library = check_library()

    order = builder.job_order(cell_names)
    jobs = [(cell, fresh.name, args.build) for fresh, _ in pairs for cell in order]
    workers = max(1, min(args.jobs or os.cpu_count() or 1, len(jobs)))
    print(f"otdrift build: {len(jobs)} cell jobs on {workers} workers, each a fresh corner "
          f"and its aged twin ({', '.join(c.name for c in corners)}), libngspice {library}",
          flush=True)
    previous = builder.catch_signals()
    analyses = []
    try:
        # the aged netlists need every pFET's shift before any cell job starts
        for fresh, aged in pairs:
            outcome = builder.age_cells(order, fresh.name, args.build)
            analyses.append(outcome)
            if not outcome["ok"]:
                print(f"otdrift build: the ageing analysis failed ({outcome['error']}), so no "
                      "library was written and every earlier result is kept", file=sys.stderr)
                return 1

        results = builder.run_jobs(jobs, workers)
        failed = [r for r in results if not r["ok"]]
        if failed:
            print(f"otdrift build: {len(failed)} of {len(jobs)} jobs failed, so no library "
                  "was written and every earlier result is kept", file=sys.stderr)
            return 1

        # every library is made from the new results before any of them is moved into place
        texts, lost, unwritten = {}, [], []
        for corner in corners:
            sources = {cell: builder.staged(args.build, corner.name, cell)[1]
                       for cell in cell_names}
            try:
                texts[corner], left_out = liberty.library_text(args.build, corner, sources)
            except liberty.MissingResults as err:
                unwritten.append(str(err))
                continue
            for name, reason in left_out:
                print(f"left out of {corner.library}: {name}: {reason}")
            for name, cell in catalogue.CATALOGUE.items():
                for (kind, edge), grid in sorted(cell.constraint_grids.items()):
                    if grid.left_out and name not in dict(left_out):
                        print(f"left out of {corner.library}: {name} {kind} {edge}_constraint: "
                              f"{grid.left_out}")
            lost += builder.essential_losses(corner, left_out)
        if lost:
            for text in lost:
                print(f"otdrift build: {text}", file=sys.stderr)
            print("otdrift build: no library was written and every earlier result is kept",
                  file=sys.stderr)
            return 1
        late = builder.install(jobs, [(liberty.library_path(args.build, corner), text)
                                      for corner, text in texts.items()])
        for corner in texts:
            print(f"wrote {liberty.library_path(args.build, corner)}")
        for text in unwritten:
            print(f"otdrift build: {text}")
        for _, aged in pairs:
            print(f"wrote {builder.write_stress_report(args.build, aged)}")
        if late:
            print(f"otdrift build: stopped by {late.name} after the new results and "
                  "libraries were written", file=sys.stderr)
            return 128 + late
    except builder.BuildInterrupted as stop:
        print(f"otdrift build: stopped by {stop}; no library was written and every earlier "
              "result is kept", file=sys.stderr)
        return 128 + stop.number
    finally:
        builder.restore_signals(previous)

    from .characterise.run import CORNER_TRANSIENT_CEILING
    for name, count in builder.corner_counts(results).items():
        print(f"{name}: {count['cells']} cells built, {count['transients']:,} transients "
              f"against the ceiling of {CORNER_TRANSIENT_CEILING:,} a corner (the catalogue's "
              f"worst case for these cells {count['worst_case']:,} before reruns), "
              f"{count['refinement_runs']:,} refinement runs against their ceiling of "
              f"{count['refinement_ceiling']:,}")
    return print_costs(results + analyses, time.time() - started)


def print_costs(results, seconds):
    """The cost table of each corner, each cell's core-seconds, and the
    verdict of each corner's transients and accepted time points against
    their budgets. Returns 1 when a corner is over either."""
    from .characterise import cost
    from .characterise.run import CORNER_TRANSIENT_CEILING

    costs, jobs = builder.corner_costs(results)
    over = []
    for name, entry in costs.items():
        print(f"\n{name}: cost by run kind over {len(entry['cells'])} cells, in core-seconds "
              "of the workers' CPU time, transients and ngspice's accepted time points\n")
        print(cost.table_text(entry["table"]))
        cells = ", ".join(f"{cell} {value:,.0f}" for cell, value in
                          sorted(entry["cells"].items(), key=lambda item: -item[1]))
        print(f"\nby cell, core-seconds: {cells}")
        if entry["analysis"]:
            print(f"ageing analysis: {entry['analysis']:,.1f} core-seconds")
        transients = sum(row["transients"] for row in entry["table"].values())
        points = sum(row["time_points"] for row in entry["table"].values())
        verdicts = [cost.budget_verdict(transients, CORNER_TRANSIENT_CEILING),
                    cost.budget_verdict(points, cost.CORNER_TIME_POINTS)]
        print(f"{name}: {transients:,} transients against the ceiling of "
              f"{CORNER_TRANSIENT_CEILING:,} a corner: {verdicts[0]}; {points:,} time points "
              f"against the budget of {cost.CORNER_TIME_POINTS:,} a corner: {verdicts[1]}; "
              f"{entry['core_seconds']:,.0f} core-seconds, a figure that no budget judges")
        if "over" in verdicts:
            over.append(name)
    if jobs["longest"]:
        print(f"\ncell jobs: {jobs['ledger']:,.0f} core-seconds in their cost tables, "
              f"{jobs['measured']:,.0f} measured by the leader, of which "
              f"{jobs['outside']:,.1f} lay outside every run kind; the longest job, "
              f"{jobs['longest'][0]}, took {jobs['longest'][1]:,.0f} s")
    print(f"build time {seconds:.0f} s")
    if over:
        print(f"otdrift build: {', '.join(over)} went over the ceiling of "
              f"{CORNER_TRANSIENT_CEILING:,} transients or the budget of "
              f"{cost.CORNER_TIME_POINTS:,} time points a corner; the libraries were written",
              file=sys.stderr)
        return 1
    return 0


def cmd_scan(args):
    from .characterise.scan import scan_base_grid
    corner = kit.corner(args.corner)
    if corner.aged:
        raise kit.KitError(f"scan runs the fresh netlist of a cell, so it takes a fresh corner, "
                           f"not {corner.name}")
    cell = catalogue.cell(args.cell)
    for line in scan_base_grid(cell, corner, args.build):
        print(line, flush=True)
    return 0


def cmd_pending(args):
    rows = pending.read(args.path)
    root = os.path.dirname(os.path.dirname(os.path.abspath(args.path)))
    blocked = pending.accuracy_rows(rows, root)
    print(f"{args.path}: {len(rows)} open rows")
    for key, reason in rows:
        own = pending.stands_in(reason, root)
        if own and (key, reason) not in blocked:
            print(f"fault of signoff itself, {own} stands in: {key}")
    for key, reason in blocked:
        print(f"accuracy check on the open list, which is not allowed: {key}  {reason}")
    return 1 if blocked else 0


def cmd_paths(args):
    from . import paths
    corner = kit.corner(args.corner)
    rows, worst = paths.check(args.build, corner)
    text, passed = paths.table(rows, worst)
    report_path = os.path.join(args.build, "paths", f"{corner.name}.md")
    with open(report_path, "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 0 if passed else 1


def cmd_map(args):
    from . import mapping
    libraries = [liberty.library_path(args.build, kit.corner(name))
                 for name in (args.corner or ["tt_025C_1v80"])]
    return mapping.run_check(libraries, args.build)


def cmd_summary(args):
    from .characterise.run import BASE_POINTS, FIRST_SLEW
    from .characterise.grid import geometric

    fresh, aged = kit.pair(kit.corner(args.corner))
    print(f"{fresh.name}\n")
    print(report.summary(args.build, fresh.name))
    print(f"\n{aged.name}\n")
    print(report.summary(args.build, aged.name, against_kit=False))
    slews = geometric(FIRST_SLEW, kit.read_header(fresh).max_transition, BASE_POINTS)
    print("\nAged to fresh delay at each arc's named point (the base grid's fourth slew "
          "and third load)\n")
    print(report.ratio_table(report.ageing_ratios(args.build, fresh.name, aged.name, slews)))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="otdrift")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="characterise cells and write the libraries")
    build.add_argument("--cell", action="append", help="one cell (repeatable); default all")
    build.add_argument("--corner", action="append", help="one corner (repeatable)")
    build.add_argument("--jobs", type=int, help="worker processes; default one per core")
    build.add_argument("--build", default=builder.BUILD, help="build folder")
    build.set_defaults(handler=cmd_build)
    scan = commands.add_parser("scan", help="centre misses of one cell's base grid")
    scan.add_argument("--cell", required=True)
    scan.add_argument("--corner", default="tt_025C_1v80")
    scan.add_argument("--build", default=builder.BUILD, help="build folder")
    scan.set_defaults(handler=cmd_scan)
    check = commands.add_parser("pending", help="refuse accuracy checks on the open list")
    check.add_argument("path", nargs="?", default="signoff/pending")
    check.set_defaults(handler=cmd_pending)
    timed = commands.add_parser("paths", help="time the I/O macro with OpenSTA and ngspice")
    timed.add_argument("--corner", default="tt_025C_1v80")
    timed.add_argument("--build", default=builder.BUILD, help="build folder")
    timed.set_defaults(handler=cmd_paths)
    mapped = commands.add_parser("map", help="map a small design onto each library with Yosys")
    mapped.add_argument("--corner", action="append", help="one corner (repeatable)")
    mapped.add_argument("--build", default=builder.BUILD, help="build folder")
    mapped.set_defaults(handler=cmd_map)
    summary = commands.add_parser("summary", help="figures of the last build and signoff run")
    summary.add_argument("--corner", default="tt_025C_1v80")
    summary.add_argument("--build", default=builder.BUILD, help="build folder")
    summary.set_defaults(handler=cmd_summary)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kit.KitError, catalogue.CellError, liberty.LibertyError,
            report.ReportError, pending.PendingError, PathError, SpiceError) as err:
        print(f"otdrift: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
