"""Timed paths of the I/O macro"""
import json
import multiprocessing
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from . import cells as catalogue
from . import kit
from .characterise.bench import render, settled
from .characterise.run import HALF_STEP_PCT, RUN_TRIES, WINDOW_TRIES, ladder, step_rung, window_rung
from .spice import Session, SpiceError
from .views.liberty import library_path

ROOT = catalogue.ROOT
DESIGN = os.path.join(ROOT, "designs", "io_macro.v")
STA_SCRIPT = os.path.join(ROOT, "designs", "io_macro.tcl")

# one input transition under 50 ps and one over 100 ps, and one pad load
TRANSITIONS = (30e-12, 250e-12)
LOAD = 20e-15
PATH_LIMIT_PCT = 10.0
START = 50e-12
SETTLE_RAMPS = 3
STA_TIMEOUT = 120

SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
CONSTANTS = {"1'b1": 1, "1'b0": 0}


class PathError(ValueError):
    """A design, report or run that the path check can't use."""


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                 # pin -> net or constant


@dataclass
class Design:
    name: str
    inputs: list
    outputs: list
    instances: list


# structural Verilog
_STATEMENT = re.compile(r"\s*([^;]*);", re.S)
_INSTANCE = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)$", re.S)
_CONNECTION = re.compile(r"^\.(\w+)\s*\(\s*([\w']+)\s*\)$")


def read_verilog(path):
    """One flat module of cell instances with named connections."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise PathError(f"{path}: {err.strerror}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    body = re.fullmatch(r"\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule\s*", text, re.S)
    if not body:
        raise PathError(f"{path}: not one module from 'module' to 'endmodule'")
    name, port_text, statements = body.groups()
    ports = [p.strip() for p in port_text.split(",") if p.strip()]
    inputs, outputs, wires, instances = [], [], [], []
    position = 0
    for match in _STATEMENT.finditer(statements):
        if statements[position:match.start()].strip():
            break
        position = match.end()
        statement = " ".join(match.group(1).split())
        words = statement.split(None, 1)
        if words and words[0] in ("input", "output", "wire"):
            names = [n.strip() for n in words[1].split(",")] if len(words) > 1 else []
            if not names or not all(re.fullmatch(r"\w+", n) for n in names):
                raise PathError(f"{path}: can't read '{statement}'")
            {"input": inputs, "output": outputs, "wire": wires}[words[0]].extend(names)
            continue
        found = _INSTANCE.match(statement)
        if not found:
            raise PathError(f"{path}: can't read '{statement}'")
        pins = {}
        for part in found.group(3).split(","):
            connection = _CONNECTION.match(part.strip())
            if not connection:
                raise PathError(f"{path}: {found.group(2)} has a connection that is not "
                                f".PIN(net): '{part.strip()}'")
            if connection.group(1) in pins:
                raise PathError(f"{path}: {found.group(2)} connects {connection.group(1)} twice")
            pins[connection.group(1)] = connection.group(2)
        instances.append(Instance(found.group(2), found.group(1), pins))
    if statements[position:].strip():
        raise PathError(f"{path}: can't read '{statements[position:].strip()[:60]}'")
    if sorted(ports) != sorted(inputs + outputs):
        raise PathError(f"{path}: the port list and the input and output declarations differ")
    known = set(inputs + outputs + wires) | set(CONSTANTS)
    for instance in instances:
        for net in instance.pins.values():
            if net not in known:
                raise PathError(f"{path}: {instance.name} uses the undeclared net {net}")
    return Design(name, inputs, outputs, instances)


def net_name(net):
    if net in CONSTANTS:
        return "vpwr" if CONSTANTS[net] else "0"
    return f"n_{net}"


def instance_line(instance, cell):
    """The subcircuit call of one instance, in the cell's port order."""
    nets = []
    for port in cell.ports:
        if port in SUPPLY_NETS:
            nets.append(SUPPLY_NETS[port])
        elif port in instance.pins:
            nets.append(net_name(instance.pins[port]))
        else:
            raise PathError(f"{instance.name}: port {port} of {cell.name} is not connected")
    extra = set(instance.pins) - set(cell.ports)
    if extra:
        raise PathError(f"{instance.name}: {cell.name} has no port {', '.join(sorted(extra))}")
    return f"x{instance.name} {' '.join(nets)} {cell.name}"


