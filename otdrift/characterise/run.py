"""Characterisation of one cell at one corner"""
import bisect
import contextlib
import itertools
import math
import time

from ..cells import (COMBINATIONAL, DISABLE, ENABLE, HOLD, PULSE, RISING_EDGE, SETUP,
                     constraint_edges)
from ..spice import STEP_TOO_SMALL, SpiceError
from .bench import FLOAT_SHARE, Bench, EdgeResult
from .cost import CornerCost
from . import latch, three_state
from .grid import (MAX_INSERTIONS, TIMING, Refiner, SlewRefiner, geometric, linear,
                   state_table)

BASE_POINTS = 7
FIRST_SLEW = 10e-12
FIRST_LOAD = 0.5e-15
WINDOW_TRIES = 6
RUN_TRIES = 12
HALF_STEP_PCT = 0.5
MAXCAP_PCT = 0.2
MAXCAP_TRIES = 10
SEARCH_STEP_SCALE = 1 / 4
# a constraint search's first step away from its guess
GUESS_SPREAD = latch.RESOLUTION
CORNER_TRANSIENT_CEILING = 11500

# steps and windows sit on ladders, so that a point's settings follow from the
# point alone and never from the order in which points were run
STEP_BASE = 0.05e-12
WINDOW_BASE = 200e-12
RUNG = math.sqrt(2)
SETTLE_TRANSITIONS = 8
STEP_SHARE = 1 / 10
DISABLE_STEP_SHARE = 1 / 20


def step_rung(limit):
    """The largest rung of the step ladder at or below limit."""
    return math.floor(math.log(limit / STEP_BASE, RUNG) + 1e-9)


def window_rung(need):
    """The smallest rung of the window ladder at or above need."""
    return max(0, math.ceil(math.log(need / WINDOW_BASE, RUNG) - 1e-9))


def rungs(transition, share=STEP_SHARE):
    """Step and window rungs that a point's output transition calls for: a
    share (a tenth) of it, and 8 transitions after the input ramp has ended.
    The input ramp needs no step of its own, because its corners are
    breakpoints of the transient, at which ngspice cuts its step."""
    if transition <= 0:
        raise SpiceError(f"no step for an output transition of {transition} s")
    return step_rung(transition * share), window_rung(SETTLE_TRANSITIONS * transition)


def step_share(arc):
    """A disable run reads its delay where the current through the force falls
    to a tenth, and that current falls over the whole transition, so its step
    is a twentieth: at a tenth the aged ebufn_1's 0 to Z delay at 202.4 ps moved
    0.54% at half the step."""
    return DISABLE_STEP_SHARE if arc.kind == DISABLE else STEP_SHARE


def ladder(step, window, extra=0):
    return STEP_BASE * RUNG ** step, WINDOW_BASE * RUNG ** (window + extra)


def edge_pair(bench, arc, state, slew, load, half, step, leak_after=None,
              second_from_dc=None, expect_dc=False):
    """Both output edges of one run of an arc, by the runs of its kind; the
    options of a combinational arc are those of Bench.edge_pair."""
    if arc.kind == COMBINATIONAL:
        return bench.edge_pair(arc, state, slew, load, half, step, leak_after,
                               second_from_dc=second_from_dc, expect_dc=expect_dc)
    bench.last_second_from_dc = False
    if arc.kind == ENABLE:
        return three_state.enable_pair(bench, arc, state, slew, load, half, step)
    if arc.kind == DISABLE:
        return three_state.disable_pair(bench, arc, state, slew, half, step)
    if arc.kind == RISING_EDGE:
        return latch.gate_pair(bench, arc, state, slew, load, half, step, leak_after)
    raise SpiceError(f"{bench.where(arc.name)}: no runs for an arc of kind {arc.kind}")


def edge_energies(bench, arc, state, slew, load, half, step, leak_after):
    """The energy of each output edge of an arc from a run held until the
    supply current is back at the leakage, keyed by the output edge."""
    if arc.kind == COMBINATIONAL:
        return bench.edge_energies(arc, state, slew, load, half, step, leak_after)
    if arc.kind == RISING_EDGE:
        return latch.gate_energies(bench, arc, state, slew, load, half, step, leak_after)
    raise SpiceError(f"{bench.where(arc.name)}: no energy runs for an arc of kind {arc.kind}")


