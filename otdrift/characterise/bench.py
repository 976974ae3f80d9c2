"""One loaded bench per cell and corner"""
import os
import re
import string
from dataclasses import dataclass

from ..spice import Session, SpiceError

DECKS = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                     "decks")
START = 50e-12

# tail runs: the hold after each window, its doublings, and when the current is back
TAIL_HOLD = 1e-3
TAIL_TRIES = 4
TAIL_STEPS = 400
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


def net(pin):
    return f"p_{pin.lower()}"


@dataclass
class EdgeResult:
    delay: float
    transition: float
    energy: float
    rising: bool


class Bench:
    """The cell's subcircuit with a source on every input and a load on every
    output, loaded once; points are set by altering sources and loads."""

    def __init__(self, cell, corner, header, netlist, models, workdir, session=None):
        self.cell = cell
        self.corner = corner
        self.header = header
        self.vdd = corner.vdd
        self.session = session or Session(workdir, label=f"{cell.name}/{corner.name}")
        supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
        ports = " ".join(supplies.get(pin, net(pin)) for pin in cell.ports)
        sources = "\n".join(f"v_{pin.lower()} {net(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs)
        loads = "\n".join(f"c_{pin.lower()} {net(pin)} 0 1f" for pin in cell.outputs)
        self.deck = render("bench.sp", cell=cell.name, corner=corner.name, models=models,
                           process=corner.process, temp=f"{corner.temp:g}",
                           netlist=os.path.abspath(netlist), vdd=f"{self.vdd:g}",
                           ports=ports, sources=sources, loads=loads)
        with open(os.path.join(self.session.workdir, "bench.sp"), "w") as handle:
            handle.write(self.deck)
        self.session.load(self.deck)
        self.runs = 0
        self.last_step = None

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
        for pin, level in levels.items():
            self.set_level(pin, level)
        current = self.run_commands("leakage.sp", where)["vvpwr#branch"]
        self.session.destroy_plots()
        return -current * self.vdd

    # one transient with a rising then a falling edge on one input
    def pulse(self, pin, state, slew, output, load, half, step, where, hold=0.0):
        """Run the transient; return the edge times, how far before each edge its
        charge window opens, and the ramp length. A hold, for the tail runs,
        puts that much more time after each half window."""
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
        for out in self.cell.outputs:
            self.set_load(out, load if out == output else 0.0)
        self.last_step = self.session.tran(step, t_end, where,
                                           longest=hold / TAIL_STEPS if hold else None)
        self.runs += 1

        # charge windows open a quarter window before each edge, on flat input, because
        # ngspice's integ drops the first step after a start that falls on a breakpoint
        return t_rise, t_fall, t_end, min(START, half) / 4, length

    def edge_pair(self, arc, state, slew, load, half, step, leak_after=None):
        where = self.where(arc.name, f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")
        t_rise, t_fall, t_end, lead, _ = self.pulse(arc.related, state, slew, arc.output, load,
                                                    half, step, where)

        # both halves must settle before anything is measured
        first_rising = arc.sense == "positive_unate"
        levels = []
        for at, rising in ((t_fall, first_rising), (t_end, not first_rising)):
            value = self.run_commands("settle.sp", where, output=net(arc.output),
                                      at=f"{at - 1e-13:.10e}")["level"]
            levels.append(settled(value, self.vdd if rising else 0.0, self.vdd))
        if not all(levels):
            self.session.destroy_plots()
            return None

        windows = ((t_rise, t_rise - lead, t_fall - lead, True),
                   (t_fall, t_fall - lead, t_end, False))
        results = []
        for start, charge_from, charge_to, input_rising in windows:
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
            charge = -self.run_commands("power.sp", where, start=f"{charge_from:.10e}",
                                        stop=f"{charge_to:.10e}")["supply_charge"]
            energy = charge * self.vdd
            if leak_after is not None:
                energy -= leak_after[rising] * (charge_to - charge_from)
            if rising:
                energy -= load * self.vdd ** 2
            results.append(EdgeResult(values["delay"], values["transition"] / self.header.derate,
                                      energy, rising))
        self.session.destroy_plots()
        return results

    # supply energy after each energy window has closed
    def energy_tail(self, arc, state, slew, load, half, step, leak_after):
        """Energy that the supply delivers after each window closes, less the
        leakage of the state, keyed by the output edge (True for rising). The
        edges run a hold apart, which doubles until the supply current has come
        back to the leakage before each edge and at the end. The first edge's
        tail is taken from where the delay run's second window ends, because
        that window already holds what flows before."""
        where = self.where(arc.name, f"energy tail, slew {slew * 1e12:.4g} ps, "
                           f"load {load * 1e15:.4g} fF")
        first_rising = arc.sense == "positive_unate"
        hold = TAIL_HOLD
        self.run_commands("tail.sp", where)
        try:
            for _ in range(TAIL_TRIES + 1):
                t_rise, t_fall, t_end, lead, length = self.pulse(
                    arc.related, state, slew, arc.output, load, half, step, where, hold)
                windows = ((first_rising, t_fall - hold + length + half, t_fall - lead),
                           (not first_rising, t_end - hold, t_end))
                tails, quiet = {}, True
                for rising, start, stop in windows:
                    leak = leak_after[rising]
                    values = self.run_commands("tail_charge.sp", where, start=f"{start:.10e}",
                                               stop=f"{stop:.10e}",
                                               at=f"{stop - hold * 1e-6:.10e}")
                    tails[rising] = -values["supply_charge"] * self.vdd - leak * (stop - start)
                    quiet &= back_to_leakage(-values["supply_current"], leak / self.vdd)
                self.session.destroy_plots()
                if quiet:
                    return tails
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
        charges = {}
        for name, start, stop in windows:
            charges[name] = -self.run_commands("pincap.sp", where, source=f"v_{pin.lower()}",
                                               start=f"{start:.10e}", stop=f"{stop:.10e}")[
                                                   "pin_charge"]
        self.session.destroy_plots()
        return charges