def drivers(design, cells):
    """Net -> (instance, output pin) for every net a cell drives."""
    driven = {}
    for instance in design.instances:
        cell = cells[instance.cell]
        for pin in cell.inputs:
            if pin not in instance.pins:
                raise PathError(f"{instance.name}: input {pin} is not connected")
        for pin in cell.outputs:
            net = instance.pins.get(pin)
            if net is None:
                raise PathError(f"{instance.name}: output {pin} is not connected")
            if net in driven or net in design.inputs or net in CONSTANTS:
                raise PathError(f"net {net} has more than one driver")
            driven[net] = (instance, pin)
    for net in design.outputs:
        if net not in driven:
            raise PathError(f"output {net} is not driven by a cell")
    return driven


def levels(design, cells, inputs):
    """Logic level of every net for {input: 0 or 1}, and None for a net whose
    three-state driver is off."""
    known = dict(CONSTANTS, **inputs)
    pending = list(design.instances)
    while pending:
        waiting = []
        for instance in pending:
            cell = cells[instance.cell]
            if all(instance.pins[pin] in known for pin in cell.inputs):
                pin_levels = {pin: known[instance.pins[pin]] for pin in cell.inputs}
                floating = sorted(pin for pin, level in pin_levels.items() if level is None)
                if floating:
                    raise PathError(f"{instance.name} reads {instance.pins[floating[0]]}, "
                                    "which floats")
                for output in cell.outputs:
                    known[instance.pins[output]] = (None if cell.floats(output, pin_levels)
                                                    else cell.evaluate(output, pin_levels))
            else:
                waiting.append(instance)
        if len(waiting) == len(pending):
            raise PathError(f"{', '.join(i.name for i in waiting)} can't be evaluated: "
                            "a loop or an undriven input")
        pending = waiting
    return known


def pairs(design, cells):
    """(input, output) pairs joined through the cells' combinational arcs.
    The enable pin of a three-state output starts no path, because the deck
    can't time an output that leaves or enters high impedance."""
    drivers(design, cells)
    fanout = {}
    for instance in design.instances:
        cell = cells[instance.cell]
        for arc in cell.arcs:
            if arc.kind == catalogue.COMBINATIONAL:
                fanout.setdefault(instance.pins[arc.related], set()).add(
                    instance.pins[arc.output])
    found = []
    for start in design.inputs:
        reached, front = set(), [start]
        while front:
            net = front.pop()
            for nxt in fanout.get(net, ()):
                if nxt not in reached:
                    reached.add(nxt)
                    front.append(nxt)
        found += [(start, end) for end in design.outputs if end in reached]
    return found


def toggled(design, cells, start):
    """Levels of every net with all inputs low, and with start alone high."""
    low = levels(design, cells, {pin: 0 for pin in design.inputs})
    high = levels(design, cells, {pin: int(pin == start) for pin in design.inputs})
    return low, high


def switching(low, high):
    """Nets driven to one level in one state and to the other in the other."""
    return [net for net in low if net not in CONSTANTS and low[net] is not None
            and high[net] is not None and low[net] != high[net]]


def start_plans(design, cells, path_pairs):
    """For each input that starts a path: its outputs, the other inputs held
    low as in the deck, and every instance arc whose input stays still."""
    plans = []
    for start in sorted({a for a, _ in path_pairs}, key=design.inputs.index):
        low, high = toggled(design, cells, start)
        moving = set(switching(low, high))
        ends = [b for a, b in path_pairs if a == start]
        still = [end for end in ends if end not in moving]
        if still:
            raise PathError(f"{start} to {still[0]} does not switch {still[0]} with the other "
                            "inputs low; tie its side inputs so that it does")
        held = []
        for instance in design.instances:
            cell = cells[instance.cell]
            for related, output in sorted({(arc.related, arc.output) for arc in cell.arcs}):
                if instance.pins[related] not in moving:
                    held.append((instance.name, related, output))
        plans.append({"start": start, "ends": ends,
                      "holds": [pin for pin in design.inputs if pin != start],
                      "held_arcs": held})
    return plans


