"""One loaded bench per cell and corner"""
import bisect
import os
import re
import string
from dataclasses import dataclass

from .. import kit
from ..spice import Circuit, Session, Setting, SpiceError
from .cost import CornerCost, Ledger

DECKS = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                     "decks")
START = 50e-12

# the integrator of the supply's charge in bench.sp
CHARGE_NODE = "supply_charge"
CHARGE_FARADS = 1e-6

# the force on a three-state output: an ideal source when on, nothing when off
FORCE_SIEMENS = 1e3
FLOAT_SHARE = 0.01
DISABLE_SHARE = 0.1

# tail runs: the hold after each window, its doublings, and when the current is back
TAIL_HOLD = 1e-3
TAIL_TRIES = 4
TAIL_STEPS = 50
TAIL_SHARE = 0.01
TAIL_FLOOR = 1e-15


def template(name):
    with open(os.path.join(DECKS, name)) as handle:
        return string.Template(handle.read())


def render(name, **values):
    try:
        return template(name).substitute(**values)
    except KeyError as err:
        raise SpiceError(f"deck {name} needs a value for {err}") from None


SETTLE_SHARE = 0.01


def settled(value, rail, vdd):
    """True when a level lies within 1% of the supply from its rail."""
    return abs(value - rail) <= SETTLE_SHARE * vdd


def back_to_leakage(current, leakage):
    """True when a supply current lies within 1% of the leakage current, or 1 fA."""
    return abs(current - leakage) <= TAIL_SHARE * abs(leakage) + TAIL_FLOOR


