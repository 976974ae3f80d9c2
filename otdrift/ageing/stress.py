"""pFET thresholds and stress duty"""
import itertools
import math
import os
import re
import time
from dataclasses import dataclass, field

from .. import kit
from ..spice import Session, SpiceError
from .model import AgeingError, mean_shift

MOSFET_MODEL = re.compile(r"sky130_fd_pr__[np]fet", re.I)
PFET_MODEL = re.compile(r"sky130_fd_pr__pfet", re.I)
SINGLE_DEVICE = ("nf", "m", "mult")
# m is a count of equal devices in parallel, each with the threshold of one;
# nf and mult reshape or rescale the device, which the threshold rule can't take
PARALLEL = "m"
GROUND = ("0", "gnd")
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# A node within this share of the supply from a rail sits at that rail.
RAIL_SHARE = 0.1

# A latch's storage node is held by a source through this resistance while the
# latch is closed, since a closed latch has two operating points; the source
# may carry no more than FORCE_SHARE of what it draws against the open latch.
FORCE_OHMS = 1.0
FORCE_OFF_OHMS = 1e15
FORCE_SHARE = 0.01

# The threshold loop must land its current within this share of the target.
TARGET_SHARE = 1e-3
LOOP_GAIN = 1e12


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: dict
    w_um: float
    l_um: float

    @property
    def size(self):
        """The model and geometry that set the device's threshold."""
        geometry = tuple(sorted((key.lower(), _plain(value))
                                for key, value in self.parameters.items()
                                if key.lower() not in SINGLE_DEVICE))
        return (self.model.lower(), geometry)

    @property
    def fingers(self):
        """How many equal devices the line places in parallel."""
        return next((int(float(value)) for key, value in self.parameters.items()
                     if key.lower() == PARALLEL), 1)

    @property
    def single(self):
        """The parameters of one of its parallel devices, which the threshold
        deck places."""
        return {key: value for key, value in self.parameters.items()
                if key.lower() != PARALLEL}


@dataclass
class DeviceStress:
    cell: str
    device: str
    model: str
    w_um: float
    l_um: float
    gate: str
    vth0_v: float
    duty: float
    overdrive_v: float
    shift_v: float
    fingers: int = 1


@dataclass
class Levels:
    """What the stress session measured: each pFET's threshold and the node
    levels of every cell at every input vector."""
    temperature_c: float
    supply_v: float
    devices: dict = field(default_factory=dict)      # cell -> [Device]
    vth0: dict = field(default_factory=dict)         # cell -> {device: volts}
    points: dict = field(default_factory=dict)       # cell -> [({pin: 0 or 1}, {node: volts})]
    stores: dict = field(default_factory=dict)       # cell -> (output, data pin) of a latch


def _plain(value):
    try:
        return float(value)
    except ValueError:
        return value.lower()


# netlist lines
def code_words(line):
    """The words of a line without its comment, with name=value pairs closed up."""
    code = re.split(r";|\s\$", line)[0].strip()
    return re.sub(r"\s*=\s*", "=", code).split()


def is_code(line):
    return not line.lstrip().startswith("*") and bool(code_words(line))


def logical_lines(text, where="netlist"):
    """[number, line] for every line, with '+' continuations joined onto the
    last line that holds code. Comment and blank lines stay as they are."""
    lines = []
    last_code = None
    for number, raw in enumerate(text.splitlines(), 1):
        if is_code(raw) and raw.lstrip().startswith("+"):
            if last_code is None:
                raise AgeingError(f"{where}:{number}: a continuation line with nothing before "
                                  "it")
            joined = " ".join(code_words(last_code[1]) + code_words(raw.lstrip()[1:]))
            last_code[1] = joined
            continue
        entry = [number, raw]
        lines.append(entry)
        if is_code(raw):
            last_code = entry
    return lines


def split_element(words):
    """Positional words and name=value parameters of an element line."""
    first = next((k for k, word in enumerate(words) if "=" in word), len(words))
    parameters = {}
    for word in words[first:]:
        key, value = word.split("=", 1)
        parameters[key] = value
    return words[1:first], parameters


def mosfet(words):
    """(nodes, model, parameters) of a sky130_fd_pr MOSFET line, else None."""
    if not words or words[0][0].lower() not in "xm":
        return None
    positional, parameters = split_element(words)
    if not positional or not MOSFET_MODEL.match(positional[-1]):
        return None
    return positional[:-1], positional[-1], parameters