# transistor-level runs
class PathBench:
    """The macro's netlist of cell subcircuits, loaded once into libngspice."""

    def __init__(self, design, cells, netlists, corner, header, models, load, workdir):
        self.design = design
        self.cells = cells
        self.corner = corner
        self.header = header
        self.vdd = corner.vdd
        drivers(design, cells)
        files = {os.path.abspath(netlists[i.cell]) for i in design.instances}
        includes = "\n".join(f'.include "{path}"' for path in sorted(files))
        sources = "\n".join(f"v_{pin} {net_name(pin)} 0 pwl(0 0 1 0)" for pin in design.inputs)
        instances = "\n".join(instance_line(i, cells[i.cell]) for i in design.instances)
        loads = "\n".join(f"c_{pin} {net_name(pin)} 0 {load:.6e}" for pin in design.outputs)
        self.deck = render("path.sp", design=design.name, corner=corner.name,
                           models=kit.model_section(models, corner.process),
                           process=corner.process, temp=f"{corner.temp:g}", includes=includes,
                           vdd=f"{self.vdd:g}", sources=sources, instances=instances,
                           loads=loads)
        self.session = Session(workdir, label=f"{design.name}/{corner.name}")
        with open(os.path.join(self.session.workdir, "paths.sp"), "w") as handle:
            handle.write(self.deck)
        self.session.load(self.deck)
        self.measured = 0
        self.last_step = None

    def set_pwl(self, pin, points):
        pairs_text = " ".join(f"{t:.10e} {v:.6g}" for t, v in points)
        self.session.command(f"alter @v_{pin}[pwl] = [ {pairs_text} ]")

    def edge(self, slew, rising):
        points = self.header.ramp(slew)
        return [(t, self.vdd * (share if rising else 1.0 - share)) for t, share in points]

    def threshold(self, kind, rising):
        edge = "rise" if rising else "fall"
        return self.header.pct(f"{kind}_threshold_pct_{edge}") * self.vdd

    def measure(self, spec, where):
        self.measured += 1
        return self.session.measure(f"m{self.measured}", spec, where)

    def transient(self, pin, slew, step, half):
        """Rise then fall on one input, the others low. Returns None when a net
        has not settled at the end of a half window, else the crossings and
        transitions of every net that switches."""
        where = f"{self.design.name} at {self.corner.name}, {pin}, slew {slew * 1e12:.4g} ps"
        low, high = toggled(self.design, self.cells, pin)
        for other in self.design.inputs:
            if other != pin:
                self.set_pwl(other, [(0.0, 0.0), (1.0, 0.0)])
        rise = self.edge(slew, True)
        length = rise[-1][0]
        t_rise = START
        t_fall = t_rise + length + half
        t_end = t_fall + length + half
        wave = [(0.0, 0.0)] + [(t_rise + t, v) for t, v in rise] + \
            [(t_fall + t, v) for t, v in self.edge(slew, False)]
        self.set_pwl(pin, wave)
        self.last_step = self.session.tran(step, t_end, where)

        # every net at its logic level before each edge
        for at, state in ((t_fall, high), (t_end, low)):
            for net, level in state.items():
                if net in CONSTANTS or level is None:
                    continue
                value = self.session.measure("level", f"find v({net_name(net)}) at={at - 1e-13:.10e}",
                                             where)
                if not settled(value, self.vdd * level, self.vdd):
                    self.session.destroy_plots()
                    return None

        result = {}
        for start, input_rising in ((t_rise, True), (t_fall, False)):
            edges = {}
            for net in switching(low, high):
                rising = input_rising == bool(high[net])
                edge = "rise" if rising else "fall"
                times = {}
                for kind in ("input", "output"):
                    value = self.threshold(kind, rising)
                    times[kind] = self.measure(
                        f"when v({net_name(net)})={value:.6g} {edge}=1 td={start:.10e}", where)
                lower = self.header.pct(f"slew_lower_threshold_pct_{edge}") * self.vdd
                upper = self.header.pct(f"slew_upper_threshold_pct_{edge}") * self.vdd
                first, second = (lower, upper) if rising else (upper, lower)
                transition = self.measure(
                    f"trig v({net_name(net)}) val={first:.6g} {edge}=1 td={start:.10e} "
                    f"targ v({net_name(net)}) val={second:.6g} {edge}=1 td={start:.10e}", where)
                edges[net] = {"rising": rising, "input": times["input"],
                              "output": times["output"],
                              "transition": transition / self.header.derate}
            result["rise" if input_rising else "fall"] = edges
        self.session.destroy_plots()
        return result

    def run(self, pin, slew):
        """One input at one slew, with the window and step rules and a half-step rerun."""
        where = f"{self.design.name} at {self.corner.name}, {pin}, slew {slew * 1e12:.4g} ps"
        length = self.header.ramp(slew)[-1][0]
        step_at, window_at = step_rung(slew / 10), window_rung(SETTLE_RAMPS * length)
        windows = 0
        for _ in range(RUN_TRIES):
            step, half = ladder(step_at, window_at)
            result = self.transient(pin, slew, step, half)
            if result is None:
                windows += 1
                if windows > WINDOW_TRIES:
                    raise SpiceError(f"{where}: a net did not settle within 1% of its rail "
                                     f"after {WINDOW_TRIES} doublings of the window")
                window_at += 2
                continue
            fastest = min(edge["transition"] for edges in result.values()
                          for edge in edges.values())
            if fastest <= 0:
                raise SpiceError(f"{where}: a transition of {fastest} s is not positive")
            called = step_rung(min(slew, fastest) / 10)
            if called >= step_at:
                break
            step_at = called
        else:
            raise SpiceError(f"{where}: step and window did not settle after {RUN_TRIES} runs")

        step = self.last_step
        halved = self.transient(pin, slew, step / 2, half)
        if halved is None:
            raise SpiceError(f"{where}: the half-step rerun did not settle")
        moves = step_moves(result, halved, pin)
        worst = max(moves.values())
        if worst > HALF_STEP_PCT:
            raise SpiceError(f"{where}: half-step rerun moved a delay by {worst:.3f}%, "
                             f"over {HALF_STEP_PCT}%")
        return {"edges": result, "step": step, "half": half, "half_step_pct": worst}


