"""Table grids, interpolation and refinement"""
import math
from dataclasses import dataclass, field

TIMING = ("delay_rise", "delay_fall", "transition_rise", "transition_fall")
MISS_PCT = 2.5
MISS_FLOOR = 1e-12
MAX_INSERTIONS = 12


class GridError(ValueError):
    """A grid or table that can't be interpolated."""


class BudgetSpent(RuntimeError):
    """The refinement run ceiling was reached."""


def geometric(low, high, count):
    if count < 2 or not 0 < low < high:
        raise GridError(f"no geometric axis from {low} to {high} in {count} points")
    ratio = (high / low) ** (1.0 / (count - 1))
    axis = [low * ratio ** k for k in range(count)]
    axis[-1] = high
    return axis


def interval(axis, value):
    """Index k of the interval used for value; the end intervals extrapolate."""
    if len(axis) < 2 or not all(math.isfinite(v) for v in axis) or \
            any(b <= a for a, b in zip(axis, axis[1:])):
        raise GridError(f"axis is not strictly rising: {axis}")
    if value != value:
        raise GridError("interpolation at NaN")
    for k in range(len(axis) - 2):
        if value < axis[k + 1]:
            return k
    return len(axis) - 2


def linear(axis, values, x):
    k = interval(axis, x)
    frac = (x - axis[k]) / (axis[k + 1] - axis[k])
    return values[k] + frac * (values[k + 1] - values[k])


def bilinear(index_1, index_2, table, x, y):
    """OpenSTA's table lookup: linear in both index values, table[i][j] at
    (index_1[i], index_2[j])."""
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise GridError(f"table is not {len(index_1)} by {len(index_2)}")
    i = interval(index_1, x)
    j = interval(index_2, y)
    fx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    fy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    low = table[i][j] + fy * (table[i][j + 1] - table[i][j])
    high = table[i + 1][j] + fy * (table[i + 1][j + 1] - table[i + 1][j])
    return low + fx * (high - low)


def miss_ratio(estimate, actual, pct=MISS_PCT, floor=MISS_FLOOR):
    """How far an interpolated value lies from the simulated one, as a share of
    the allowed miss: 2.5% of the value or 1 ps, whichever is larger."""
    if not (math.isfinite(estimate) and math.isfinite(actual)):
        raise GridError(f"non-finite value in a miss test ({estimate}, {actual})")
    return abs(estimate - actual) / max(pct / 100.0 * abs(actual), floor)


@dataclass
class Table:
    slews: list
    loads: list
    points: dict                       # (slew, load) -> {quantity: value}
    worst: float = 0.0                 # largest miss ratio at any centre
    worst_at: tuple = ()
    worst_quantity: str = ""
    worst_miss: float = 0.0            # interpolated less simulated, in the quantity's unit
    worst_value: float = 0.0           # the simulated value at that centre
    passed: bool = True
    insertions: dict = field(default_factory=lambda: {"slew": 0, "load": 0})
    refinement_runs: int = 0

    def values(self, quantity):
        return [[self.points[(s, l)][quantity] for l in self.loads] for s in self.slews]