def _size(where, name, parameters, key):
    value = next((v for k, v in parameters.items() if k.lower() == key), None)
    if value is None:
        raise AgeingError(f"{where}: {name} has no {key}")
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not math.isfinite(number) or number <= 0:
        raise AgeingError(f"{where}: {name} has {key}={value}, which is not a positive "
                          "number of microns")
    return number


def pfets(cell):
    """The cell's pFETs in netlist order."""
    found = []
    for number, line in logical_lines(cell.netlist_text(), cell.netlist):
        words = code_words(line) if is_code(line) else []
        parsed = mosfet(words)
        if not parsed or not PFET_MODEL.match(parsed[1]):
            continue
        nodes, model, parameters = parsed
        where = f"{cell.netlist}:{number}"
        name = words[0]
        if len(nodes) != 4:
            raise AgeingError(f"{where}: {name} has {len(nodes)} nodes; a MOSFET has drain, "
                              "gate, source and body")

        # the threshold rule takes W/L of one device; m places equal ones in parallel
        for key, value in parameters.items():
            if key.lower() == PARALLEL:
                count = _plain(value)
                if not isinstance(count, float) or not math.isfinite(count) or count < 1 \
                        or count != int(count):
                    raise AgeingError(f"{where}: {name} has {key}={value}; m counts devices "
                                      "in parallel, a whole number from 1")
            elif key.lower() in SINGLE_DEVICE and _plain(value) != 1.0:
                raise AgeingError(f"{where}: {name} has {key}={value}; the threshold rule "
                                  "takes W/L of a single device, so nf and mult must be 1")

        found.append(Device(name, *nodes, model, parameters,
                            _size(where, name, parameters, "w"),
                            _size(where, name, parameters, "l")))
    return found


# stress deck
def _input_net(index, pin):
    return f"c{index}_{pin.lower()}"


def _node_vector(index, cell, node):
    """Vector name of a node of cell instance xc<index>, or None for ground.
    SPICE node names are case-blind, so ports are matched without case."""
    if node.lower() in GROUND:
        return None
    ports = {pin.lower(): pin for pin in cell.ports}
    pin = ports.get(node.lower())
    if pin in SUPPLY_NODES:
        supply = SUPPLY_NODES[pin]
        return None if supply == "0" else supply
    if pin:
        return _input_net(index, pin)
    return f"xc{index}.{node.lower()}"


