"""Latch runs"""
import math

from ..cells import HOLD, PULSE, SETUP
from ..spice import SpiceError
from .bench import (FORCE_SIEMENS, START, STORE, TAIL_HOLD, TAIL_SHARE, TAIL_STEPS, TAIL_TRIES,
                    EdgeResult, net, settled, value_at)

# a trial stores when Q ends within this share of the supply from the wanted rail
STORE_SHARE = 0.1
# and its D to Q or GATE to Q delay lies within this share of the ample trial's
DELAY_SHARE = 0.1
# a written setup, hold or pulse width is a multiple of this
RESOLUTION = 0.25e-12
# A trial's longest step is 0.8 of Q's transition, eight times the tables' step,
# because it judges a level and a delay against 10%. Against 0.4, 52 searches with
# GATE at 650.7 and 1500 ps moved by at most one multiple of the resolution in scratch
# runs. A half-step rerun of trials past each search's ends must keep their outcomes.
TRIAL_STEP_SHARE = 0.8
# the D edge ahead of GATE in an opening run or a pulse trial, and the gap after it
WRITE_SLEW = 10e-12
WRITE_GAP = 200e-12


class BracketError(SpiceError):
    """A constraint whose boundary lies outside the bracket that it searched."""


def crossing(points, share):
    """Time at which a rising ramp's points, (time, share of swing), reach share."""
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if s0 <= share <= s1 and s1 > s0:
            return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
    raise SpiceError(f"the driver waveform never reaches {share:.0%} of the swing")


def envelope(first, second):
    """The lower envelope of two waveforms given as sorted (time, value)
    points, each flat beyond its ends: a pulse whose edges overlap."""
    def at(points, when):
        if when <= points[0][0]:
            return points[0][1]
        if when >= points[-1][0]:
            return points[-1][1]
        return value_at([t for t, _ in points], [v for _, v in points], when)

    times = sorted({t for t, _ in first} | {t for t, _ in second})
    found = []
    for t0, t1 in zip(times, times[1:]):
        gap0 = at(first, t0) - at(second, t0)
        gap1 = at(first, t1) - at(second, t1)
        found.append(t0)
        if gap0 * gap1 < 0:
            found.append(t0 + (t1 - t0) * gap0 / (gap0 - gap1))
    found.append(times[-1])
    return [(t, min(at(first, t), at(second, t))) for t in found]


class Wave:
    """A pin's PWL waveform built edge by edge from a starting level."""

    def __init__(self, bench, level):
        self.bench = bench
        self.level = level
        self.points = [(0.0, level * bench.vdd)]

    def edge(self, start, slew):
        """An edge to the other level that starts at start; returns its end."""
        rising = not self.level
        shaped, length = self.bench.ramp(slew, rising)
        if start < self.points[-1][0]:
            raise SpiceError(f"an edge at {start:.4g} s starts before the last one ended")
        self.points += [(start + t, v) for t, v in shaped]
        self.level = int(rising)
        return start + length

    def apply(self, pin):
        self.bench.set_pwl(pin, self.points)


def half_time(bench, slew, rising):
    """Time from the start of an input edge to its threshold crossing."""
    edge = "rise" if rising else "fall"
    share = bench.header.pct(f"input_threshold_pct_{edge}")
    points = bench.header.ramp(slew)
    return crossing(points, share if rising else 1.0 - share)


def ramp_length(bench, slew):
    return bench.header.ramp(slew)[-1][0]


def rail_floor(bench, slew):
    """The least GATE pulse whose straight edges come within STORE_SHARE of
    the supply of the high rail, 0.8 of the ramp; a pulse-width trial below
    it fails without a run."""
    return (1 - 2 * STORE_SHARE) * ramp_length(bench, slew)


def stored_key(latch, levels, stored):
    return tuple(sorted({**levels, latch.output: stored}.items()))


def pick_level(bench, level):
    """Force the storage node to level while ngspice finds the operating
    point, since a closed latch has two, and let go between a quarter and a
    half of START."""
    bench.set_force(STORE, [(0.0, FORCE_SIEMENS), (START / 4, FORCE_SIEMENS),
                            (START / 2, 0.0), (1.0, 0.0)],
                    [(0.0, level * bench.vdd), (1.0, level * bench.vdd)])


def drifted(first, last, vdd):
    """Nodes whose last level lies more than 1% of the supply from the first,
    from two {name: level} of the same nodes."""
    if not first or set(first) != set(last):
        raise SpiceError(f"no matching node levels to compare: {sorted(first)} and "
                         f"{sorted(last)}")
    return sorted(name for name, level in first.items() if not settled(last[name], level, vdd))