class Points:
    """Runs single points with the window and step rules."""

    def __init__(self, bench):
        self.bench = bench
        self.transitions = {}          # (slew, load) -> faster output transition
        self.rows = {}                 # (arc, state) -> {slew: [(load, transition)]}
        # the points of the state that runs each point of the same grid first
        self.first = None
        self.second_from_dc = {}       # (arc, state) -> the last point's choice

    def estimate(self, slew, load, arc=None, state=None):
        """Expected output transition. From the arc and state's own points: the
        same load at another slew, scaled by the two slews' ratio at a load
        that both have run; else, where there are two loads at each of two
        slews, linear in load at each slew and then linear in slew, between the
        neighbours or beyond the last two; otherwise the nearest point run so
        far. Ahead of all these comes the same point of the state that runs
        first (the fresh state for the aged one), scaled by the two states'
        ratio at the nearest point that both have run. A better guess only
        saves reruns, because a point keeps the rungs that its own run calls
        for."""
        rows = self.rows.get((arc, state), {})
        if self.first is not None:
            guess = self._from_first(self.first.rows.get((arc, state), {}), rows, slew, load)
            if guess:
                return guess
        scaled = self._scaled(rows, slew, load)
        if scaled:
            return scaled
        lines = [(known, through(pairs, load)) for known, pairs in rows.items()
                 if len(pairs) >= 2]
        if len(lines) >= 2:
            guess = through(lines, slew)
            if guess > 0:
                return guess
        if not self.transitions:
            return 10e3 * load + 10e-12

        # floor both axes so that a point with no load can sit among the others
        floor = 1e-18

        def distance(known):
            return math.hypot(math.log(max(known[0], floor) / max(slew, floor)),
                              math.log(max(known[1], floor) / max(load, floor)))

        nearest = min(sorted(self.transitions), key=distance)
        scale = load / nearest[1] if nearest[1] > 0 else 1.0
        return self.transitions[nearest] * max(1.0, scale)

    @staticmethod
    def _from_first(first, rows, slew, load):
        """The first state's transition at this point, times the ratio of the
        two states' transitions at the nearest point that both have run (in
        log slew and log load), or alone where they share none; None where the
        first state has not run the point."""
        known = dict(first.get(slew, []))
        if load not in known:
            return None
        floor = 1e-18
        best = None
        for other, pairs in rows.items():
            theirs = dict(first.get(other, []))
            for shared, own in pairs:
                if shared in theirs:
                    key = (math.hypot(math.log(other / slew),
                                      math.log(max(shared, floor) / max(load, floor))),
                           other, shared)
                    if best is None or key < best[0]:
                        best = (key, own / theirs[shared])
        return known[load] * (best[1] if best else 1.0)

    @staticmethod
    def _scaled(rows, slew, load):
        """The transition at this load and the nearest other slew that has run
        it, scaled by the ratio of the two slews at the nearest load that both
        have run, or None where no such pair of rows exists."""
        here = dict(rows.get(slew, []))
        best = None
        for other, pairs in rows.items():
            known = dict(pairs)
            if other == slew or load not in known:
                continue
            for shared in set(here) & set(known):
                key = (abs(math.log(other / slew)), abs(math.log(shared / load)) if load > 0
                       and shared > 0 else 0.0)
                if best is None or key < best[0]:
                    best = (key, known[load] * here[shared] / known[shared])
        return best[1] if best else None

    def edge_pair(self, arc, state, slew, load, leak_after=None, step_scale=1.0, fixed=None):
        """Both output edges at one point. The run is kept once the step and the
        window that its own transitions call for are the ones it ran with; a
        window that does not settle is doubled."""
        where = self.bench.where(arc.name, f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
        if fixed:
            edges = edge_pair(self.bench, arc, state, slew, load, fixed["half"],
                              fixed["step"] * step_scale, leak_after,
                              second_from_dc=fixed.get("second_from_dc", False))
            if edges is None:
                raise SpiceError(f"{where}: output did not settle at the fixed window")
            return edges, dict(fixed)

        share = step_share(arc)
        wanted = rungs(self.estimate(slew, load, arc, state), share)
        extra = 0
        tried = {}
        for attempt in range(RUN_TRIES):
            step, half = ladder(*wanted, extra)
            rerun = self.bench.cost.kind("settle reruns") if attempt else contextlib.nullcontext()
            with rerun:
                edges = edge_pair(
                    self.bench, arc, state, slew, load, half, step, leak_after,
                    expect_dc=self.second_from_dc.get((arc, state), False))
            if edges is None:
                extra += 2
                if extra > 2 * WINDOW_TRIES:
                    raise SpiceError(f"{where}: output did not settle within 1% of its rail "
                                     f"after {WINDOW_TRIES} doublings of the window, the last "
                                     f"{half * 1e9:.3g} ns")
                continue
            fastest = min(edge.transition for edge in edges)
            self.transitions[(slew, load)] = fastest
            row = self.rows.setdefault((arc, state), {}).setdefault(slew, [])
            if load not in (known for known, _ in row):
                row.append((load, fastest))
            settings = {"half": half, "step": self.bench.last_step,
                        "second_from_dc": self.bench.last_second_from_dc}
            self.second_from_dc[(arc, state)] = settings["second_from_dc"]
            tried[wanted] = (edges, settings)
            called = rungs(fastest, share)
            if called == wanted:
                return edges, settings
            if called in tried:
                # a transition on a rung boundary flips between two rungs; keep the finer step
                finer = min(wanted, called, key=lambda pair: (pair[0], -pair[1]))
                return tried[finer]
            wanted, extra = called, 0
        raise SpiceError(f"{where}: step and window did not settle after {RUN_TRIES} runs")


def through(pairs, x):
    """The line through the two (x, y) pairs that bracket x, or through the
    last two at either end."""
    pairs = sorted(pairs)
    k = min(max(bisect.bisect_left([known for known, _ in pairs], x), 1), len(pairs) - 1)
    (x0, y0), (x1, y1) = pairs[k - 1], pairs[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def reaches(transition, target):
    """True when a transition lies within MAXCAP_PCT of the target."""
    return abs(transition - target) <= MAXCAP_PCT / 100 * target


def worst_case_transients(cell):
    """Transients of the base grids, their centres, every refinement run at its
    ceiling, and a tail run and a half-step run at every point of the largest
    grid, one for each run state; window and step reruns come on top. Every
    grid point beyond the base grid is a refinement run, so the grid holds at
    most the base grid and the ceiling. A three-state arc takes one run a point
    for both states, and a disable table has one load. A latch's opening edge
    takes one transient for each output edge at every run of a point. The
    energy runs of an enable table give the disable energies too at its first
    load, which holds every base slew, so a disable table adds an energy run
    only for each slew that it inserts."""
    total = 0
    for arc in cell.arcs:
        loads = 1 if arc.kind == DISABLE else BASE_POINTS
        base = BASE_POINTS * loads + (BASE_POINTS - 1) * max(loads - 1, 1)
        largest = (BASE_POINTS + MAX_INSERTIONS) * (1 if loads == 1 else BASE_POINTS + MAX_INSERTIONS)
        grid = min(largest, BASE_POINTS * loads + cell.refinement_runs)
        per_point = 1 if arc.kind == DISABLE else 2
        edges = 2 if arc.kind == RISING_EDGE else 1
        total += edges * len(run_states(arc)) * (base + cell.refinement_runs + per_point * grid)
        if arc.kind == DISABLE:
            total += grid - BASE_POINTS
    return total + constraint_transients(cell)


def constraint_transients(cell):
    """A latch's constraint trials at their ceiling, and its other runs: the
    leakage of each held level and the energy of each input edge at every
    base slew and held level."""
    if not cell.latch:
        return 0
    return cell.constraint_runs + len(cell.stored_states()) + len(cell.inputs) * BASE_POINTS * 2


def constraint_slews(slews):
    """The base slews and the midpoint of each base interval, on which the
    constraint tables take their grids."""
    found = []
    for low, high in zip(slews, slews[1:]):
        found += [low, (low + high) / 2]
    return found + [slews[-1]]


def foretell(known, rows, columns, i, j):
    """A guess of a table's value at row i and column j from the values
    already found, {(i, j): value}, on the index values rows and columns:
    from the three neighbours before it as if the table were a sum of its
    two axes, else straight on from the two before it in its row or in its
    column, else the one before it, else None."""
    left, up, corner = known.get((i, j - 1)), known.get((i - 1, j)), known.get((i - 1, j - 1))
    if None not in (left, up, corner):
        return left + up - corner
    for at, axis, k in ((lambda n: known.get((i, n)), columns, j),
                        (lambda n: known.get((n, j)), rows, i)):
        if k >= 2 and at(k - 1) is not None and at(k - 2) is not None:
            return at(k - 1) + (at(k - 1) - at(k - 2)) * (axis[k] - axis[k - 1]) / \
                (axis[k - 1] - axis[k - 2])
    for value in (left, up):
        if value is not None:
            return value
    return None


def run_states(arc):
    """The states of an arc that each take one transient: every side state of
    a combinational arc, and both states of a three-state arc or a latch's
    opening edge together."""
    return (arc.states,) if arc.paired else arc.states


def first_rising(arc):
    """Whether the output edge that a run of the arc measures first is Liberty's
    rise. A disable run measures the high output first, which is Liberty's fall
    (1 to Z)."""
    if arc.kind in (ENABLE, RISING_EDGE):
        return True
    if arc.kind == DISABLE:
        return False
    return arc.sense == "positive_unate"


def floats(driven, floating):
    """Whether a three-state output floats: each current into the force with the
    output disabled lies within FLOAT_SHARE of the least current that the
    enabled output drives into the force at the opposite rail."""
    if not driven or not floating:
        raise SpiceError("no force current to judge whether the output floats")
    weakest = min(abs(current) for current in driven)
    return all(abs(current) <= FLOAT_SHARE * weakest for current in floating)


def step_differences(full, half, transitions=True):
    """Percent moves between a run and its half-step rerun. A delay is judged
    against itself or its edge's transition, whichever is larger, so that a
    delay near zero is not judged on a vanishing base. transitions False
    leaves out the transitions themselves, for a disable run, whose
    transition is the fall time of the current and is not written."""
    if len(full) != len(half) or not full:
        raise SpiceError("half-step rerun gave a different set of edges")
    moves = {}
    for a, b in zip(full, half):
        if a.rising != b.rising:
            raise SpiceError("half-step rerun gave its edges in another order")
        edge = "rise" if a.rising else "fall"
        if a.transition <= 0:
            raise SpiceError(f"{edge} transition of {a.transition} s is not positive")
        moves[f"delay_{edge}"] = 100 * abs(a.delay - b.delay) / max(abs(a.delay), a.transition)
        if transitions:
            moves[f"transition_{edge}"] = 100 * abs(a.transition - b.transition) / a.transition
    return moves


def from_point(point, first_rising):
    """A kept point's edges in the order that its run gives them."""
    edges = [EdgeResult(point[f"delay_{name}"], point[f"transition_{name}"],
                        point[f"energy_{name}"], name == "rise") for name in ("rise", "fall")]
    return edges if first_rising else edges[::-1]


def to_point(edges):
    point = {}
    for edge in edges:
        name = "rise" if edge.rising else "fall"
        point[f"delay_{name}"] = edge.delay
        point[f"transition_{name}"] = edge.transition
        point[f"energy_{name}"] = edge.energy
    return point


def slowest(points):
    """Per quantity, the slowest side state."""
    return {key: max(point[key] for point in points) for key in points[0]}


class CellRun:
    def __init__(self, cell, corner, header, netlist, models, workdir,
                 log=print, session=None, ledger=None, gate_sources=None, share=None):
        self.cell = cell
        self.corner = corner
        self.header = header
        self.log = log
        self.bench = Bench(cell, corner, header, netlist, models, workdir, session=session,
                           cost=CornerCost(ledger, corner.name) if ledger else None,
                           gate_sources=gate_sources, share=share.bench if share else None)
        self.cost = self.bench.cost
        self.points = Points(self.bench)
        self.budget = cell.refinement_runs
        self.leakage = {}
        self.settings = {}
        self.windows = {}
        # three-state energies by (slew, load)
        self.energies = {}
        # constraint values and ample delays by (kind, rising) and table point, and
        # the trials run
        self.constraint_values = {}
        self.constraint_amples = {}
        self.constraint_spent = 0

    def levels_after(self, arc, state, input_rising):
        return tuple(sorted(dict(state, **{arc.related: int(input_rising)}).items()))

    def leak_after(self, arc, state):
        """Leakage of the state that each output edge ends in, keyed by the
        output edge (True for rising). The delay runs of a three-state arc
        measure no energy, because the force holds the output."""
        if arc.three_state:
            return None
        if arc.kind == RISING_EDGE:
            rise_state, fall_state = arc.states
            return {True: self.leakage[self.levels_after(arc, rise_state, True)],
                    False: self.leakage[self.levels_after(arc, fall_state, True)]}
        rising = first_rising(arc)
        return {rising: self.leakage[self.levels_after(arc, state, True)],
                not rising: self.leakage[self.levels_after(arc, state, False)]}

    def simulate(self, arc, slew, load, kind="base grid"):
        results = []
        for state in run_states(arc):
            with self.cost.kind(kind):
                edges, settings = self.points.edge_pair(arc, state, slew, load,
                                                        self.leak_after(arc, state))
            point = to_point(edges)
            self.settings[(arc, state, slew, load)] = settings
            self.windows[(arc, state, slew, load)] = point
            results.append(point)
        return slowest(results)

    def add_tails(self, arc, table):
        """Give every point of a finished table the energy of each edge from a
        run whose edges lie a hold apart, and keep the larger energy of the
        states. The tail is what that energy holds beyond the delay run's
        window. Returns the largest tail with its share of its edge's energy."""
        with self.cost.kind("energy tails"):
            return self._add_tails(arc, table)

    def _add_tails(self, arc, table):
        worst = {"energy": 0.0, "share_pct": 0.0, "edge": "", "slew": 0.0, "load": 0.0}
        for (slew, load), point in table.points.items():
            energies = []
            for state in run_states(arc):
                settings = self.settings[(arc, state, slew, load)]
                whole = edge_energies(self.bench, arc, state, slew, load, settings["half"],
                                      settings["step"], self.leak_after(arc, state))
                energy = dict(self.windows[(arc, state, slew, load)])
                for rising, value in whole.items():
                    key = "energy_rise" if rising else "energy_fall"
                    tail, energy[key] = value - energy[key], value
                    share = 100 * abs(tail) / max(abs(value), 1e-30)
                    if abs(tail) > abs(worst["energy"]):
                        worst = {"energy": tail, "share_pct": share, "edge": key[7:],
                                 "slew": slew, "load": load}
                energies.append(energy)
            slowest_energy = slowest(energies)
            point["energy_rise"] = slowest_energy["energy_rise"]
            point["energy_fall"] = slowest_energy["energy_fall"]
        return worst

    def three_state_record(self, arc, table, load):
        """The record of a finished enable or disable table with the energy of
        each edge, the disable energies at the given load. An enable table must
        come first, because its runs at that load give the disable energies."""
        if arc.kind == ENABLE:
            runs = self.add_enable_energies(arc, table, load)
            record = dict(arc_record(arc, table), three_state_energy={"runs": runs})
            self.log(f"{self.bench.where()}: {arc.name} energies from {runs} held runs, "
                     + energy_text(record))
            return record
        enable = next(a for a in self.cell.arcs if a.kind == ENABLE
                      and (a.related, a.output) == (arc.related, arc.output))
        runs = self.add_disable_energies(arc, table, enable, load)
        record = dict(arc_record(arc, table), three_state_energy={"runs": runs, "load": load})
        self.log(f"{self.bench.where()}: {arc.name} energies at {load * 1e15:.4g} fF, held "
                 f"runs of their own at {runs} of {len(table.slews)} slews, "
                 + energy_text(record))
        return record

    def add_enable_energies(self, arc, table, disable_load):
        """Give every point of a finished enable table the energy of each edge,
        from a held run with the output free. The runs at the disable load
        measure the disable edges too, and keep them for the disable table.
        Returns the number of runs."""
        with self.cost.kind("energy tails"):
            for (slew, load), point in table.points.items():
                settings = self.settings[(arc, arc.states, slew, load)]
                energies = self._three_state_energies(arc, slew, load, settings,
                                                      load == disable_load)
                point["energy_rise"] = energies[ENABLE][True]
                point["energy_fall"] = energies[ENABLE][False]
        return len(table.points)

    def add_disable_energies(self, arc, table, enable, load):
        """Give every slew of a finished disable table the energy of each edge at
        one load, from the enable table's run at that slew and load where it
        has one, else from a run of its own at the disable point's settings.
        Returns the number of runs of its own."""
        own = 0
        with self.cost.kind("energy tails"):
            for (slew, _), point in table.points.items():
                own += (slew, load) not in self.energies
                settings = self.settings[(arc, arc.states, slew, SlewRefiner.LOAD)]
                energies = self._three_state_energies(enable, slew, load, settings, True)
                point["energy_rise"] = energies[DISABLE][True]
                point["energy_fall"] = energies[DISABLE][False]
        return own

    def _three_state_energies(self, enable, slew, load, settings, disable):
        if (slew, load) not in self.energies:
            self.energies[(slew, load)] = three_state.edge_energies(
                self.bench, enable, enable.states, slew, load, settings["half"],
                settings["step"], self.leakage, disable)
        return self.energies[(slew, load)]

    # leakage of every input state, and of each level that a closed latch holds
    def measure_leakage(self):
        stored = self.cell.stored_states()
        for levels in itertools.product((0, 1), repeat=len(self.cell.inputs)):
            state = tuple(sorted(zip(self.cell.inputs, levels)))
            if any(dict(state) == held for held, _ in stored):
                continue
            self.leakage[state] = self.bench.leakage(dict(state))
        for levels, level in stored:
            key = latch.stored_key(self.cell.latch, levels, level)
            self.leakage[key] = latch.stored_leakage(self.bench, levels, level)
        return [{"when": when_text(state), "value": value}
                for state, value in sorted(self.leakage.items())]

    # load at which the output transition reaches default_max_transition
    def max_capacitance(self, output, slew):
        target = self.header.max_transition
        found = []
        with self.cost.kind("max_capacitance search"):
            for arc in [a for a in self.cell.arcs if a.output == output and a.kind != DISABLE]:
                for state in run_states(arc):
                    found.append(self._search_load(arc, state, slew, target))
        return min(found)

    # a three-state output: whether it floats, and its own capacitance
    def output_capacitance(self, output, slew):
        """The charge over swing of a ramp that the force makes on the output
        while it floats, the largest over the floating input states and both
        edges. The output must float first: with it disabled, the force may
        draw no more than FLOAT_SHARE of the current that it draws from the
        enabled output at the opposite rail."""
        with self.cost.kind("capacitance"):
            return self._output_capacitance(output, slew)

    def _output_capacitance(self, output, slew):
        states = [dict(zip(self.cell.inputs, levels))
                  for levels in itertools.product((0, 1), repeat=len(self.cell.inputs))]
        driven, floating = [], []
        for levels in states:
            if self.cell.floats(output, levels):
                floating += [three_state.force_current(self.bench, output, levels, forced)
                             for forced in (0, 1)]
            else:
                opposite = 1 - self.cell.evaluate(output, levels)
                driven.append(three_state.force_current(self.bench, output, levels, opposite))
        if not floats(driven, floating):
            worst = max(abs(current) for current in floating)
            raise SpiceError(f"{self.bench.where(output)}: {output} is not a three-state output: "
                             f"{worst * 1e6:.4g} uA flows into a source that holds it while "
                             f"three_state \"{self.cell.three_state[output]}\" is true, against "
                             f"{min(abs(c) for c in driven) * 1e6:.4g} uA from the driven "
                             f"output (at most {FLOAT_SHARE:.0%} of it may flow)")
        step, half = ladder(*rungs(slew))
        found = {}
        for levels in states:
            if self.cell.floats(output, levels):
                charges = three_state.output_charge(self.bench, output, levels, slew, half, step)
                found[when_text(tuple(sorted(levels.items())))] = {
                    "rise": -charges["rise"] / self.corner.vdd,
                    "fall": charges["fall"] / self.corner.vdd,
                    "rise_whole_edge": -charges["rise_whole"] / self.corner.vdd,
                    "fall_whole_edge": charges["fall_whole"] / self.corner.vdd}
        largest = max(edges[name] for edges in found.values() for name in ("rise", "fall"))
        if largest <= 0:
            raise SpiceError(f"{self.bench.where(output)}: capacitance of {output} is not "
                             "positive")
        return {"capacitance": largest, "states": found, "slew": slew,
                "driven_current": [abs(c) for c in driven],
                "floating_current": [abs(c) for c in floating]}

    def _search_load(self, arc, state, slew, target):
        # read each transition at a quarter of the kept step, because a cell's own
        # capacitance can turn a 0.1% error in the transition into 1% of the load
        def worst(load):
            leak_after = self.leak_after(arc, state)
            _, settings = self.points.edge_pair(arc, state, slew, load, leak_after)
            edges, _ = self.points.edge_pair(arc, state, slew, load, leak_after,
                                             step_scale=SEARCH_STEP_SCALE, fixed=settings)
            return max(edge.transition for edge in edges)

        last_load, last_transition = 20e-15, worst(20e-15)
        load = last_load * target / last_transition
        for _ in range(MAXCAP_TRIES):
            transition = worst(load)
            if reaches(transition, target):
                return load
            slope = (transition - last_transition) / (load - last_load)
            if slope <= 0:
                raise SpiceError(f"{self.bench.where(arc.name, 'max_capacitance')}: output "
                                 "transition does not grow with load")
            last_load, last_transition, load = load, transition, load + (target - transition) / slope
            if load <= 0:
                raise SpiceError(f"{self.bench.where(arc.name, 'max_capacitance')}: search "
                                 "left the positive loads")
        raise SpiceError(f"{self.bench.where(arc.name, 'max_capacitance')}: no load within "
                         f"{MAXCAP_PCT}% of {target * 1e9:.3g} ns after {MAXCAP_TRIES} tries")

    # pin capacitance by charge over swing
    def pin_capacitance(self, pin, slew, loads):
        with self.cost.kind("capacitance"):
            return self._pin_capacitance(pin, slew, loads)

    def _pin_capacitance(self, pin, slew, loads):
        related = [a for a in self.cell.arcs if a.related == pin]
        arc = next((a for a in related if a.kind == COMBINATIONAL), related[0])
        load = loads[arc.output][len(loads[arc.output]) // 2]
        run_state = run_states(arc)[0]
        settings = self.settings.get((arc, run_state, slew, load))
        if settings is None:
            _, settings = self.points.edge_pair(arc, run_state, slew, load)
        half, step = settings["half"], settings["step"]
        if self.cell.latch and pin == self.cell.latch.enable:
            charges = latch.enable_charge(self.bench, slew, load, half, step)
        else:
            charges = self.bench.pin_charge(pin, arc.states[0], slew, arc.output, load, half,
                                            step)
        return {"rise_capacitance": charges["rise"] / self.corner.vdd,
                "fall_capacitance": -charges["fall"] / self.corner.vdd,
                "rise_whole_edge": charges["rise_whole"] / self.corner.vdd,
                "fall_whole_edge": -charges["fall_whole"] / self.corner.vdd,
                "slew": slew, "load": load}

    # energy of a latch's input edges with Q quiet
    def pin_energies(self, slews):
        found = {}
        with self.cost.kind("energy tails"):
            for pin in (self.cell.latch.data, self.cell.latch.enable):
                table = {"slews": list(slews), "rise_power": [], "fall_power": []}
                for slew in slews:
                    step, _ = ladder(*rungs(slew))
                    energies = [latch.quiet_energies(self.bench, pin, slew, stored, self.leakage,
                                                     step) for stored in (0, 1)]
                    table["rise_power"].append(max(energy[True] for energy in energies))
                    table["fall_power"].append(max(energy[False] for energy in energies))
                found[pin] = table
        return found

    # setup, hold and pulse width of a latch
    def constraint_tables(self, records, slews, load, first=None):
        """Every constraint table of the latch on its grid of slews, the base
        slews and their midpoints. first is the run of the state that ran
        first, whose values at the same points start this state's searches."""
        with self.cost.kind("constraints"):
            return [self._constraint(constraint, records, slews, load, first)
                    for constraint in self.cell.constraints]

    def _constraint(self, constraint, records, slews, load, first):
        found = {"kind": constraint.kind, "constrained": constraint.constrained,
                 "related": constraint.related, "load": load, "left_out": {}}
        searches = []
        for edge in constraint_edges(constraint):
            group = f"{edge}_constraint"
            grid = self.cell.constraint_grids[(constraint.kind, edge)]
            if grid.left_out:
                found["left_out"][group] = grid.left_out
                continue
            try:
                related = [slews[k] for k in grid.related]
                constrained = [slews[k] for k in grid.constrained]
            except IndexError:
                raise SpiceError(f"{self.bench.where(constraint.kind)}: {group} has grid "
                                 f"positions past the {len(slews)} constraint slews") from None
            if related[-1] != slews[-1] or (constrained and constrained[-1] != slews[-1]):
                raise SpiceError(f"{self.bench.where(constraint.kind)}: {group} does not reach "
                                 "the last slew")
            table = {"related_slews": related, "constrained_slews": constrained or None}
            if constraint.kind == PULSE:
                table["values"], table["levels"] = [], []
                for i, slew in enumerate(related):
                    widths = {}
                    for level in (1, 0):
                        search = self._search(constraint, bool(level), slew, latch.WRITE_SLEW,
                                              records, load, (i, 0), related, [latch.WRITE_SLEW],
                                              first)
                        widths[level] = (search["value"], search["resolution"])
                        searches.append(search)
                    level, width, _ = latch.worst_level(widths)
                    table["values"].append(width)
                    table["levels"].append(level)
            else:
                rising = edge == "rise"
                table["values"] = []
                for i, slew in enumerate(related):
                    row = []
                    for j, other in enumerate(constrained):
                        search = self._search(constraint, rising, slew, other, records, load,
                                              (i, j), related, constrained, first)
                        row.append(search["value"])
                        searches.append(search)
                    table["values"].append(row)
            found[group] = table
        if not searches:
            raise SpiceError(f"{self.bench.where(constraint.kind)}: every table is left out")
        found["resolution"] = max(search["resolution"] for search in searches)
        found["searches"] = searches
        found["trials"] = sum(search["trials"] for search in searches)
        self.log(f"{self.bench.where(constraint.kind)}: {len(searches)} searches in "
                 f"{found['trials']} trials, resolution {found['resolution'] * 1e12:.3f} ps, "
                 "each boundary kept at half the step"
                 + "".join(f"; {group} left out" for group in found["left_out"]))
        return found

    def _search(self, constraint, rising, related, constrained, records, load, at, rows,
                columns, first):
        """One search of a table's point at, (row, column), with the guess
        that the values already found give it."""
        if constraint.kind == PULSE:
            record = next(r for r in records if r["kind"] == RISING_EDGE)
            slew = related
        else:
            record = next(r for r in records if r["related"] == constraint.constrained)
            slew = constrained
        transition, delay = record_point(record, slew, load)
        key = (constraint.kind, rising)
        guess = self.guess(key, at, rows, columns, first)
        if constraint.kind == PULSE:
            # no pulse narrower than the rail rule's floor can pass
            floor = latch.rail_floor(self.bench, related)
            guess = floor if guess is None else max(guess, floor)
        search = self.search(constraint, rising, related, constrained, load, transition, delay,
                             guess=guess, spread=GUESS_SPREAD)
        self.constraint_values.setdefault(key, {})[at] = search["value"]
        self.constraint_amples.setdefault(key, {})[at] = search["ample_delay"]
        return search

    def guess(self, key, at, rows, columns, first):
        """Where a search starts: a base and the trend that foretell finds in
        what the value less its base has been at the points already found.
        The base is the same point's value in the state that ran first; else,
        for a setup, the D to Q delay of the search's own ample trial, which
        lies a nearly fixed time after the setup; for a hold, the negative of
        the point's setup, since the two add up to a nearly fixed time; else
        zero. Returns the start, a function of the ample delay that gives it,
        or None."""
        kind, rising = key
        if first is not None:
            bases = first.constraint_values.get(key, {})
        elif kind == HOLD:
            bases = {point: -value for point, value in
                     self.constraint_values.get((SETUP, rising), {}).items()}
        elif kind == SETUP:
            bases = self.constraint_amples.get(key, {})
        else:
            bases = {}
        known = self.constraint_values.get(key, {})
        residual = {point: value - bases.get(point, 0.0) for point, value in known.items()}
        trend = foretell(residual, rows, columns, *at)
        if first is None and kind == SETUP:
            return None if trend is None else (lambda ample: ample + trend)
        if not bases:
            return trend
        if at not in bases:
            raise SpiceError(f"{self.bench.where(kind)}: no value at {at} to start from")
        return bases[at] + (trend or 0.0)

    def search(self, constraint, rising, related, constrained, load, transition, delay,
               judged=True, guess=None, spread=None, step_share=None):
        """One search with its bracket, its ample trial and a half-step rerun
        of its last passing and failing values. transition and delay are Q's
        at the constrained slew (setup, hold) or the related slew (pulse width)
        and the load: they set the window, the step and the pulse's bracket.
        guess and spread start the search near a value that other searches
        foretell (latch.least_passing); guess may be a function of the ample
        trial's delay. judged False leaves out the delay rule, for the tests
        that show it."""
        bench = self.bench
        kind = constraint.kind
        _, half = ladder(*rungs(transition))
        step, _ = ladder(*rungs(transition, step_share or latch.TRIAL_STEP_SHARE))
        longer = max(latch.ramp_length(bench, related), latch.ramp_length(bench, constrained))
        if kind == PULSE:
            low, high = 0.0, latch.ramp_length(bench, related) + delay + 2 * half
        else:
            low, high = -longer - half, longer + half

        outcomes = {}

        def outcome(value, scale=1.0):
            if (value, scale) not in outcomes:
                if self.constraint_spent >= self.cell.constraint_runs:
                    raise SpiceError(f"{bench.where(kind)}: the constraint searches reached "
                                     f"the catalogue's ceiling of {self.cell.constraint_runs} "
                                     "trial transients")
                runs = bench.runs
                outcomes[(value, scale)] = latch.trial(bench, kind, rising, related, constrained,
                                                       value, load, half, step * scale,
                                                       longest=step * scale)
                self.constraint_spent += bench.runs - runs
            return outcomes[(value, scale)]

        where = bench.where(f"{kind} of {constraint.constrained} "
                            f"{'rising' if rising else 'falling'}",
                            f"{constraint.related} slew {related * 1e12:.4g} ps, "
                            f"{constraint.constrained} slew {constrained * 1e12:.4g} ps")
        ample = None
        if kind != HOLD:
            stored, ample = outcome(high)
            if not stored or ample is None:
                raise latch.BracketError(f"{where}: the trial fails at the bracket's high end, "
                                         f"{high * 1e12:.5g} ps, so the boundary lies above it")

        def judge(result):
            stored, delay = result
            if kind == HOLD or not judged:
                return stored
            return stored and delay is not None and delay <= (1 + latch.DELAY_SHARE) * ample

        if callable(guess):
            guess = guess(ample)
        value, failing = latch.least_passing(lambda v: judge(outcome(v)), low, high,
                                             guess=guess, spread=spread, where=where)

        # at half the step, a trial a margin past either end must keep its outcome
        margin = max(value - failing, HALF_STEP_PCT / 100 * delay)
        flipped = not judge(outcome(value + margin, 0.5)) or judge(outcome(failing - margin, 0.5))
        if flipped:
            raise SpiceError(f"{where}: half-step rerun moved the boundary at "
                             f"{value * 1e12:.4g} ps by more than {margin * 1e12:.3g} ps")
        return {"rising": rising, "related_slew": related, "constrained_slew": constrained,
                "value": value, "failing": failing, "resolution": value - failing,
                "low": low, "high": high, "ample_delay": ample, "step": step, "half": half,
                "margin": margin, "trials": len(outcomes), "guess": guess}

    def half_step_check(self, tables):
        """Rerun every point of every table that passed at half the step of its
        kept run, over the same window, and compare the two runs."""
        checks = []
        with self.cost.kind("half-step reruns"):
            for arc, table in tables:
                if table.passed:
                    checks.append(self._half_step(arc, table))
        return checks

    def _half_step(self, arc, table):
        worst = {"worst_pct": -1.0}
        for slew, load in sorted(table.points):
            for state in run_states(arc):
                key = (arc, state, slew, load)
                full = from_point(self.windows[key], first_rising(arc))
                half, _ = self.points.edge_pair(arc, state, slew, load, self.leak_after(arc, state),
                                                step_scale=0.5, fixed=self.settings[key])
                moves = step_differences(full, half, transitions=arc.kind != DISABLE)
                value = max(moves, key=lambda name: (moves[name], name))
                if moves[value] > worst["worst_pct"]:
                    worst = {"arc": arc.name, "slew": slew, "load": load,
                             "worst_pct": moves[value], "value": value, "values_pct": moves}
        where = self.bench.where(arc.name, f"slew {worst['slew'] * 1e12:.4g} ps, "
                                 f"load {worst['load'] * 1e15:.4g} fF")
        if worst["worst_pct"] > HALF_STEP_PCT:
            raise SpiceError(f"{where}: half-step rerun moved {worst['value']} by "
                             f"{worst['worst_pct']:.3f}%, over {HALF_STEP_PCT}%")
        self.log(f"{self.bench.where(arc.name)}: half-step rerun of {len(table.points)} points "
                 f"moved values by at most {worst['worst_pct']:.3f}% ({worst['value']} at "
                 f"slew {worst['slew'] * 1e12:.4g} ps, load {worst['load'] * 1e15:.4g} fF)")
        return dict(worst, points=len(table.points))

    def run(self):
        return characterise([self], self.log)[0]


class AgedFaster(SpiceError):
    """An aged table that reads faster than the fresh one on an edge that the
    pFETs drive."""


def characterise(runs, log=print):
    """One cell in one or more states (fresh and aged) on one grid: one
    max_capacitance for each output, the least of the states', and every row
    or column that any state needs inserted in all of them. Returns a result
    for each run, in the order given."""
    started = time.time()
    first = runs[0]
    for run in runs[1:]:
        run.points.first = first.points
    cell, header = first.cell, first.header
    slews = geometric(FIRST_SLEW, header.max_transition, BASE_POINTS)
    leakage = {}
    for run in runs:
        log(f"{run.bench.where()}: leakage of "
            f"{2 ** len(cell.inputs) + len(cell.stored_states()) // 2} states")
        leakage[run] = run.measure_leakage()

    middle = slews[len(slews) // 2]
    outputs = {run: {} for run in runs}
    for output in cell.three_state:
        for run in runs:
            outputs[run][output] = run.output_capacitance(output, middle)
            run.bench.own_capacitance[output] = outputs[run][output]["capacitance"]
            log(f"{run.bench.where()}: {output} floats, capacitance "
                f"{outputs[run][output]['capacitance'] * 1e15:.4f} fF")

    # a three-state output's load index includes its own capacitance, so the
    # shared index starts above the largest of the states'
    searched = {run: {} for run in runs}
    max_caps, loads = {}, {}
    for output in cell.outputs:
        for run in runs:
            searched[run][output] = run.max_capacitance(output, slews[0])
            log(f"{run.bench.where()}: max_capacitance of {output} "
                f"{searched[run][output] * 1e15:.2f} fF")
        max_caps[output] = min(found[output] for found in searched.values())
        own = max(run.bench.own_capacitance[output] for run in runs)
        loads[output] = geometric(FIRST_LOAD + own, max_caps[output], BASE_POINTS)

    tables = {run: [] for run in runs}
    records = {run: [] for run in runs}
    for arc in cell.arcs:
        def simulate(slew, load, arc=arc):
            point = {}
            kind = "refinement" if refiner.counting else "base grid"
            for run in runs:
                for key, value in run.simulate(arc, slew, load, kind).items():
                    point[f"{run.corner.name}/{key}"] = value
            return point

        if arc.kind == DISABLE:
            quantities = tuple(f"{run.corner.name}/{name}" for run in runs
                               for name in ("delay_rise", "delay_fall"))
            refiner = SlewRefiner(lambda s: simulate(s, 0.0), slews, first.budget,
                                  quantities=quantities)
        else:
            quantities = tuple(f"{run.corner.name}/{name}" for run in runs for name in TIMING)
            refiner = Refiner(simulate, slews, loads[arc.output], first.budget,
                              quantities=quantities)
        joint = refiner.run()
        for run in runs:
            table = state_table(refiner, joint, f"{run.corner.name}/")
            tables[run].append((arc, table))
            log(f"{run.bench.where()}: {arc.name} {len(table.slews)}x{len(table.loads)}, "
                f"{table.refinement_runs} refinement runs, worst centre miss ratio "
                f"{table.worst:.2f}" + ("" if table.passed else " MISSED"))
            tail = None
            if arc.kind in (COMBINATIONAL, RISING_EDGE):
                # the tails go into the table's points, so the record is taken after them
                tail = run.add_tails(arc, table)
                log(f"{run.bench.where()}: {arc.name} largest energy tail "
                    f"{tail['energy'] * 1e15:.4f} fJ ({tail['share_pct']:.2f}% of "
                    f"{tail['edge']}_power) at slew {tail['slew'] * 1e12:.4g} ps, load "
                    f"{tail['load'] * 1e15:.4g} fF")
            if arc.three_state:
                record = run.three_state_record(arc, table, loads[arc.output][0])
            else:
                record = arc_record(arc, table)
            if tail is not None:
                record["energy_tail"] = tail
            records[run].append(record)

    results = []
    for run in runs:
        constraints, pin_power = [], {}
        if cell.latch:
            constraints = run.constraint_tables(records[run], constraint_slews(slews),
                                                loads[cell.latch.output][0],
                                                None if run is first else first)
            pin_power = run.pin_energies(slews)
        pins = {pin: run.pin_capacitance(pin, middle, loads) for pin in cell.inputs}
        half_step = run.half_step_check(tables[run])
        session = run.bench.session
        for text in session.finer_runs:
            log(f"{text}: ngspice stopped with '{STEP_TOO_SMALL}', run again at a finer step")
        results.append({
            "cell": cell.name, "corner": run.corner.name,
            "max_capacitance": dict(max_caps), "max_capacitance_searched": searched[run],
            "pins": pins, "outputs": outputs[run], "leakage": leakage[run],
            "arcs": records[run], "constraints": constraints, "pin_power": pin_power,
            "half_step": half_step, "transients": session.transients,
            "finer_step_runs": list(session.finer_runs),
            "ngspice": session.version(),
            "refinement_runs": sum(t.refinement_runs for _, t in tables[run]),
            "refinement_budget_per_arc": run.budget,
            "states": [other.corner.name for other in runs],
            "cost": run.cost.ledger.table(run.corner.name),
        })

    # the states share one worker, so each carries the time of the whole job
    for result in results:
        result["seconds"] = time.time() - started
    return results


def rising_moves(fresh, aged, driven):
    """Where the aged cell_rise of an arc reads faster than the fresh one on an
    output edge that the pFETs drive, by more than the half-step limit: the
    delay against its own value or its edge's transition, whichever is larger,
    as in the half-step check. driven holds the (related pin, output) pairs
    whose pin gates the output's pull-up pFETs directly, so that the output's
    rise is one pFET stage; in a cell of two stages the weaker pFET of the
    first stage can make the rise faster. Transitions are not judged, because
    at the lightest loads a later, steeper aged rise is physics too. Disable
    arcs are not judged. Returns (arc, quantity, slew, load, fresh, aged) for
    each entry found."""
    found = []
    pairs = list(zip(fresh["arcs"], aged["arcs"]))
    if len(fresh["arcs"]) != len(aged["arcs"]):
        raise SpiceError(f"{fresh['cell']}: the fresh and aged results hold different arcs")
    for before, after in pairs:
        name = f"{before['related']}->{before['output']}" + \
            (f" when {before['when']}" if before["when"] else "")
        if (before["related"], before["output"], before["when"], before["kind"]) != \
                (after["related"], after["output"], after["when"], after["kind"]):
            raise SpiceError(f"{fresh['cell']}: arc {name} has no aged twin")
        if before["slews"] != after["slews"] or before["loads"] != after["loads"]:
            raise SpiceError(f"{fresh['cell']}: {name} has another grid when aged")
        if before["kind"] == DISABLE or (before["related"], before["output"]) not in driven:
            continue
        for i, slew in enumerate(before["slews"]):
            for j, load in enumerate(before["loads"]):
                old, new = before["cell_rise"][i][j], after["cell_rise"][i][j]
                base = max(abs(old), before["rise_transition"][i][j])
                if new < old - HALF_STEP_PCT / 100 * base:
                    found.append((name, "cell_rise", slew, load, old, new))
    return found


def energy_text(record):
    """The range of an arc's rise_power and fall_power, for the log."""
    parts = []
    for group in ("rise_power", "fall_power"):
        values = [value for row in record[group] for value in row]
        parts.append(f"{group} {min(values) * 1e15:.4g} to {max(values) * 1e15:.4g} fJ")
    return " and ".join(parts)


def when_text(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def arc_record(arc, table):
    return {
        "related": arc.related, "output": arc.output, "sense": arc.sense, "when": arc.when,
        "kind": arc.kind, "states": [when_text(state) for state in arc.states],
        "slews": table.slews, "loads": table.loads,
        "cell_rise": table.values("delay_rise"), "cell_fall": table.values("delay_fall"),
        "rise_transition": table.values("transition_rise"),
        "fall_transition": table.values("transition_fall"),
        "rise_power": table.values("energy_rise"), "fall_power": table.values("energy_fall"),
        "passed": table.passed, "worst_miss_ratio": table.worst,
        "worst_at": list(table.worst_at), "worst_quantity": table.worst_quantity,
        "worst_miss": table.worst_miss, "worst_value": table.worst_value,
        "insertions": table.insertions,
        "refinement_runs": table.refinement_runs,
    }


def record_point(record, slew, load):
    """Q's larger transition and larger delay in a table's record at one of
    its loads and any slew in its range, linear in the slew between rows."""
    if load not in record["loads"]:
        raise SpiceError(f"{record['related']}->{record['output']} has no load of "
                         f"{load * 1e15:.4g} fF")
    if not record["slews"][0] <= slew <= record["slews"][-1]:
        raise SpiceError(f"{record['related']}->{record['output']}: a slew of "
                         f"{slew * 1e12:.4g} ps lies outside the table")
    j = record["loads"].index(load)
    found = []
    for pair in (("rise_transition", "fall_transition"), ("cell_rise", "cell_fall")):
        found.append(max(linear(record["slews"], [row[j] for row in record[group]], slew)
                         for group in pair))
    return tuple(found)