def _deck(cells, texts, sizes, profile, models_path, process, model):
    lines = [f"* otdrift stress: {len(cells)} cells and {len(sizes)} pFET sizes at "
             f"{profile.stress_temperature_c:g} C",
             kit.model_section(models_path, process),
             f".temp {profile.stress_temperature_c:.10g}",
             f"vvpwr vpwr 0 {profile.stress_supply_v:.10g}"]

    # add one threshold loop per size
    for index, (device, target) in enumerate(sizes, 1):
        geometry = " ".join(f"{key}={value}" for key, value in device.single.items())
        lines += [f"* threshold of {device.model} {geometry}",
                  f"vt{index}_d t{index}_d 0 {-model.threshold_vds_v:.10g}",
                  f"et{index} t{index}_g 0 vol='{LOOP_GAIN:g}*(i(vt{index}_d) - {target:.10e})'",
                  f"xt{index} t{index}_d t{index}_g 0 0 {device.model} {geometry}"]

    # add one instance of every cell with its inputs low
    for index, (cell, text) in enumerate(zip(cells, texts), 1):
        ports = " ".join(SUPPLY_NODES.get(pin, _input_net(index, pin)) for pin in cell.ports)
        lines += [text.rstrip("\n"), f"xc{index} {ports} {cell.name}"]
        lines += [f"vc{index}_{pin.lower()} {_input_net(index, pin)} 0 dc 0"
                  for pin in cell.inputs]
        if cell.latch:
            lines += [f"vs{index} s{index} 0 dc 0",
                      f"rs{index} s{index} xc{index}.{cell.latch.node.lower()} "
                      f"{FORCE_OFF_OHMS:g}"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_loop(where, current, target):
    """Refuse a threshold whose loop missed its drain current."""
    if not abs(current - target) <= TARGET_SHARE * target:
        raise SpiceError(f"{where}: the threshold loop reached {current * 1e9:.6g} nA, not "
                         f"{target * 1e9:.6g} nA within {TARGET_SHARE * 100:g}%")


def measure(cells, model, profile, models_path, process, workdir, log=print):
    """Thresholds of every pFET size and node levels of every cell at every
    input vector, from one session and one model load."""
    names = [cell.name for cell in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise AgeingError(f"cells given more than once: {', '.join(repeated)}")
    started = time.time()
    supply = profile.stress_supply_v
    levels = Levels(profile.stress_temperature_c, supply)

    # read the pFETs and gather their sizes
    texts = [cell.netlist_text() for cell in cells]
    sizes = {}
    for cell in cells:
        levels.devices[cell.name] = pfets(cell)
        for device in levels.devices[cell.name]:
            sizes.setdefault(device.size, []).append((cell.name, device))
    loops = [(users[0][1], model.threshold_current_a * users[0][1].w_um / users[0][1].l_um)
             for users in sizes.values()]

    # load the deck once
    session = Session(workdir, label="stress")
    try:
        deck = _deck(cells, texts, loops, profile, models_path, process, model)
        with open(os.path.join(session.workdir, "stress.sp"), "w") as handle:
            handle.write(deck)
        session.load(deck)
        log(f"stress: {_count(len(cells), 'cell')} and {_count(len(loops), 'pFET size')} "
            f"loaded at {profile.stress_temperature_c:g} C in {time.time() - started:.1f} s")

        # find every threshold with one operating point
        session.op(f"thresholds at {profile.stress_temperature_c:g} C")
        for index, (users, (device, target)) in enumerate(zip(sizes.values(), loops), 1):
            where = (f"{device.model} w={device.w_um:g} l={device.l_um:g} "
                     f"({', '.join(f'{cell} {user.name}' for cell, user in users)})")
            check_loop(where, session.vector(f"i(vt{index}_d)")[0], target)
            vth0 = session.vector(f"t{index}_g")[0]
            for cell, user in users:
                levels.vth0.setdefault(cell, {})[user.name] = vth0
        session.destroy_plots()

        # read the nodes of every cell at every input vector
        for index, cell in enumerate(cells, 1):
            nodes = sorted({node for device in levels.devices[cell.name]
                            for node in (device.drain, device.gate, device.source)})
            levels.points[cell.name] = []
            stored = cell.stored_states()
            for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
                state = dict(zip(cell.inputs, vector))
                if any(state == held for held, _ in stored):
                    continue
                levels.points[cell.name].append(
                    (state, _levels(session, index, cell, nodes, state, supply)))
            if stored:
                levels.stores[cell.name] = (cell.latch.output, cell.latch.data)
                fights = _fights(session, index, cell, supply)
            for held, level in stored:
                state = {**held, cell.latch.output: level}
                volts = _levels(session, index, cell, nodes, held, supply, level)
                current = session.vector(f"i(vs{index})")[0]
                if abs(current) > FORCE_SHARE * fights[level]:
                    raise SpiceError(
                        f"{cell.name} at {_vector_text(state)}: the source that holds "
                        f"{cell.latch.node} carries {current * 1e9:.4g} nA, more than "
                        f"{FORCE_SHARE:.0%} of the {fights[level] * 1e9:.4g} nA that it draws "
                        "against the open latch, so the closed latch does not hold that level")
                levels.points[cell.name].append((state, volts))
                session.destroy_plots()
            if stored:
                session.command(f"alter rs{index} {FORCE_OFF_OHMS:g}")
            vectors = len(levels.points[cell.name]) - len(stored)
            log(f"stress: {cell.name} levels at {vectors} input vectors"
                + (f" and {len(stored)} held levels" if stored else ""))
    finally:
        session.close()
    log(f"stress: done in {time.time() - started:.1f} s")
    return levels


def _levels(session, index, cell, nodes, state, supply, stored=None):
    """Node levels at one input vector, with a latch's storage node held at
    stored where that is given and left free otherwise."""
    for pin, level in state.items():
        session.command(f"alter vc{index}_{pin.lower()} dc = {level * supply:.10g}")
    if cell.latch:
        held = stored is not None
        session.command(f"alter vs{index} dc = {(stored or 0) * supply:.10g}")
        session.command(f"alter rs{index} {FORCE_OHMS if held else FORCE_OFF_OHMS:g}")
    where = f"{cell.name} at {_vector_text(state)}" + \
        (f" holding {cell.latch.output}={stored}" if stored is not None else "")
    session.op(where)
    volts = {}
    for node in nodes:
        name = _node_vector(index, cell, node)
        volts[node] = 0.0 if name is None else session.vector(name)[0]
    if stored is None:
        session.destroy_plots()
    return volts


def _fights(session, index, cell, supply):
    """The current that the storage node's source draws at each level while
    the open latch drives the other level."""
    found = {}
    for level in (0, 1):
        state = {cell.latch.data: 1 - level, cell.latch.enable: 1}
        _levels(session, index, cell, [], state, supply, level)
        found[level] = abs(session.vector(f"i(vs{index})")[0])
        session.destroy_plots()
    return found


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _vector_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items()) or "no inputs"


# duty and shift
def _rail(level, supply):
    if abs(level) <= RAIL_SHARE * supply:
        return 0
    if abs(level - supply) <= RAIL_SHARE * supply:
        return 1
    return None


def stresses(levels, model, profile):
    """Duty, overdrive and mean shift of every pFET from measured levels."""
    if (levels.temperature_c, levels.supply_v) != (profile.stress_temperature_c,
                                                   profile.stress_supply_v):
        raise AgeingError(f"{profile.path or 'profile'}: the levels were measured at "
                          f"{levels.temperature_c:g} C and {levels.supply_v:g} V, the profile "
                          f"stresses at {profile.stress_temperature_c:g} C and "
                          f"{profile.stress_supply_v:g} V")
    if profile.stress_temperature_c != model.temperature_c:
        raise AgeingError(f"{profile.path or 'profile'}: stress_temperature_c = "
                          f"{profile.stress_temperature_c!r} differs from the calibration "
                          f"temperature of {model.temperature_c:g} C in {model.path}")
    supply = levels.supply_v
    results = {}
    for cell, devices in levels.devices.items():
        results[cell] = []
        for device in devices:
            duty = 0.0
            for state, volts in levels.points[cell]:
                gate = _rail(volts[device.gate], supply)
                if gate is None:
                    raise AgeingError(
                        f"{cell}: the gate node {device.gate} of {device.name} sits at "
                        f"{volts[device.gate]:.6g} V with {_vector_text(state)}, at neither "
                        f"rail (a rail takes {RAIL_SHARE * supply:.3g} V either side of 0 or "
                        f"{supply:g} V)")
                channel = (_rail(volts[device.source], supply) == 1
                           or _rail(volts[device.drain], supply) == 1)
                if gate == 0 and channel:
                    chance = 1.0
                    output, data = levels.stores.get(cell, (None, None))
                    for pin, level in state.items():
                        # a latch holds D's level, so it is high as often as D
                        high = profile.probability(cell, data if pin == output else pin)
                        chance *= high if level else 1 - high
                    duty += chance
            vth0 = levels.vth0[cell][device.name]
            results[cell].append(DeviceStress(
                cell, device.name, device.model, device.w_um, device.l_um, device.gate,
                vth0, duty, supply - abs(vth0), mean_shift(model, profile, vth0, duty),
                device.fingers))
    return results


def analyse(cells, model, profile, models_path, process, workdir, log=print):
    """Threshold, stress duty and mean shift of every pFET of the cells."""
    levels = measure(cells, model, profile, models_path, process, workdir, log)
    return stresses(levels, model, profile)


def report_text(results, model, profile):
    """A short Markdown report of every pFET's stress."""
    name = f"The profile {os.path.basename(profile.path)}" if profile.path else "The profile"
    lines = ["# NBTI stress of the pFETs", "",
             f"{name} stresses for {profile.lifetime_years:g} years at "
             f"{profile.stress_temperature_c:g} C and {profile.stress_supply_v:g} V, with "
             f"every input high with probability {profile.signal_probability:g} unless the "
             "profile names the pin."]
    for cell, rows in results.items():
        lines += ["", f"## {cell}", "",
                  f"| Device | W (um) | L (um) | Gate | Vth0 at "
                  f"{profile.stress_temperature_c:g} C (V) | Duty | Overdrive (V) | "
                  "Shift (mV) | Fingers |",
                  "| --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: |"]
        for row in rows:
            lines.append(f"| {row.device} | {row.w_um:g} | {row.l_um:g} | {row.gate} | "
                         f"{row.vth0_v:.5f} | {row.duty:.4g} | {row.overdrive_v:.5f} | "
                         f"{row.shift_v * 1e3:.2f} | {row.fingers} |")
    return "\n".join(lines) + "\n"


def pull_up_gates(cell, output, supply="VPWR"):
    """Gate nets of the pFETs whose channels join the output to the supply,
    directly or through other such pFETs: an input among them drives the
    output's rising edge itself, in one stage."""
    devices = pfets(cell)
    reached, network = {output}, set()
    grown = True
    while grown:
        grown = False
        for device in devices:
            ends = {device.drain, device.source}
            if device.name in network or not ends & reached:
                continue
            network.add(device.name)
            grown = True
            reached |= ends - {supply}
    return {device.gate for device in devices if device.name in network}
