"""Figures of a build and its signoff run"""
import csv
import glob
import json
import os
import statistics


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


def arc_errors(report):
    """Worst delay or slew error per cell, in percent and in ps. An item's
    error is against the nearest of signoff's ngspice values, because an arc
    with side states lists its fastest and its slowest state, and the table
    holds the slowest."""
    items = report.get("checks", {}).get("arcs", {}).get("items")
    if items is None:
        raise ReportError("report has no arcs items")
    worst = {}
    for item in items:
        if "table_ps" not in item:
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
    """Median of |own - kit| / kit per cell, from signoff's reference csv."""
    if not os.path.isfile(path):
        raise ReportError(f"{path} not found")
    errors = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            kit_value = float(row["kit_ps"])
            errors.setdefault(row["cell"], []).append(
                100 * abs(float(row["own_ps"]) - kit_value) / abs(kit_value))
    if not errors:
        raise ReportError(f"{path} holds no rows")
    return {cell: statistics.median(values) for cell, values in errors.items()}


def summary(build, corner, name="otdrift"):
    folder = os.path.join(build, "signoff", name)
    report = _load(os.path.join(folder, "report.json"))
    medians = kit_medians(os.path.join(folder, "models", f"reference.{corner}.csv"))
    worst = arc_errors(report)
    lines = ["| cell | kit median | worst arcs error | build time | transients |",
             "| --- | --- | --- | --- | --- |"]
    for path in sorted(glob.glob(os.path.join(build, corner, "*.json"))):
        result = _load(path)
        cell = result["cell"]
        error = worst.get(cell)
        error_text = f"{error[0]:.2f}% ({error[1]:.2f} ps)" if error else "not judged"
        median = f"{medians[cell]:.1f}%" if cell in medians else "not judged"
        lines.append(f"| {cell} | {median} | {error_text} | {result['seconds']:.0f} s | "
                     f"{result['transients']} |")
    figure = report.get("figures", {}).get(f"kit_median_error_{corner}_plain_pct")
    lines.append("")
    lines.append(f"Kit median of the corner: {figure:.2f}%" if figure is not None
                 else "Kit median of the corner: not in the report")
    lines.append(f"Signoff verdict: {report.get('verdict', 'not in the report')}")
    return "\n".join(lines)