def step_moves(full, half, pin):
    """Percent move of every net's delay from the input, against the larger of
    the delay and the net's transition."""
    moves = {}
    for input_edge, edges in full.items():
        origin = edges[pin]["input"]
        origin_half = half[input_edge][pin]["input"]
        for net, edge in edges.items():
            if net == pin:
                continue
            other = half[input_edge].get(net)
            if other is None:
                raise SpiceError(f"half-step rerun lost the {input_edge} edge of {net}")
            delay = edge["output"] - origin
            moved = abs(delay - (other["output"] - origin_half))
            moves[(input_edge, net)] = 100 * moved / max(abs(delay), edge["transition"])
    return moves


def simulate(job):
    """Worker: every input of the design at every slew, in one session."""
    design, cells, netlists, corner_name, header_path, load, slews, workdir = job
    corner = kit.corner(corner_name)
    header = kit.read_header(corner, path=header_path)
    bench = PathBench(design, cells, netlists, corner, header, kit.model_path(), load, workdir)
    runs = {}
    for slew in slews:
        for pin in design.inputs:
            runs[(pin, slew)] = bench.run(pin, slew)
            print(f"paths: {pin} at {slew * 1e12:g} ps simulated, half-step move "
                  f"{runs[(pin, slew)]['half_step_pct']:.3f}%", flush=True)
    for text in bench.session.finer_runs:
        print(f"paths: {text}: ngspice stopped with 'Timestep too small', run again at a "
              "finer step", flush=True)
    return runs


def simulate_in_worker(job):
    """libngspice keeps global state, so the session lives in a spawned process."""
    context = multiprocessing.get_context("spawn")
    with context.Pool(processes=1, maxtasksperchild=1) as pool:
        return pool.apply(simulate, (job,))


def spice_paths(design, runs):
    """Path and stage delays from the runs: {(input, output, edge, slew): record}."""
    found = {}
    for (pin, slew), run in runs.items():
        for input_edge, edges in run["edges"].items():
            origin = edges[pin]["input"]
            for output in design.outputs:
                if output in edges:
                    found[(pin, output, input_edge, slew)] = {
                        "delay": edges[output]["output"] - origin, "edges": edges}
    return found


def spice_stage(edges, from_net, to_net):
    if from_net not in edges or to_net not in edges:
        return None
    return edges[to_net]["output"] - edges[from_net]["input"]