class Refiner:
    """Simulates a base grid and the centre of every grid cell, and inserts a
    row or column through each centre that bilinear interpolation misses."""

    def __init__(self, simulate, slews, loads, budget, quantities=TIMING,
                 pct=MISS_PCT, floor=MISS_FLOOR, max_insertions=MAX_INSERTIONS):
        self.simulate = simulate
        self.slews = list(slews)
        self.loads = list(loads)
        self.budget = budget
        self.quantities = quantities
        self.pct = pct
        self.floor = floor
        self.max_insertions = max_insertions
        self.cache = {}
        self.counting = False
        self.spent = 0
        self.stopped = False

    def point(self, slew, load):
        key = (slew, load)
        if key not in self.cache:
            if self.counting:
                if self.spent >= self.budget:
                    raise BudgetSpent()
                self.spent += 1
            self.cache[key] = self.simulate(slew, load)
        return self.cache[key]

    def ratio(self, estimate_points, actual):
        """Largest miss ratio over the timing quantities."""
        return self.miss(estimate_points, actual)[0]

    def miss(self, estimate_points, actual):
        """Largest miss ratio, with its quantity and the miss itself."""
        worst = (0.0, "", 0.0, 0.0)
        for quantity in self.quantities:
            estimate = sum(p[quantity] for p in estimate_points) / len(estimate_points)
            ratio = miss_ratio(estimate, actual[quantity], self.pct, self.floor)
            if ratio > worst[0]:
                worst = (ratio, quantity, estimate - actual[quantity], actual[quantity])
        return worst

    def centre_misses(self):
        misses = []
        for i in range(len(self.slews) - 1):
            for j in range(len(self.loads) - 1):
                s_mid = 0.5 * (self.slews[i] + self.slews[i + 1])
                l_mid = 0.5 * (self.loads[j] + self.loads[j + 1])
                corners = [self.point(s, l) for s in self.slews[i:i + 2]
                           for l in self.loads[j:j + 2]]
                ratio = self.ratio(corners, self.point(s_mid, l_mid))
                if ratio > 1.0:
                    misses.append((ratio, i, j))
        return sorted(misses, reverse=True)

    def choose_axis(self, i, j, insertions):
        """Probe both edge midpoints of a missed cell and pick the axis whose
        one-dimensional interpolation misses more. A cell whose better axis has
        no room left gets no insertion, because the other axis can't mend it."""
        s_mid = 0.5 * (self.slews[i] + self.slews[i + 1])
        l_mid = 0.5 * (self.loads[j] + self.loads[j + 1])
        scores = {
            "slew": max(self.ratio([self.point(self.slews[i], l),
                                    self.point(self.slews[i + 1], l)],
                                   self.point(s_mid, l))
                        for l in self.loads[j:j + 2]),
            "load": max(self.ratio([self.point(s, self.loads[j]),
                                    self.point(s, self.loads[j + 1])],
                                   self.point(s, l_mid))
                        for s in self.slews[i:i + 2]),
        }
        axis = max(sorted(scores), key=lambda name: scores[name])
        if insertions[axis] >= self.max_insertions:
            return None, None
        return axis, s_mid if axis == "slew" else l_mid

    def run(self):
        insertions = {"slew": 0, "load": 0}
        for s in self.slews:
            for l in self.loads:
                self.point(s, l)
        try:
            misses = self.centre_misses()
            self.counting = True
            while misses:
                chosen = {"slew": set(), "load": set()}
                for _, i, j in misses:
                    room = {a: insertions[a] + len(chosen[a]) for a in chosen}
                    axis, value = self.choose_axis(i, j, room)
                    if axis:
                        chosen[axis].add(value)
                if not chosen["slew"] and not chosen["load"]:
                    break
                for axis, values in chosen.items():
                    insertions[axis] += len(values)
                self.slews = sorted(set(self.slews) | chosen["slew"])
                self.loads = sorted(set(self.loads) | chosen["load"])
                for s in self.slews:
                    for l in self.loads:
                        self.point(s, l)
                misses = self.centre_misses()
        except BudgetSpent:
            misses = None
            self.stopped = True
        table = self._table(insertions)
        if misses is None:
            # budget spent mid-round: grid points may be missing, so judge the whole table
            table.passed = False
            table.worst = max(table.worst, 1.0 + 1e-9)
        return table

    def _table(self, insertions):
        complete = all((s, l) in self.cache for s in self.slews for l in self.loads)
        if not complete:
            # drop the rows and columns a spent budget left unfinished
            self.slews = [s for s in self.slews if all((s, l) in self.cache for l in self.loads)]
            self.loads = [l for l in self.loads if all((s, l) in self.cache for s in self.slews)]
        worst, worst_at = (0.0, "", 0.0, 0.0), ()
        for i in range(len(self.slews) - 1):
            for j in range(len(self.loads) - 1):
                s_mid = 0.5 * (self.slews[i] + self.slews[i + 1])
                l_mid = 0.5 * (self.loads[j] + self.loads[j + 1])
                if (s_mid, l_mid) not in self.cache:
                    continue
                corners = [self.cache[(s, l)] for s in self.slews[i:i + 2]
                           for l in self.loads[j:j + 2]]
                found = self.miss(corners, self.cache[(s_mid, l_mid)])
                if found[0] > worst[0]:
                    worst, worst_at = found, (s_mid, l_mid)
        points = {(s, l): self.cache[(s, l)] for s in self.slews for l in self.loads}
        ratio, quantity, miss, value = worst
        return Table(self.slews, self.loads, points, ratio, worst_at, quantity, miss, value,
                     ratio <= 1.0, insertions, self.spent)


