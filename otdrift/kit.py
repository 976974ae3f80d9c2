"""Kit paths, corners and the hd Liberty header"""
import math
import os
import re
from dataclasses import dataclass, field

KITS = {
    "sky130hd": {
        "pdk": "sky130A",
        "models": "libs.tech/combined/sky130.lib.spice",
        "liberty": "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{kit_corner}.lib",
        "site_um": (0.46, 2.72),
    },
}

# Liberty header attributes that the characteriser needs, each read from the kit
UNITS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit",
)
NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
    "nom_process", "nom_voltage", "nom_temperature",
)
REQUIRED = UNITS + ("capacitive_load_unit",) + NUMBERS


class KitError(ValueError):
    """The kit, corner or Liberty header can't serve the build."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    aged: bool = False

    @property
    def kit_corner(self):
        """The kit's Liberty of the same process, voltage and temperature."""
        temp = f"n{abs(int(self.temp)):02d}C" if self.temp < 0 else f"{int(self.temp):03d}C"
        return f"{self.process}_{temp}_{self.vdd:.2f}".replace(".", "v")

    @property
    def library(self):
        state = "aged10y" if self.aged else "fresh"
        base = self.name.removeprefix(AGED_PREFIX)
        return f"otdrift_{state}_{base}"


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0),
    "aged10y_tt_025C_1v80": Corner("aged10y_tt_025C_1v80", "tt", 1.8, 25.0, aged=True),
}


AGED_PREFIX = "aged10y_"


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner '{name}'; known: {', '.join(CORNERS)}") from None


def pair(corner_obj):
    """The fresh corner and its aged twin, which are built together because
    their tables share one grid."""
    fresh_name = corner_obj.name.removeprefix(AGED_PREFIX)
    return corner(fresh_name), corner(AGED_PREFIX + fresh_name)


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit '{name}'; known: {', '.join(KITS)}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return root


def model_path(kit_name="sky130hd"):
    entry = kit(kit_name)
    path = os.path.join(pdk_root(), entry["pdk"], entry["models"])
    if not os.path.isfile(path):
        raise KitError(f"kit models not found: {path}")
    return path


# includes of a library section that hold devices no cell uses: the legacy
# discrete models (RF, vpp caps, SONOS and SRAM) and the rescap tables
LEGACY_INCLUDES = ("corners/", "rescap/")


def model_section(path, process):
    """The kit's model library section of a process as deck lines, with each
    include made absolute and the legacy discrete models left out. The cells
    use the continuous FET models alone, and a load of dlxtp_1 with the whole
    section took 6.85 s of ngspice's CPU time against 0.20 s without the
    legacy files. A section that is missing or holds no FET models stops the
    build with the file named."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise KitError(f"{path}: {err.strerror}") from None
    found = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$",
                      text, re.M | re.S)
    if not found:
        raise KitError(f"{path}: no library section '{process}'")
    folder = os.path.dirname(path)
    lines, fets = [f"* the section {process} of {path}, without its legacy discrete models"], False
    for line in found.group(1).splitlines():
        include = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if include:
            name = include.group(1)
            if name.startswith(LEGACY_INCLUDES):
                continue
            fets |= name.endswith("models_fet.spice")
            lines.append(f'.include "{os.path.join(folder, name)}"')
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    if not fets:
        raise KitError(f"{path}: the section '{process}' includes no FET models")
    return "\n".join(lines)


def liberty_path(corner_obj, kit_name="sky130hd"):
    entry = kit(kit_name)
    rel = entry["liberty"].format(kit_corner=corner_obj.kit_corner)
    return os.path.join(pdk_root(), entry["pdk"], rel)


@dataclass
class Header:
    """What the written Liberty takes over from the kit's header."""
    source: str
    attributes: dict
    capacitive_load_unit: tuple
    operating_conditions: dict
    driver_waveform: dict
    voltage_map: dict = field(default_factory=dict)

    def pct(self, name):
        return float(self.attributes[name]) / 100.0

    @property
    def time_scale(self):
        return unit_scale(self.attributes["time_unit"], "s")

    @property
    def cap_scale(self):
        value, unit = self.capacitive_load_unit
        return value * unit_scale("1" + unit, "f")

    @property
    def voltage_scale(self):
        return unit_scale(self.attributes["voltage_unit"], "V")

    @property
    def power_scale(self):
        return unit_scale(self.attributes["leakage_power_unit"], "W")

    @property
    def energy_scale(self):
        """Internal power tables are in capacitive_load_unit times voltage_unit squared."""
        return self.cap_scale * self.voltage_scale ** 2

    @property
    def max_transition(self):
        return float(self.attributes["default_max_transition"]) * self.time_scale

    @property
    def derate(self):
        return float(self.attributes["slew_derate_from_library"])

    def ramp(self, slew):
        """Input edge for a library slew in seconds: [(time, share of swing)]."""
        index_1 = [v * self.time_scale for v in self.driver_waveform["index_1"]]
        shares = self.driver_waveform["index_2"]
        rows = self.driver_waveform["values"]
        if not index_1[0] * (1 - 1e-9) <= slew <= index_1[-1] * (1 + 1e-9):
            raise KitError(f"slew {slew:.4g} s lies outside the driver waveform's "
                           f"index_1 ({index_1[0]:.4g} to {index_1[-1]:.4g} s)")
        k = max(0, min(len(index_1) - 2, _bracket(index_1, slew)))
        frac = (slew - index_1[k]) / (index_1[k + 1] - index_1[k])
        times = [(rows[k][j] + frac * (rows[k + 1][j] - rows[k][j])) * self.time_scale
                 for j in range(len(shares))]
        return list(zip(times, shares))