# static timing
def sta_script(library, netlist, design, transition, load, header, plans, out):
    """The run script for one transition, which sources designs/io_macro.tcl."""
    starts = []
    for plan in plans:
        held = " ".join(f"{{{' '.join(arc)}}}" for arc in plan["held_arcs"])
        starts.append(f"    {{{plan['start']} {{{' '.join(plan['ends'])}}} "
                      f"{{{' '.join(plan['holds'])}}} {{{held}}}}}")
    lines = [f"set library {{{os.path.abspath(library)}}}",
             f"set netlist {{{os.path.abspath(netlist)}}}",
             f"set design {design.name}",
             f"set transition {transition / header.time_scale:.6g}",
             f"set load {load / header.cap_scale:.6g}",
             "set starts {", *starts, "}",
             f"source {{{STA_SCRIPT}}}"]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return out


def run_sta(script):
    tool = shutil.which("sta")
    if not tool:
        raise PathError("OpenSTA (sta) is not on PATH")
    try:
        done = subprocess.run([tool, "-no_init", "-no_splash", "-exit", script],
                              capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta did not finish {script} within {STA_TIMEOUT} s") from None
    if done.returncode != 0:
        raise PathError(f"sta exited {done.returncode} on {script}: "
                        + (done.stderr or done.stdout)[-400:])
    return done.stdout + done.stderr


def parse_sta(text, expected):
    """{(input, output, edge): {"delay", "stages"}} from the script's report.
    Every expected path must be there exactly once, and any other line,
    warning or error fails."""
    blocks, current, ended = {}, None, False
    for line in text.splitlines():
        marker = re.fullmatch(r"otdrift-path (\w+) (\w+) (rise|fall)", line.strip())
        if marker:
            current = marker.groups()
            if current in blocks:
                raise PathError(f"STA report has {' '.join(current)} twice")
            blocks[current] = []
        elif line.strip() == "otdrift-end":
            ended = True
            current = None
        elif re.match(r"\s*(warning|error)", line, re.I):
            raise PathError(f"STA report: {line.strip()}")
        elif current is not None:
            blocks[current].append(line)
        elif line.strip():
            raise PathError(f"STA report has a line outside any path: {line.strip()[:80]}")
    if not ended:
        raise PathError("STA report ends before otdrift-end")
    paths = {}
    for key in expected:
        if key not in blocks:
            raise PathError(f"STA report has no path {' '.join(key)}")
        try:
            checks = json.loads("\n".join(blocks[key]))["checks"]
        except (ValueError, KeyError, TypeError):
            raise PathError(f"STA report of {' '.join(key)} is not its JSON") from None
        if len(checks) != 1:
            raise PathError(f"STA report of {' '.join(key)} holds {len(checks)} paths, not one")
        check = checks[0]
        if not isinstance(check, dict):
            raise PathError(f"STA report of {' '.join(key)} is not its JSON")
        ends = (check.get("startpoint"), check.get("endpoint"))
        if ends != key[:2]:
            raise PathError(f"STA report of {' '.join(key)} times {ends[0]} to {ends[1]}")
        try:
            points = check["source_path"]
            stages = []
            for before, after in zip(points, points[1:]):
                if before["instance"] and before["instance"] == after["instance"]:
                    stages.append({"instance": before["instance"], "from": before["net"],
                                   "to": after["net"],
                                   "delay": float(after["arrival"]) - float(before["arrival"])})
            delay = float(points[-1]["arrival"]) - float(points[0]["arrival"])
        except (KeyError, TypeError, ValueError, IndexError):
            raise PathError(f"STA report of {' '.join(key)} lacks a field") from None
        if not stages:
            raise PathError(f"STA report of {' '.join(key)} passes through no cell")
        paths[key] = {"delay": delay, "stages": stages}
    extra = set(blocks) - set(expected)
    if extra:
        raise PathError(f"STA report has paths that were not asked for: {sorted(extra)}")
    return paths


# comparison
def error_pct(sta, spice):
    if spice <= 0:
        raise PathError(f"an ngspice path delay of {spice * 1e12:.3g} ps can't be judged")
    return 100 * (sta - spice) / spice


def compare(sta, spice):
    """Rows of every path, edge and transition, and the worst path error.
    A path on one side only fails."""
    missing = sorted(set(sta) ^ set(spice))
    if missing:
        side = ["ngspice" if key in sta else "STA" for key in missing]
        raise PathError("paths missing: " + ", ".join(
            f"{' '.join(str(k) for k in key[:3])} at {key[3] * 1e12:g} ps from {where}"
            for key, where in zip(missing, side)))
    rows = []
    for key in sorted(sta, key=lambda k: (k[3], k[0], k[1], k[2])):
        timed, simulated = sta[key], spice[key]
        stages = []
        for stage in timed["stages"]:
            measured = spice_stage(simulated["edges"], stage["from"], stage["to"])
            if measured is None:
                raise PathError(f"ngspice has no edge of {stage['from']} or {stage['to']} "
                                f"on {' '.join(str(k) for k in key[:3])}")
            stages.append({"instance": stage["instance"], "sta": stage["delay"],
                           "spice": measured, "error_pct": error_pct(stage["delay"], measured)
                           if measured > 0 else None})
        rows.append({"input": key[0], "output": key[1], "edge": key[2], "slew": key[3],
                     "sta": timed["delay"], "spice": simulated["delay"],
                     "error_pct": error_pct(timed["delay"], simulated["delay"]),
                     "stages": stages})
    if not rows:
        raise PathError("no path to compare")
    worst = max(rows, key=lambda row: (abs(row["error_pct"]), row["input"], row["output"],
                                       row["edge"], row["slew"]))
    return rows, worst


def table(rows, worst, limit=PATH_LIMIT_PCT):
    lines = ["| path | input edge | transition | STA | ngspice | error | worst stage |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        judged = [s for s in row["stages"] if s["error_pct"] is not None]
        stage = max(judged, key=lambda s: abs(s["error_pct"])) if judged else None
        stage_text = (f"{stage['instance']} {stage['error_pct']:+.1f}% "
                      f"({stage['sta'] * 1e12:.1f} against {stage['spice'] * 1e12:.1f} ps)"
                      if stage else "none judged")
        lines.append(f"| {row['input']} to {row['output']} | {row['edge']} | "
                     f"{row['slew'] * 1e12:g} ps | {row['sta'] * 1e12:.2f} ps | "
                     f"{row['spice'] * 1e12:.2f} ps | {row['error_pct']:+.2f}% | {stage_text} |")
    verdict = "pass" if abs(worst["error_pct"]) <= limit else "FAIL"
    lines.append("")
    lines.append(f"Worst path error {worst['error_pct']:+.2f}% ({worst['input']} to "
                 f"{worst['output']}, {worst['edge']}, {worst['slew'] * 1e12:g} ps) against "
                 f"a limit of {limit:g}%: {verdict}")
    return "\n".join(lines), verdict == "pass"


def check(build, corner, transitions=TRANSITIONS, load=LOAD, design_path=DESIGN):
    """Time every path of the macro with OpenSTA and ngspice and compare them."""
    header = kit.read_header(corner)
    library = library_path(build, corner)
    if not os.path.isfile(library):
        raise PathError(f"{library} not found; run otdrift build first")
    design = read_verilog(design_path)
    names = sorted({i.cell for i in design.instances})
    cells = {name: catalogue.cell(name) for name in names}
    netlists = {}
    for name in names:
        netlists[name] = os.path.join(build, corner.name, f"{name}.sp")
        if not os.path.isfile(netlists[name]):
            raise PathError(f"{netlists[name]} not found; run otdrift build first")
    path_pairs = pairs(design, cells)
    if not path_pairs:
        raise PathError(f"{design_path}: no path from an input to an output")
    plans = start_plans(design, cells, path_pairs)
    for instance in design.instances:
        for arc in cells[instance.cell].arcs:
            if arc.kind == catalogue.ENABLE:
                print(f"paths: {instance.name} {arc.related} to {arc.output} is a three-state "
                      "enable, which the deck can't time", flush=True)
    workdir = os.path.join(build, "paths", corner.name)
    os.makedirs(workdir, exist_ok=True)

    # static timing at each transition
    sta = {}
    expected = [(a, b, edge) for a, b in path_pairs for edge in ("rise", "fall")]
    for transition in transitions:
        script = sta_script(library, design_path, design, transition, load, header, plans,
                            os.path.join(workdir, f"sta_{transition * 1e12:g}ps.tcl"))
        report = run_sta(script)
        with open(script[:-4] + ".txt", "w") as handle:
            handle.write(report)
        for key, value in parse_sta(report, expected).items():
            sta[key + (transition,)] = value
        print(f"paths: STA at {transition * 1e12:g} ps done", flush=True)

    # transistor level at the same transitions
    runs = simulate_in_worker((design, cells, netlists, corner.name, header.source, load,
                               list(transitions), os.path.join(workdir, "run")))
    spice = spice_paths(design, runs)
    return compare(sta, spice)