def value_at(times, values, when):
    """A sampled waveform at a time, linear between time points."""
    k = min(max(bisect.bisect_left(times, when), 1), len(times) - 1)
    share = (when - times[k - 1]) / (times[k] - times[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def step_mean(times, values, stop):
    """The mean of a sampled current over the last time step that ends at or
    before stop, which is the charge over that step by the trapezoid rule
    divided by its length. Under trapezoidal integration a point's current
    after a long step alternates about that mean, while the charge over the
    step is what the capacitances took."""
    last = bisect.bisect_right(times, stop) - 1
    if last < 1 or len(values) != len(times):
        raise SpiceError(f"no time step ends by {stop:.4g} s in a run of {len(times)} points")
    return (values[last] + values[last - 1]) / 2


def integral(times, values, start, stop):
    """Trapezoid integral of a sampled waveform from start to stop, with the
    values at the two ends interpolated linearly."""
    first = max(1, bisect.bisect_right(times, start))
    last = min(len(times) - 1, bisect.bisect_left(times, stop))
    total, time, value = 0.0, start, value_at(times, values, start)
    for k in range(first, last):
        total += (value + values[k]) / 2 * (times[k] - time)
        time, value = times[k], values[k]
    return total + (value + value_at(times, values, stop)) / 2 * (stop - time)


def net(pin):
    return f"p_{pin.lower()}"


# the force on a latch's storage node, named as a pin
STORE = "store"


@dataclass
class EdgeResult:
    delay: float
    transition: float
    energy: float
    rising: bool


class Bench:
    """The cell's subcircuit with a source on every input and a load on every
    output, loaded once; points are set by altering sources and loads."""

    def __init__(self, cell, corner, header, netlist, models, workdir, session=None, cost=None,
                 gate_sources=None, share=None):
        self.cell = cell
        self.corner = corner
        self.header = header
        self.vdd = corner.vdd
        label = f"{cell.name}/{corner.name}"
        self.cost = cost or CornerCost(Ledger([corner.name], strict=False), corner.name)
        if share is not None:
            # another state of the same cell, on the circuit that the other bench loaded
            if (share.corner.process, share.corner.temp, share.vdd) != \
                    (corner.process, corner.temp, self.vdd):
                raise SpiceError(f"{self.where()}: can't share the circuit of "
                                 f"{share.corner.name}, whose process, temperature or "
                                 "supply differs")
            self.deck = share.deck
            self.circuit = share.circuit
            self.session = Setting(self.circuit, gate_sources or {}, label, cost=self.cost)
            self._clear()
            return
        owner = session or Session(workdir, label=label)
        supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        ports = " ".join(supplies.get(pin, net(pin)) for pin in cell.ports)
        sources = "\n".join(f"v_{pin.lower()} {net(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs)
        loads = "\n".join(f"c_{pin.lower()} {net(pin)} 0 1f" for pin in cell.outputs)
        forces = "\n".join(render("force.sp", pin=pin.lower(),
                                   net=f"xdut.{cell.latch.node.lower()}" if pin == STORE
                                   else net(pin)) for pin in self.forced())
        self.deck = render("bench.sp", cell=cell.name, corner=corner.name,
                           models=kit.model_section(models, corner.process),
                           process=corner.process, temp=f"{corner.temp:g}",
                           netlist=os.path.abspath(netlist), vdd=f"{self.vdd:g}",
                           ports=ports, sources=sources, loads=loads, forces=forces,
                           charge_farads=f"{CHARGE_FARADS:g}")
        with open(os.path.join(owner.workdir, f"bench.{corner.name}.sp"), "w") as handle:
            handle.write(self.deck)
        with self.cost.kind("model load"):
            self.circuit = Circuit(owner, self.deck, label, cost=self.cost)
        self.session = Setting(self.circuit, gate_sources, label, cost=self.cost) \
            if gate_sources else self.circuit
        self._clear()

    def _clear(self):
        self.runs = 0
        self.last_step = None
        # a three-state output's own capacitance, which its load index includes
        self.own_capacitance = {pin: 0.0 for pin in self.cell.outputs}
        # inner node levels at the operating point of each input state
        self.dc_levels = {}
        self.last_second_from_dc = False

    def where(self, arc="", point=""):
        return f"{self.cell.name} at {self.corner.name}" + (f", {arc}" if arc else "") + \
            (f", {point}" if point else "")

    # sources and loads
    def set_pwl(self, pin, points):
        pairs = " ".join(f"{t:.10e} {v:.6g}" for t, v in points)
        self.session.command(f"alter @v_{pin.lower()}[pwl] = [ {pairs} ]")

    def set_level(self, pin, level):
        value = self.vdd if level else 0.0
        self.set_pwl(pin, [(0.0, value), (1.0, value)])

    def set_load(self, pin, farads):
        self.session.command(f"alter c_{pin.lower()} {max(farads, 1e-21):.10e}")

    def set_loads(self, output, load):
        """The index load on one output, less its own capacitance, and none on the
        others. An index below the output's own capacitance has no load that
        OpenSTA could read it at, so it is refused rather than clamped."""
        if load < self.own_capacitance[output]:
            raise SpiceError(f"{self.where(output)}: an index of {load * 1e15:.4g} fF lies below "
                             f"the output's own {self.own_capacitance[output] * 1e15:.4g} fF")
        for out in self.cell.outputs:
            self.set_load(out, load - self.own_capacitance[out] if out == output else 0.0)

    def clear_loads(self):
        """No load capacitor on any output, for runs in which the force holds it."""
        for out in self.cell.outputs:
            self.set_load(out, 0.0)

    def set_force(self, pin, conductance, level):
        """PWL points of the force's conductance and of the level that it forces."""
        self.session.command(f"alter @v_g_{pin.lower()}[pwl] = [ "
                             + " ".join(f"{t:.10e} {g:.6g}" for t, g in conductance) + " ]")
        self.set_pwl(f"r_{pin}", level)

    def forced(self):
        """Pins with a force: every three-state output, and a latch's storage
        node, which its opening-edge runs hold at the operating point."""
        return list(self.cell.three_state) + ([STORE] if self.cell.latch else [])

    def release_forces(self):
        for pin in self.forced():
            self.set_force(pin, [(0.0, 0.0), (1.0, 0.0)], [(0.0, 0.0), (1.0, 0.0)])

    def ramp(self, slew, rising):
        """Driver waveform points relative to the edge start, and its length."""
        points = self.header.ramp(slew)
        shaped = [(t, self.vdd * (share if rising else 1.0 - share)) for t, share in points]
        return shaped, points[-1][0]

    def run_commands(self, deck_name, where, **values):
        """Run a measurement template; return {name: value} of its meas lines."""
        results = {}
        for line in render(deck_name, **values).splitlines():
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            match = re.match(r"meas\s+(\w+)\s+(\w+)\s+(.*)", line)
            if match:
                results[match.group(2)] = self.session.measure(match.group(2), match.group(3),
                                                               where, match.group(1))
            elif line.startswith("print "):
                name = line.split()[1]
                out = self.session.command(line)
                found = [re.match(rf"\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", l, re.I)
                         for l in out]
                found = [m for m in found if m]
                if not found:
                    raise SpiceError(f"{where}: no value printed for {name}")
                results[name] = float(found[0].group(1))
            elif line == "op":
                self.session.op(where)
            else:
                self.session.command(line)
        return results

    # static supply current
    def leakage(self, levels):
        where = self.where("leakage", " ".join(f"{p}={v}" for p, v in sorted(levels.items())))
        with self.cost.kind("leakage"):
            for pin, level in levels.items():
                self.set_level(pin, level)
            current = self.run_commands("leakage.sp", where)["vvpwr#branch"]
            self.dc_levels[tuple(sorted(levels.items()))] = {
                name: self.session.vector(name)[0] for name in self.inner_nodes()}
            self.session.destroy_plots()
        return -current * self.vdd

    def covering(self, name, start, stop, where):
        """The time points of the current plot, which must run from start to stop."""
        times = self.session.vector("time")

        # the run ends at its stop time less the last digits
        slack = 1e-9 * times[-1] if times else 0.0
        if len(times) < 2 or not times[0] <= start < stop <= times[-1] + slack:
            raise SpiceError(f"{where}: no charge of {name} from {start:.4g} to {stop:.4g} s "
                             "in a run that ends at "
                             f"{times[-1] if times else 0.0:.4g} s")
        return times

    def charge(self, vector, start, stop, where):
        """The trapezoid integral of a current of the current plot from start
        to stop, linear between time points. ngspice's meas integ is not used
        here, because on a step of tens of picoseconds it missed by 0.1% of the
        supply charge (240.33 against 240.07 fC for inv_1's rising output at
        10 ps and 131.9 fF), which is 8% of the internal energy."""
        times = self.covering(vector, start, stop, where)
        return integral(times, self.session.vector(vector), start, min(stop, times[-1]))

    def supply_charge(self, start, stop, where):
        """The charge that vvpwr delivers from start to stop, from the bench's
        integrator, linear between time points. The trapezoid rule over the
        supply current misses part of the first step after each input corner,
        which ngspice takes by backward Euler, and after a hold of 1 ms it read
        the edge of a 5 fF capacitor from the input to VPWR 2.5% low."""
        times = self.covering("vvpwr", start, stop, where)
        levels = self.session.vector(CHARGE_NODE)
        if len(levels) != len(times):
            raise SpiceError(f"{where}: the supply charge has {len(levels)} points in a run "
                             f"of {len(times)}")
        stop = min(stop, times[-1])
        return -(value_at(times, levels, stop) - value_at(times, levels, start)) * CHARGE_FARADS

    def inner_nodes(self):
        """The cell's own nodes in the current plot, device nodes left out."""
        return sorted(name for name in self.session.vector_names()
                      if name.lower().startswith("xdut.") and "#" not in name)

    def unsettled_nodes(self, levels, at):
        """Inner nodes that lie more than 1% of the supply from their level at the
        operating point of the input levels, at a time of the current transient."""
        wanted = self.dc_levels.get(tuple(sorted(levels.items())))
        if wanted is None:
            raise SpiceError(f"{self.where()}: no operating point of the state "
                             f"{dict(levels)} to settle the inner nodes against")
        times = self.session.vector("time")
        k = max(1, min(len(times) - 1, bisect.bisect_left(times, at)))
        share = (at - times[k - 1]) / (times[k] - times[k - 1])
        found = []
        for name, level in wanted.items():
            values = self.session.vector(name)
            value = values[k - 1] + share * (values[k] - values[k - 1])
            if not settled(value, level, self.vdd):
                found.append((name, value, level))
        return found

    # one transient with a rising then a falling edge on one input
    def pulse(self, pin, state, slew, output, load, half, step, where, hold=0.0,
              first_only=False):
        """Run the transient; return the edge times, how far before each edge its
        charge window opens, and the ramp length. A hold, for the tail runs,
        puts that much more time after each half window. first_only ends the
        run one step after the second edge starts; ngspice's points up to there
        are the same as in the whole run."""
        for other, level in state:
            self.set_level(other, level)
        rise_points, length = self.ramp(slew, True)
        fall_points, _ = self.ramp(slew, False)
        t_rise = START
        t_fall = t_rise + length + half + hold
        t_end = t_fall + length + half + hold
        wave = [(0.0, 0.0)] + [(t_rise + t, v) for t, v in rise_points] + \
            [(t_fall + t, v) for t, v in fall_points]
        self.set_pwl(pin, wave)
        self.set_loads(output, load)
        self.release_forces()
        # ngspice can stop with a step too small where a run ends on an input
        # corner, so a first half ends one step into the second edge
        stop = t_fall + step if first_only else t_end
        self.last_step = self.session.tran(step, stop, where,
                                           longest=hold / TAIL_STEPS if hold else None)
        self.runs += 1

        # charge windows open a quarter window before each edge, on flat input, because
        # ngspice's integ drops the first step after a start that falls on a breakpoint
        return t_rise, t_fall, t_end, min(START, half) / 4, length

    def edge_pair(self, arc, state, slew, load, half, step, leak_after=None,
                  second_from_dc=None, expect_dc=False):
        """Both output edges of one transient. The second edge is run again on its
        own from the operating point of its starting state where an inner node
        has not settled within 1% of the supply when it starts, or where
        second_from_dc says so; second_from_dc None lets the run decide, and the
        choice is kept in last_second_from_dc. Where the second edge will run
        on its own, or expect_dc guesses so, the transient ends one step after
        the second edge starts; a wrong guess runs the whole transient, so a
        guess moves no value."""
        self.last_second_from_dc = False
        where = self.where(arc.name, f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
        high = dict(state, **{arc.related: 1})
        if tuple(sorted(high.items())) not in self.dc_levels:
            self.leakage(high)
        first_only = second_from_dc or (second_from_dc is None and expect_dc)
        t_rise, t_fall, t_end, lead, _ = self.pulse(arc.related, state, slew, arc.output, load,
                                                    half, step, where, first_only=first_only)

        # the first half must settle before anything is measured
        first_rising = arc.sense == "positive_unate"
        if not self._settled_at(arc.output, t_fall, first_rising, where):
            self.session.destroy_plots()
            return None

        # inner nodes at the second edge
        if second_from_dc is None:
            second_from_dc = bool(self.unsettled_nodes(high, t_fall - 1e-13))
        self.last_second_from_dc = second_from_dc
        if first_only and not second_from_dc:
            self.session.destroy_plots()
            t_rise, t_fall, t_end, lead, _ = self.pulse(arc.related, state, slew, arc.output,
                                                        load, half, step, where)

        # the second half too, where it is measured in this run
        if not second_from_dc and not self._settled_at(arc.output, t_end, not first_rising,
                                                       where):
            self.session.destroy_plots()
            return None

        windows = ((t_rise, t_rise - lead, t_fall - lead, True),
                   (t_fall, t_fall - lead, t_end, False))
        results = []
        for start, charge_from, charge_to, input_rising in windows[:1 if second_from_dc else 2]:
            results.append(self._edge(arc, first_rising, input_rising, start, charge_from,
                                      charge_to, load, leak_after, where))
        self.session.destroy_plots()
        if second_from_dc:
            second = self._edge_from_dc(arc, state, slew, load, half, step, leak_after, where)
            if second is None:
                return None
            results.append(second)
        return results

    def _settled_at(self, output, at, rising, where):
        """Whether the output lies within 1% of the supply from its rail just
        before at."""
        value = self.run_commands("settle.sp", where, output=net(output),
                                  at=f"{at - 1e-13:.10e}")["level"]
        return settled(value, self.vdd if rising else 0.0, self.vdd)

    def _edge(self, arc, first_rising, input_rising, start, charge_from, charge_to, load,
              leak_after, where):
        """Delay, transition and energy of one output edge of the current transient."""
        rising = input_rising == first_rising
        edge = "rise" if rising else "fall"
        low = self.header.pct(f"slew_lower_threshold_pct_{edge}") * self.vdd
        high = self.header.pct(f"slew_upper_threshold_pct_{edge}") * self.vdd
        in_edge = "rise" if input_rising else "fall"
        values = self.run_commands(
            "delay.sp", where, input=net(arc.related), output=net(arc.output),
            input_threshold=self.header.pct(f"input_threshold_pct_{in_edge}") * self.vdd,
            output_threshold=self.header.pct(f"output_threshold_pct_{edge}") * self.vdd,
            input_edge=in_edge, output_edge=edge, start=f"{start:.10e}",
            slew_from=low if rising else high, slew_to=high if rising else low)
        energy = self.supply_charge(charge_from, charge_to, where) * self.vdd
        if leak_after is not None:
            energy -= leak_after[rising] * (charge_to - charge_from)
        if rising:
            energy -= load * self.vdd ** 2
        return EdgeResult(values["delay"], values["transition"] / self.header.derate, energy,
                          rising)

    def _edge_from_dc(self, arc, state, slew, load, half, step, leak_after, where):
        """The falling input edge alone, from the operating point with the related
        input high, measured over one half window."""
        for other, level in state:
            self.set_level(other, level)
        fall_points, length = self.ramp(slew, False)
        t_fall = START
        t_end = t_fall + length + half
        self.set_pwl(arc.related, [(0.0, self.vdd)] + [(t_fall + t, v) for t, v in fall_points])
        self.set_loads(arc.output, load)
        self.release_forces()
        self.last_step = self.session.tran(step, t_end, where)
        self.runs += 1
        first_rising = arc.sense == "positive_unate"
        if not self._settled_at(arc.output, t_end, not first_rising, where):
            self.session.destroy_plots()
            return None
        lead = min(START, half) / 4
        result = self._edge(arc, first_rising, False, t_fall, t_fall - lead, t_end, load,
                            leak_after, where)
        self.session.destroy_plots()
        return result

    # supply energy of each edge until the current is back at the leakage
    def edge_energies(self, arc, state, slew, load, half, step, leak_after):
        """The energy of each output edge, keyed by the output edge (True for
        rising), from a run whose edges lie a hold apart: what the supply
        delivers from a quarter window before the input edge until the next
        edge, less the leakage of the state over that time, and less the
        load's C·V² on the rising edge. The hold doubles until the supply
        current has come back to the leakage before the second edge and at
        the end, so each edge holds all that it draws, and the second edge
        starts from a state that has settled."""
        where = self.where(arc.name, f"energy, slew {slew * 1e12:.4g} ps, "
                           f"load {load * 1e15:.4g} fF")
        first_rising = arc.sense == "positive_unate"

        def run(hold):
            t_rise, t_fall, t_end, lead, _ = self.pulse(
                arc.related, state, slew, arc.output, load, half, step, where, hold)
            return [(rising, start, stop, leak_after[rising], load if rising else 0.0)
                    for rising, start, stop in ((first_rising, t_rise - lead, t_fall - lead),
                                                (not first_rising, t_fall - lead, t_end))]

        return self.held_energies(where, run)

    def held_energies(self, where, run):
        """Energies from a run whose edges are each held until the supply
        current is back at the leakage. run(hold) runs the transient and gives
        its windows as (key, start, stop, leakage power, load charged); each
        window's energy is the supply's charge over it times the supply, less
        the leakage over it and the load's C·V². The hold doubles, at most
        TAIL_TRIES times, until the current over the last time step of every
        window is within TAIL_SHARE of its leakage."""
        hold = TAIL_HOLD
        self.run_commands("tail.sp", where)
        try:
            for _ in range(TAIL_TRIES + 1):
                windows = run(hold)
                energies, quiet = {}, True
                times = self.session.vector("time")
                currents = self.session.vector("vvpwr#branch")
                for key, start, stop, leak, charged in windows:
                    charge = self.supply_charge(start, stop, where)
                    energies[key] = charge * self.vdd - leak * (stop - start) \
                        - charged * self.vdd ** 2
                    current = -step_mean(times, currents, min(stop, times[-1]))
                    quiet &= back_to_leakage(current, leak / self.vdd)
                self.session.destroy_plots()
                if quiet:
                    return energies
                hold *= 2
        finally:
            self.run_commands("tail_end.sp", where)
        raise SpiceError(f"{where}: the supply current did not come back to the leakage "
                         f"after {TAIL_TRIES} doublings of the hold, the last "
                         f"{hold / 2 * 1e9:.4g} ns")

    # charge into an input while it moves, and over the whole settled edge
    def pin_charge(self, pin, state, slew, output, load, half, step):
        where = self.where(f"{pin} capacitance", f"slew {slew * 1e12:.4g} ps")
        t_rise, t_fall, t_end, lead, length = self.pulse(pin, state, slew, output, load, half,
                                                         step, where)
        windows = (("rise", t_rise - lead, t_rise + length), ("fall", t_fall - lead, t_fall + length),
                   ("rise_whole", 0.0, t_fall - lead), ("fall_whole", t_fall - lead, t_end))
        charges = {name: -self.charge(f"v_{pin.lower()}#branch", start, stop, where)
                   for name, start, stop in windows}
        self.session.destroy_plots()
        return charges