_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text, base):
    """'1ns' with base 's' gives 1e-9; raises on anything else."""
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text)
    if not match or not match.group(2).lower().endswith(base.lower()):
        raise KitError(f"unit '{text}' is not a multiple of {base}")
    prefix = match.group(2)[:-len(base)]
    if prefix not in _SCALES:
        raise KitError(f"unit '{text}' has an unknown prefix '{prefix}'")
    try:
        value = float(match.group(1))
    except ValueError:
        raise KitError(f"unit '{text}' has a garbled number") from None
    if not 0 < value < math.inf:
        raise KitError(f"unit '{text}' is not a positive number")
    return value * _SCALES[prefix]


def _bracket(axis, value):
    for k in range(len(axis) - 1):
        if value <= axis[k + 1]:
            return k
    return len(axis) - 2


def _numbers(text, what):
    try:
        return [float(v) for v in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise KitError(f"garbled numbers in {what}: {text[:80]!r}") from None


def read_header(corner_obj, kit_name="sky130hd", path=None):
    """Read the kit Liberty's library header of one corner."""
    kit(kit_name)
    path = path or liberty_path(corner_obj, kit_name)
    if not os.path.isfile(path):
        raise KitError(f"kit Liberty not found for corner {corner_obj.name}: {path}")
    head = []
    with open(path, errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            head.append(line)
    text = "".join(head)
    if not re.match(r"\s*library\s*\(", text):
        raise KitError(f"{path}: no library group at the top; not a Liberty file")
    if text.count("{") <= text.count("}"):
        raise KitError(f"{path}: library header is not an open group before the first cell")

    # simple attributes of the library group
    attributes = {}
    for match in re.finditer(r"^\s*([a-z_]+)\s*:\s*\"?([^\";]*)\"?\s*;", text, re.M):
        attributes.setdefault(match.group(1), match.group(2).strip())
    cap = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if cap:
        attributes["capacitive_load_unit"] = f"{cap.group(1)}{cap.group(2)}"
    missing = [name for name in REQUIRED if name not in attributes]
    if missing:
        raise KitError(f"{path}: header lacks {', '.join(sorted(set(missing)))}")
    for name in NUMBERS:
        try:
            value = float(attributes[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise KitError(f"{path}: {name} is not a number: {attributes[name]!r}")
        if "_pct_" in name and not 0 < value < 100:
            raise KitError(f"{path}: {name} of {value} lies outside 0 to 100")
        if name in ("slew_derate_from_library", "default_max_transition") and value <= 0:
            raise KitError(f"{path}: {name} of {value} is not positive")
    for edge in ("rise", "fall"):
        lower = float(attributes[f"slew_lower_threshold_pct_{edge}"])
        upper = float(attributes[f"slew_upper_threshold_pct_{edge}"])
        if lower >= upper:
            raise KitError(f"{path}: slew_lower_threshold_pct_{edge} ({lower}) is not below "
                           f"slew_upper_threshold_pct_{edge} ({upper})")

    # operating conditions of the corner
    oc = re.search(r"operating_conditions\s*\(\s*\"?([\w.]+)\"?\s*\)\s*\{([^}]*)\}", text)
    if not oc:
        raise KitError(f"{path}: header lacks operating_conditions")
    conditions = {"name": oc.group(1)}
    for key in ("voltage", "process", "temperature"):
        found = re.search(rf"\b{key}\s*:\s*([-0-9.eE+]+)\s*;", oc.group(2))
        if not found:
            raise KitError(f"{path}: operating_conditions lacks {key}")
        conditions[key] = float(found.group(1))
    if abs(conditions["voltage"] - corner_obj.vdd) > 1e-6 or \
            abs(conditions["temperature"] - corner_obj.temp) > 1e-6:
        raise KitError(f"{path}: operating_conditions {conditions} do not match corner "
                       f"{corner_obj.name} ({corner_obj.vdd} V, {corner_obj.temp} C)")

    # normalized driver waveform
    wave = re.search(r"normalized_driver_waveform\s*\(\s*\"?\w*\"?\s*\)\s*\{(.*?)\}", text, re.S)
    if not wave:
        raise KitError(f"{path}: header lacks normalized_driver_waveform")
    body = wave.group(1)
    parts = {}
    for key in ("index_1", "index_2", "values"):
        found = re.search(rf"{key}\s*\((.*?)\)\s*;", body, re.S)
        if not found:
            raise KitError(f"{path}: normalized_driver_waveform lacks {key}")
        parts[key] = found.group(1)
    index_1 = _numbers(parts["index_1"], "normalized_driver_waveform index_1")
    index_2 = _numbers(parts["index_2"], "normalized_driver_waveform index_2")
    flat = _numbers(parts["values"], "normalized_driver_waveform values")
    if len(flat) != len(index_1) * len(index_2) or len(index_1) < 2 or len(index_2) < 2:
        raise KitError(f"{path}: normalized_driver_waveform values do not fill "
                       f"{len(index_1)} by {len(index_2)}")
    rows = [flat[i * len(index_2):(i + 1) * len(index_2)] for i in range(len(index_1))]
    if index_2[0] != 0.0 or index_2[-1] != 1.0 or any(
            b <= a for row in rows for a, b in zip(row, row[1:])):
        raise KitError(f"{path}: normalized_driver_waveform is not a rising edge from 0 to 1")
    name = re.search(r"driver_waveform_name\s*:\s*\"?(\w+)\"?", body)
    driver = {"name": name.group(1) if name else "", "index_1": index_1,
              "index_2": index_2, "values": rows}

    voltage_map = {m.group(1): float(m.group(2)) for m in re.finditer(
        r"voltage_map\s*\(\s*\"?(\w+)\"?\s*,\s*([-0-9.eE+]+)\s*\)", text)}
    for pin in ("VPWR", "VGND", "VPB", "VNB"):
        if pin not in voltage_map:
            raise KitError(f"{path}: header lacks voltage_map for {pin}")

    header = Header(path, attributes, (float(cap.group(1)), cap.group(2).lower()),
                    conditions, driver, voltage_map)

    # every unit must parse before a run starts
    header.time_scale, header.voltage_scale, header.power_scale, header.cap_scale
    unit_scale(attributes["current_unit"], "A")
    unit_scale(attributes["pulling_resistance_unit"], "ohm")
    return header