# leakage of a stored level
def stored_leakage(bench, levels, stored):
    """Supply power with the latch closed and holding stored, from a run that
    starts at the state's operating point, with the level picked by a force
    on the storage node, and whose hold doubles until the supply current has
    stopped moving. The levels at the end stand in for an operating point of
    the state. A node inside a series stack with both devices off can take
    more than 4 ms to reach its level while the supply current moves by less
    than 1%, so every inner node must also end within 1% of the supply of its
    level at the operating point."""
    latch = bench.cell.latch
    where = bench.where("leakage", " ".join(f"{p}={v}" for p, v in sorted(levels.items()))
                        + f" holding {latch.output}={stored}")
    hold = TAIL_HOLD
    with bench.cost.kind("leakage"):
        bench.run_commands("stored.sp", where)
        try:
            for _ in range(TAIL_TRIES + 1):
                for pin, level in levels.items():
                    bench.set_level(pin, level)
                bench.clear_loads()
                bench.release_forces()
                pick_level(bench, stored)
                try:
                    bench.session.tran(START / 50, START + hold, where,
                                       longest=hold / TAIL_STEPS)
                finally:
                    bench.release_forces()
                times = bench.session.vector("time")
                currents = bench.session.vector("vvpwr#branch")
                output = value_at(times, bench.session.vector(net(latch.output)), times[-1])
                if not settled(output, stored * bench.vdd, bench.vdd):
                    bench.session.destroy_plots()
                    raise SpiceError(f"{where}: {latch.output} ends at {output:.4g} V, so the "
                                     "latch did not hold the level picked for it")

                # check that the operating point is the held level's steady state
                nodes = {name: bench.session.vector(name) for name in bench.inner_nodes()}
                moved = drifted({name: values[0] for name, values in nodes.items()},
                                {name: values[-1] for name, values in nodes.items()}, bench.vdd)
                if moved:
                    bench.session.destroy_plots()
                    raise SpiceError(f"{where}: {', '.join(moved)} moved more than 1% of the "
                                     "supply from the operating point over the hold")

                last = -currents[-1]
                earlier = -value_at(times, currents, times[-1] - hold / 2)
                if abs(last - earlier) <= TAIL_SHARE * abs(last) + 1e-15:
                    bench.dc_levels[stored_key(latch, levels, stored)] = {
                        name: values[-1] for name, values in nodes.items()}
                    bench.session.destroy_plots()
                    return last * bench.vdd
                bench.session.destroy_plots()
                hold *= 2
        finally:
            bench.run_commands("tail_end.sp", where)
    raise SpiceError(f"{where}: the supply current still moved after {TAIL_TRIES} doublings "
                     f"of the hold, the last {hold / 2 * 1e9:.4g} ns")


def gate_nodes(cell):
    """The cell's inner nodes that drive a MOSFET gate, as the bench names
    them. The nodes inside a series stack drive none, and with both of their
    devices off they drift for microseconds, so a run can't wait for them."""
    from ..ageing.stress import code_words, is_code, logical_lines, mosfet

    found = set()
    ports = {pin.lower() for pin in cell.ports}
    for _, line in logical_lines(cell.netlist_text(), cell.netlist):
        parsed = mosfet(code_words(line)) if is_code(line) else None
        if parsed and parsed[0][1].lower() not in ports:
            found.add(f"xdut.{parsed[0][1].lower()}")
    return found


# the opening edge of GATE
def opening_run(bench, rising, slew, load, half, step, where, hold=0.0):
    """One transient of an opening edge. The latch starts closed, holding the
    old level with D at it, from the operating point that a force on the
    storage node picks, since a closed latch has two. The force lets go
    between a quarter and a half of START. D then moves to the new level by a
    WRITE_SLEW edge at START, and GATE opens WRITE_GAP after it, at the point's
    slew. Returns the opening time and the end of the run."""
    latch = bench.cell.latch
    old = int(not rising)
    bench.set_level(latch.enable, 0)
    bench.set_loads(latch.output, load)
    bench.release_forces()
    pick_level(bench, old)
    gate, data = Wave(bench, 0), Wave(bench, old)
    t_open = data.edge(START, WRITE_SLEW) + WRITE_GAP
    t_end = gate.edge(t_open, slew) + half + hold
    gate.apply(latch.enable)
    data.apply(latch.data)
    try:
        bench.last_step = bench.session.tran(step, t_end, where,
                                             longest=hold / TAIL_STEPS if hold else None)
    finally:
        bench.release_forces()
    bench.runs += 1
    return t_open, t_end