class SlewRefiner(Refiner):
    """A table in the input slew alone: the base slews and the midpoint of
    each interval, with a slew inserted through each midpoint that linear
    interpolation misses. Its points sit at a load of zero."""

    LOAD = 0.0

    def __init__(self, simulate, slews, budget, quantities=("delay_rise", "delay_fall"),
                 **options):
        super().__init__(lambda slew, _load: simulate(slew), slews, [self.LOAD], budget,
                         quantities=quantities, **options)

    def centre_misses(self):
        misses = []
        for i in range(len(self.slews) - 1):
            s_mid = 0.5 * (self.slews[i] + self.slews[i + 1])
            ends = [self.point(s, self.LOAD) for s in self.slews[i:i + 2]]
            ratio = self.ratio(ends, self.point(s_mid, self.LOAD))
            if ratio > 1.0:
                misses.append((ratio, i, 0))
        return sorted(misses, reverse=True)

    def choose_axis(self, i, j, insertions):
        if insertions["slew"] >= self.max_insertions:
            return None, None
        return "slew", 0.5 * (self.slews[i] + self.slews[i + 1])

    def _table(self, insertions):
        self.slews = [s for s in self.slews if (s, self.LOAD) in self.cache]
        worst, worst_at = (0.0, "", 0.0, 0.0), ()
        for i in range(len(self.slews) - 1):
            s_mid = 0.5 * (self.slews[i] + self.slews[i + 1])
            if (s_mid, self.LOAD) not in self.cache:
                continue
            ends = [self.cache[(s, self.LOAD)] for s in self.slews[i:i + 2]]
            found = self.miss(ends, self.cache[(s_mid, self.LOAD)])
            if found[0] > worst[0]:
                worst, worst_at = found, (s_mid, self.LOAD)
        points = {(s, self.LOAD): self.cache[(s, self.LOAD)] for s in self.slews}
        ratio, quantity, miss, value = worst
        return Table(self.slews, [self.LOAD], points, ratio, worst_at, quantity, miss, value,
                     ratio <= 1.0, insertions, self.spent)


def state_table(refiner, table, prefix):
    """One state's part of a table that was refined for several states at once:
    the same grid, the values whose names begin with prefix, without it, and
    the worst centre of those values alone. A table whose refinement stopped
    at its ceiling fails in every state."""
    saved = refiner.quantities
    refiner.quantities = tuple(name for name in saved if name.startswith(prefix))
    if not refiner.quantities:
        refiner.quantities = saved
        raise GridError(f"no quantity of the state '{prefix}' in the table")
    try:
        own = refiner._table(dict(table.insertions))
    finally:
        refiner.quantities = saved
    own.points = {key: {name[len(prefix):]: value for name, value in point.items()
                        if name.startswith(prefix)}
                  for key, point in own.points.items()}
    own.worst_quantity = own.worst_quantity[len(prefix):]
    if refiner.stopped:
        own.passed = False
        own.worst = max(own.worst, 1.0 + 1e-9)
    return own
