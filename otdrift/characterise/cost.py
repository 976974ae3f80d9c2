"""Cost of a cell job by run kind"""
import contextlib
import math
import time

KINDS = ("model load", "leakage", "capacitance", "max_capacitance search", "base grid",
         "refinement", "settle reruns", "half-step reruns", "energy tails", "constraints")
FIELDS = ("core_seconds", "transients", "time_points")
# accepted time points a corner, from measured need with a margin (doc/method.rst, Cost table
# and budget); core-seconds are printed beside them and never judged
CORNER_TIME_POINTS = 7_250_000


class CostError(RuntimeError):
    """A transient that no run kind claims, or a cost table that can't be read."""


class Ledger:
    """The CPU time of one worker process, charged to the innermost open run
    kind of a corner, with the transients and time points that ngspice took in
    it. Time that no kind claims, from the start of the process on, is charged
    to the job as a whole, so that the rows sum to the process's CPU time.
    A strict ledger refuses a transient that runs outside every kind; a bench
    used on its own, as by a test, counts it with the job's own time."""

    def __init__(self, corners, clock=time.process_time, strict=True):
        self.clock = clock
        self.strict = strict
        self.outside_transients = 0
        self.rows = {(corner, kind): dict.fromkeys(FIELDS, 0) for corner in corners
                     for kind in KINDS}
        self.open = []
        self.mark = clock()
        self.outside = self.mark

    def _charge(self):
        now = self.clock()
        if self.open:
            self.rows[self.open[-1]]["core_seconds"] += now - self.mark
        else:
            self.outside += now - self.mark
        self.mark = now

    @contextlib.contextmanager
    def kind(self, corner, name):
        if (corner, name) not in self.rows:
            raise CostError(f"no run kind '{name}' at {corner} in the cost table")
        self._charge()
        self.open.append((corner, name))
        try:
            yield
        finally:
            self._charge()
            self.open.pop()

    def transient(self, corner, points, runs=1):
        """Count transients of the corner's circuit (one, or a run with the
        runs that ngspice stopped before it), with the time points that
        ngspice accepted in them, in the open kind, which must be the same
        corner's."""
        for name, value in (("time points", points), ("transients", runs)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise CostError(f"a transient at {corner} counted {value!r} {name}")
        if not self.open:
            if self.strict:
                raise CostError(f"a transient at {corner} ran outside every run kind")
            self.outside_transients += runs
            return
        if self.open[-1][0] != corner:
            raise CostError(f"a transient at {corner} ran while {self.open[-1][1]} at "
                            f"{self.open[-1][0]} was open")
        row = self.rows[self.open[-1]]
        row["transients"] += runs
        row["time_points"] += points

    def table(self, corner):
        """{kind: {core_seconds, transients, time_points}} of one corner."""
        self._charge()
        return {kind: dict(self.rows[(corner, kind)]) for kind in KINDS}

    def total(self):
        self._charge()
        return self.outside + sum(row["core_seconds"] for row in self.rows.values())


class CornerCost:
    """A ledger seen from one corner's bench."""

    def __init__(self, ledger, corner):
        self.ledger = ledger
        self.corner = corner

    def kind(self, name):
        return self.ledger.kind(self.corner, name)

    def transient(self, points, runs=1):
        self.ledger.transient(self.corner, points, runs)


def corner_table(results):
    """The cost rows of one corner summed over its cells' results."""
    table = {kind: dict.fromkeys(FIELDS, 0) for kind in KINDS}
    for result in results:
        cost = result.get("cost")
        if not isinstance(cost, dict) or set(cost) != set(KINDS):
            raise CostError(f"{result.get('cell', 'a result')} at "
                            f"{result.get('corner', 'a corner')} has no cost table by run kind")
        for kind in KINDS:
            for field in FIELDS:
                value = cost[kind].get(field) if isinstance(cost[kind], dict) else None
                kinds = float if field == "core_seconds" else int
                if not isinstance(value, (int, kinds)) or isinstance(value, bool) or \
                        not 0 <= value < math.inf:
                    raise CostError(f"{result.get('cell')} at {result.get('corner')}: "
                                    f"{kind} has no {field}")
                table[kind][field] += value
    return table


def total(table):
    return sum(row["core_seconds"] for row in table.values())


def table_text(table, title="run kind"):
    """A Markdown table of core-seconds, transients and time points by run
    kind, with each kind's share and a total row."""
    whole = total(table)
    lines = [f"| {title} | core-seconds | share | transients | time points | "
             "time points a transient |",
             "| --- | ---: | ---: | ---: | ---: | ---: |"]
    for kind, row in table.items():
        share = 100 * row["core_seconds"] / whole if whole > 0 else 0.0
        each = f"{row['time_points'] / row['transients']:,.0f}" if row["transients"] else "-"
        lines.append(f"| {kind} | {row['core_seconds']:,.1f} | {share:.1f}% | "
                     f"{row['transients']:,} | {row['time_points']:,} | {each} |")
    transients = sum(row["transients"] for row in table.values())
    points = sum(row["time_points"] for row in table.values())
    lines.append(f"| total | {whole:,.1f} | 100.0% | {transients:,} | {points:,} | "
                 f"{points / transients:,.0f} |" if transients else
                 f"| total | {whole:,.1f} | 100.0% | 0 | 0 | - |")
    return "\n".join(lines)


def budget_verdict(count, budget):
    """'within' when a corner's count of simulator work reaches at most its
    budget, else 'over'. Both must be whole numbers, because the budget
    counts work and never time."""
    for name, value in (("count", count), ("budget", budget)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise CostError(f"a corner's {name} of {value!r} is not a whole count")
    return "within" if count <= budget else "over"
