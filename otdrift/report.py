"""Figures of a build and its signoff run"""
import csv
import glob
import json
import math
import os
import statistics

from .characterise.grid import geometric


class ReportError(ValueError):
    """A report that is missing or can't be read."""


def _load(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} not found; run signoff first")
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as err:
            raise ReportError(f"{path}: {err}") from None


def arc_errors(report, corner=None):
    """Worst delay or slew error per cell, in percent and in ps, of one corner
    or of all. An item's error is against the nearest of signoff's ngspice
    values, because an arc with side states lists its fastest and its slowest
    state, and the table holds the slowest."""
    items = report.get("checks", {}).get("arcs", {}).get("items")
    if items is None:
        raise ReportError("report has no arcs items")
    worst = {}
    for item in items:
        if "table_ps" not in item:
            continue
        parts = item["name"].split("/")
        if corner is not None and (len(parts) < 2 or parts[1] != corner):
            continue
        if not item.get("ngspice_ps"):
            raise ReportError(f"{item['name']}: no ngspice value beside the table's")
        cell = item["name"].split("/")[0]
        table = item["table_ps"]
        value = min(item["ngspice_ps"], key=lambda found: (abs(table - found), found))
        error_ps = abs(table - value)
        error_pct = 100 * error_ps / abs(value) if value else float("inf")
        best = worst.get(cell)
        if best is None or error_pct > best[0]:
            worst[cell] = (error_pct, error_ps, item["name"])
    return worst


def kit_medians(path):
    """Median of |own - kit| / kit per cell over the delay and slew entries of
    signoff's reference csv, which also lists setup, hold and pulse width."""
    if not os.path.isfile(path):
        raise ReportError(f"{path} not found")
    errors = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["table"].endswith("_constraint"):
                continue
            kit_value = float(row["kit_ps"])
            errors.setdefault(row["cell"], []).append(
                100 * abs(float(row["own_ps"]) - kit_value) / abs(kit_value))
    if not errors:
        raise ReportError(f"{path} holds no rows")
    return {cell: statistics.median(values) for cell, values in errors.items()}


def result_files(build, corner):
    """Each cell's result at a corner, without the stress figures beside them."""
    return sorted(path for path in glob.glob(os.path.join(build, corner, "*.json"))
                  if not path.endswith(".stress.json"))


def summary(build, corner, name="otdrift", against_kit=True):
    """Per cell figures of one corner. An aged corner has no kit tables, so
    it is summed up without kit medians."""
    folder = os.path.join(build, "signoff", name)
    report = _load(os.path.join(folder, "report.json"))
    medians = {}
    if against_kit:
        medians = kit_medians(os.path.join(folder, "models", f"reference.{corner}.csv"))
    worst = arc_errors(report, corner)
    lines = ["| cell | kit median | worst arcs error | build time | transients |",
             "| --- | --- | --- | --- | --- |"]
    for path in result_files(build, corner):
        result = _load(path)
        cell = result["cell"]
        error = worst.get(cell)
        error_text = f"{error[0]:.2f}% ({error[1]:.2f} ps)" if error else "not judged"
        median = f"{medians[cell]:.1f}%" if cell in medians else \
            "not judged" if against_kit else "no kit table"
        lines.append(f"| {cell} | {median} | {error_text} | {result['seconds']:.0f} s | "
                     f"{result['transients']} |")
    figure = report.get("figures", {}).get(f"kit_median_error_{corner}_plain_pct")
    lines.append("")
    if against_kit:
        lines.append(f"Kit median of the corner: {figure:.2f}%" if figure is not None
                     else "Kit median of the corner: not in the report")
    lines.append(f"Signoff verdict: {report.get('verdict', 'not in the report')}")
    return "\n".join(lines)


# the named point of the ratio table: the base grid's fourth slew and third load
NAMED_SLEW = 3
NAMED_LOAD = 2


def _index(axis, value):
    found = [k for k, entry in enumerate(axis) if math.isclose(entry, value, rel_tol=1e-9)]
    if not found:
        raise ReportError(f"no grid entry at {value:.6g}")
    return found[0]


def named_point(arc, slews):
    """Indices of the named point in an arc's table, and its slew and load."""
    slew = slews[NAMED_SLEW]
    loads = arc["loads"]
    load = loads[0] if len(loads) == 1 else geometric(loads[0], loads[-1], len(slews))[NAMED_LOAD]
    return _index(arc["slews"], slew), _index(loads, load), slew, load


def ageing_ratios(build, fresh, aged, base_slews):
    """Aged over fresh cell_rise and cell_fall of every arc at its named point."""
    rows = []
    for path in result_files(build, fresh):
        before = _load(path)
        after = _load(os.path.join(build, aged, os.path.basename(path)))
        if len(before["arcs"]) != len(after["arcs"]):
            raise ReportError(f"{before['cell']}: the fresh and aged results hold other arcs")
        for old, new in zip(before["arcs"], after["arcs"]):
            if old["slews"] != new["slews"] or old["loads"] != new["loads"]:
                raise ReportError(f"{before['cell']}: {old['related']}->{old['output']} has "
                                  "another grid when aged")
            i, j, slew, load = named_point(old, base_slews)
            arc = f"{old['related']}->{old['output']}"
            if old.get("kind", "combinational") != "combinational":
                arc += f" {old['kind']}"
            if old["when"]:
                arc += f" when {old['when']}"
            values = {}
            for group in ("cell_rise", "cell_fall"):
                values[group] = (old[group][i][j], new[group][i][j])
            rows.append((before["cell"], arc, slew, load, values))
    if not rows:
        raise ReportError(f"no results in {os.path.join(build, fresh)}")
    return rows


def ratio_table(rows):
    lines = ["| cell | arc | slew | load | cell_rise fresh, aged | ratio | "
             "cell_fall fresh, aged | ratio |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for cell, arc, slew, load, values in rows:
        cells = []
        for group in ("cell_rise", "cell_fall"):
            old, new = values[group]
            ratio = f"{new / old:.3f}" if old > 0 and new > 0 else "n/a (delay not positive)"
            cells += [f"{old * 1e12:.2f}, {new * 1e12:.2f} ps", ratio]
        lines.append(f"| {cell} | {arc} | {slew * 1e12:.1f} ps | {load * 1e15:.2f} fF | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)