def gate_pair(bench, arc, states, slew, load, half, step, leak_after=None):
    """Q's rise and then its fall after GATE opens, each from the other level
    held. The run is refused (None) where Q or an inner node that drives a
    gate is not at the held state's levels when GATE opens, or Q has not
    settled at the end of its window."""
    latch = bench.cell.latch
    where = bench.where(arc.name, f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
    if [dict(state).get(latch.data) for state in states] != [1, 0]:
        raise SpiceError(f"{where}: the opening edge runs D high first and then low")
    gates = gate_nodes(bench.cell)
    lead = min(START, half) / 4
    results = []
    for rising in (True, False):
        held = stored_key(latch, {latch.data: int(rising), latch.enable: 0}, int(not rising))
        if held not in bench.dc_levels:
            raise SpiceError(f"{where}: no levels of the held state {dict(held)}")
        start, stop = opening_run(bench, rising, slew, load, half, step, where)
        times = bench.session.vector("time")
        q = bench.session.vector(net(latch.output))
        unsettled = bench.unsettled_nodes(dict(held), start)
        if not settled(value_at(times, q, start), (not rising) * bench.vdd, bench.vdd) \
                or not settled(value_at(times, q, stop - 1e-13), rising * bench.vdd, bench.vdd) \
                or any(name in gates for name, _, _ in unsettled):
            bench.session.destroy_plots()
            return None
        results.append(_opening_edge(bench, arc, start, stop, lead, rising, load, leak_after,
                                     where))
        bench.session.destroy_plots()
    return results


def _opening_edge(bench, arc, start, stop, lead, rising, load, leak_after, where):
    edge = "rise" if rising else "fall"
    values = bench.run_commands(
        "delay.sp", where, input=net(arc.related), output=net(arc.output),
        input_threshold=bench.header.pct("input_threshold_pct_rise") * bench.vdd,
        output_threshold=bench.header.pct(f"output_threshold_pct_{edge}") * bench.vdd,
        input_edge="rise", output_edge=edge, start=f"{start:.10e}",
        slew_from=bench.header.pct(f"slew_{'lower' if rising else 'upper'}_threshold_pct_{edge}")
        * bench.vdd,
        slew_to=bench.header.pct(f"slew_{'upper' if rising else 'lower'}_threshold_pct_{edge}")
        * bench.vdd)
    energy = bench.supply_charge(start - lead, stop, where) * bench.vdd
    if leak_after is not None:
        energy -= leak_after[rising] * (stop - start + lead)
    if rising:
        energy -= load * bench.vdd ** 2
    return EdgeResult(values["delay"], values["transition"] / bench.header.derate, energy,
                      rising)


def gate_energies(bench, arc, states, slew, load, half, step, leak_after):
    """The energy of each opening edge from a run held until the supply
    current is back at the leakage, as in Bench.edge_energies."""
    where = bench.where(arc.name, f"energy, slew {slew * 1e12:.4g} ps, "
                        f"load {load * 1e15:.4g} fF")
    lead = min(START, half) / 4
    energies = {}
    for rising in (True, False):
        def run(hold, rising=rising):
            start, stop = opening_run(bench, rising, slew, load, half, step, where, hold)
            return [(rising, start - lead, stop, leak_after[rising], load if rising else 0.0)]

        energies.update(bench.held_energies(where, run))
    return energies


# constraint trials
def trial(bench, kind, rising, related_slew, constrained_slew, value, load, half, step,
          longest=None):
    """One setup, hold or pulse-width trial of D rising (rising True) or
    falling. Returns (stored, delay): whether Q ends within STORE_SHARE of the
    level that the trial must leave (and, for hold, never leaves it), and the
    D to Q (setup) or GATE to Q (pulse width) delay, None where Q did not
    reach the new level; a crossing that can't be measured there raises.
    The level is read one half window after the last input edge has ended."""
    latch = bench.cell.latch
    where = bench.where(f"{kind} of {latch.data} {'rising' if rising else 'falling'}",
                        f"{latch.enable} slew {related_slew * 1e12:.4g} ps, {latch.data} slew "
                        f"{constrained_slew * 1e12:.4g} ps, value {value * 1e12:.5g} ps")
    new, old = int(rising), int(not rising)
    gate, data = Wave(bench, 1), Wave(bench, old)
    if kind in (SETUP, HOLD):
        # setup is GATE's threshold less D's; hold is D's threshold less GATE's
        to_data = half_time(bench, constrained_slew, rising)
        to_gate = half_time(bench, related_slew, False)
        offset = value if kind == SETUP else -value
        t_data, t_gate = -to_data, offset - to_gate
        shift = START - min(t_data, t_gate)
        t_data, t_gate = t_data + shift, t_gate + shift
        data_end = data.edge(t_data, constrained_slew)
        gate_end = gate.edge(t_gate, related_slew)
        t_read = max(data_end, gate_end) + half
        measured, start = latch.data, t_data
        wanted = new if kind == SETUP else old
    elif kind == PULSE:
        t_data = gate.edge(START, related_slew) + half
        t_pulse = data.edge(t_data, constrained_slew) + half
        rise, _ = bench.ramp(related_slew, True)
        fall, length = bench.ramp(related_slew, False)
        t_fall = t_pulse + half_time(bench, related_slew, True) + value \
            - half_time(bench, related_slew, False)
        pulse = envelope([(t_pulse + t, v) for t, v in rise],
                         [(t_fall + t, v) for t, v in fall])
        if t_fall + length < t_pulse:
            raise SpiceError(f"{where}: a pulse width of {value * 1e12:.4g} ps ends before "
                             "it starts")

        # a pulse that stops short of the high rail is no logic pulse, whatever Q does
        if max(v for _, v in pulse) < (1 - STORE_SHARE) * bench.vdd:
            return False, None
        gate.points += [point for point in pulse if point[0] >= t_pulse]
        t_read = max(t_fall, t_pulse) + length + half
        measured, start, wanted = latch.enable, t_pulse, new
    else:
        raise SpiceError(f"{where}: no trial for {kind}")
    gate.apply(latch.enable)
    data.apply(latch.data)
    bench.set_loads(latch.output, load)
    bench.release_forces()
    bench.last_step = bench.session.tran(step, t_read + 1e-12, where, longest=longest)
    bench.runs += 1

    times = bench.session.vector("time")
    output = bench.session.vector(net(latch.output))
    level = value_at(times, output, t_read)
    stored = abs(level - wanted * bench.vdd) <= STORE_SHARE * bench.vdd
    if kind == HOLD:
        # a held Q must not glitch on its way either
        stored &= max(abs(sample - wanted * bench.vdd) for sample in output) \
            <= STORE_SHARE * bench.vdd
    delay = None
    if kind != HOLD and stored:
        # Q has reached the new level, so its crossing must measure
        edge = "rise" if rising else "fall"
        in_edge = "rise" if measured == latch.enable or rising else "fall"
        try:
            delay = bench.session.measure(
                "delay", f"trig v({net(measured)}) "
                f"val={bench.header.pct(f'input_threshold_pct_{in_edge}') * bench.vdd} "
                f"{in_edge}=1 td={start:.10e} targ v({net(latch.output)}) "
                f"val={bench.header.pct(f'output_threshold_pct_{edge}') * bench.vdd} "
                f"{edge}=1 td={start:.10e}", where)
        finally:
            bench.session.destroy_plots()
        return stored, delay
    bench.session.destroy_plots()
    return stored, delay


def least_passing(passes, low, high, resolution=RESOLUTION, guess=None, spread=None,
                  where="constraint"):
    """The least multiple of resolution between low and high at which passes
    holds, and the multiple below it, which fails. Without a guess both ends
    of the bracket are tried first and the whole bracket is bisected. With a
    guess the search starts at the multiple at or above it and steps away,
    from spread and doubling, until the outcome turns, and then bisects. A
    step that reaches an end of the bracket judges that end as a plain
    bisection would. Each value is tried once."""
    if not high > low:
        raise BracketError(f"{where}: the bracket {low:.4g} to {high:.4g} is empty")
    first = math.ceil(low / resolution - 1e-6)
    last = math.floor(high / resolution + 1e-6)
    if last - first < 1:
        raise BracketError(f"{where}: the bracket {low * 1e12:.5g} to {high * 1e12:.5g} ps "
                           f"holds no two multiples of {resolution * 1e12:.4g} ps")
    known = {}

    def passed(k):
        if k not in known:
            known[k] = bool(passes(k * resolution))
        return known[k]

    def low_passes():
        return BracketError(f"{where}: the trial passes at the bracket's low end, "
                            f"{first * resolution * 1e12:.5g} ps, so the boundary lies below it")

    def high_fails():
        return BracketError(f"{where}: the trial fails at the bracket's high end, "
                            f"{last * resolution * 1e12:.5g} ps, so the boundary lies above it")

    if guess is None:
        failing, passing = first, last
        if passed(first):
            raise low_passes()
        if not passed(last):
            raise high_fails()
    else:
        if not math.isfinite(guess):
            raise BracketError(f"{where}: no search starts from a guess of {guess}")
        start = min(max(math.ceil(guess / resolution - 1e-6), first), last)
        stride = max(1, round(spread / resolution)) if spread else 1
        if passed(start):
            passing = start
            while True:
                failing = max(passing - stride, first)
                if not passed(failing):
                    break
                if failing == first:
                    raise low_passes()
                passing, stride = failing, 2 * stride
        else:
            failing = start
            while True:
                passing = min(failing + stride, last)
                if passed(passing):
                    break
                if passing == last:
                    raise high_fails()
                failing, stride = passing, 2 * stride

    # bisect what is left
    while passing - failing > 1:
        middle = (passing + failing) // 2
        if passed(middle):
            passing = middle
        else:
            failing = middle
    return passing * resolution, failing * resolution


def worst_level(found):
    """The largest pulse width of the D levels, as (level, width, resolution),
    from {level: (width, resolution)}; either D level may give it."""
    if not found:
        raise SpiceError("no pulse width to pick the worst of")
    level = max(found, key=lambda key: (found[key][0], key))
    return level, found[level][0], found[level][1]


# charge into GATE
def enable_charge(bench, slew, load, half, step):
    """Charge into GATE while it falls and then rises, with D high so that Q
    stays high, and over each whole settled edge, keyed by edge. GATE starts
    high because the closed latch has no operating point of its own."""
    latch = bench.cell.latch
    where = bench.where(f"{latch.enable} capacitance", f"slew {slew * 1e12:.4g} ps")
    gate, data = Wave(bench, 1), Wave(bench, 1)
    t_fall = START
    t_rise = gate.edge(t_fall, slew) + half
    t_end = gate.edge(t_rise, slew) + half
    length = ramp_length(bench, slew)
    gate.apply(latch.enable)
    data.apply(latch.data)
    bench.set_loads(latch.output, load)
    bench.release_forces()
    bench.last_step = bench.session.tran(step, t_end, where)
    bench.runs += 1
    lead = min(START, half) / 4
    windows = (("rise", t_rise - lead, t_rise + length), ("fall", t_fall - lead, t_fall + length),
               ("rise_whole", t_rise - lead, t_end), ("fall_whole", 0.0, t_rise - lead))
    charges = {name: -bench.charge(f"v_{latch.enable.lower()}#branch", start, stop, where)
               for name, start, stop in windows}
    bench.session.destroy_plots()
    return charges


# energy of an input edge that leaves Q where it is
def quiet_energies(bench, pin, slew, stored, leakage, step):
    """Supply energy of each edge of pin, keyed by the pin's edge (True for
    rising), with Q holding stored throughout. D toggles from the operating
    point of the closed latch, whose level a force on the storage node picks,
    and GATE closes and opens again from the operating point with GATE high
    and D at the stored level. Each edge runs until the next less a quarter
    of START, is held until the supply current is back at the leakage of the
    state that it ends in, and carries that leakage over its window."""
    latch = bench.cell.latch
    where = bench.where(f"{pin} internal energy", f"slew {slew * 1e12:.4g} ps, "
                        f"holding {latch.output}={stored}")
    lead = START / 4

    def run(hold):
        gate, data = Wave(bench, int(pin != latch.data)), Wave(bench, stored)
        moving = data if pin == latch.data else gate
        first = START
        second = moving.edge(first, slew) + hold
        end = moving.edge(second, slew) + hold
        if pin == latch.data:
            after = [{latch.data: 1 - stored, latch.enable: 0},
                     {latch.data: stored, latch.enable: 0}]
            rising = [not stored, bool(stored)]
        else:
            after = [{latch.data: stored, latch.enable: 0},
                     {latch.data: stored, latch.enable: 1}]
            rising = [False, True]
        gate.apply(latch.enable)
        data.apply(latch.data)
        bench.set_loads(latch.output, bench.own_capacitance[latch.output])
        bench.release_forces()
        if pin == latch.data:
            pick_level(bench, stored)
        try:
            bench.session.tran(step, end, where, longest=hold / TAIL_STEPS)
        finally:
            bench.release_forces()
        bench.runs += 1
        output = bench.session.vector(net(latch.output))
        if max(abs(value - stored * bench.vdd) for value in output) > STORE_SHARE * bench.vdd:
            bench.session.destroy_plots()
            raise SpiceError(f"{where}: {latch.output} moved while {pin} toggled")
        windows = []
        for start, stop, levels, edge in ((first, second, after[0], rising[0]),
                                          (second, end, after[1], rising[1])):
            key = tuple(sorted(levels.items())) if levels[latch.enable] else \
                stored_key(latch, levels, stored)
            windows.append((edge, start - lead, stop - lead, leakage[key], 0.0))
        return windows

    return bench.held_energies(where, run)
