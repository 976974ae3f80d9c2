"""NBTI model and mission profile"""
import math
import numbers
import os
import re
import tomllib
from dataclasses import dataclass, field

from ..cells import ROOT

DEFAULT_MODEL = os.path.join(ROOT, "models", "bti.toml")
DEFAULT_PROFILE = os.path.join(ROOT, "profiles", "default.toml")

# parameter tables and their values
PARAMETERS = {
    "calibration": ("shift_mv", "lifetime_years", "temperature_c", "overdrive_v"),
    "time": ("exponent",),
    "overdrive": ("exponent",),
    "duty": ("half", "rule"),
    "threshold": ("current_per_square_na", "vds_mv"),
}
NOTES = ("source", "assumption")
DUTY_RULES = ("linear",)

# worked entry
WORKED_TEXTS = ("cell", "device", "model", "run")
WORKED_NUMBERS = ("w_um", "l_um", "vth0_v", "lifetime_years", "stress_supply_v", "duty",
                  "overdrive_v", "shift_mv")
WORKED_OVERDRIVE_LIMIT_V = 0.1e-3
WORKED_SHIFT_LIMIT_MV = 0.01

# mission profile
PROFILE_NUMBERS = ("lifetime_years", "stress_temperature_c", "stress_supply_v",
                   "signal_probability")
PINS = "pins"
PIN_KEY = re.compile(r"^(\w+/)?\w+$")

# A duty summed from probabilities can land a rounding step outside 0 to 1,
# so values within this margin are clamped instead of refused.
DUTY_ROUNDING = 1e-12


class AgeingError(ValueError):
    """A model file, mission profile or ageing input that Otdrift refuses."""


@dataclass(frozen=True)
class Worked:
    cell: str
    device: str
    model: str
    w_um: float
    l_um: float
    vth0_v: float
    run: str
    lifetime_years: float
    stress_supply_v: float
    duty: float
    overdrive_v: float
    shift_mv: float


@dataclass(frozen=True)
class Model:
    path: str
    calibration_shift_v: float
    calibration_lifetime_years: float
    temperature_c: float
    calibration_overdrive_v: float
    time_exponent: float
    overdrive_exponent: float
    duty_half: float
    duty_rule: str
    threshold_current_a: float     # per square, |ID| = current * W/L
    threshold_vds_v: float
    worked: Worked
    sources: dict                  # table -> {"source": text, "assumption": text}, as given


@dataclass
class Profile:
    lifetime_years: float
    stress_temperature_c: float
    stress_supply_v: float
    signal_probability: float
    pins: dict = field(default_factory=dict)     # "CELL/PIN" or "PIN" -> probability
    path: str = ""

    def probability(self, cell_name, pin):
        """Probability that the pin is high: its own entry for the cell, else
        the entry for the pin name, else the profile's default."""
        for key in (f"{cell_name}/{pin}", pin):
            if key in self.pins:
                return self.pins[key]
        return self.signal_probability


def _load(path, kind):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise AgeingError(f"{path}: {kind} file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise AgeingError(f"{path}: {kind} file is not valid TOML ({error})") from None
    except OSError as error:
        raise AgeingError(f"{path}: can't read the {kind} file ({error})") from None


def _keys(path, prefix, table, required, allowed):
    for key in table:
        if key not in allowed:
            raise AgeingError(f"{path}: unknown key {prefix}{key} = {table[key]!r} "
                              f"(known keys: {', '.join(prefix + k for k in allowed)})")
    for key in required:
        if key not in table:
            raise AgeingError(f"{path}: key {prefix}{key} is missing")


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) \
        and math.isfinite(value)


def _number(path, key, value):
    if not _finite(value):
        raise AgeingError(f"{path}: {key} = {value!r} is not a finite number")
    return float(value)


def _positive(path, key, value):
    value = _number(path, key, value)
    if value <= 0:
        raise AgeingError(f"{path}: {key} = {value!r} must be a positive number")
    return value


def _not_negative(path, key, value):
    value = _number(path, key, value)
    if value < 0:
        raise AgeingError(f"{path}: {key} = {value!r} must not be negative")
    return value


def _fraction(path, key, value):
    value = _number(path, key, value)
    if not 0 <= value <= 1:
        raise AgeingError(f"{path}: {key} = {value!r} is outside 0 to 1")
    return value


def _text(path, key, value):
    if not isinstance(value, str) or not value.strip():
        raise AgeingError(f"{path}: {key} = {value!r} must be a non-empty text")
    return value


def _table(path, data, name):
    table = data[name]
    if not isinstance(table, dict):
        raise AgeingError(f"{path}: {name} = {table!r} must be a table [{name}]")
    return table


def read_model(path=DEFAULT_MODEL):
    """The NBTI model file, every parameter with its source or assumption,
    checked against its own worked value."""
    data = _load(path, "model")
    names = tuple(PARAMETERS) + ("worked",)
    _keys(path, "", data, (), names)
    for name in names:
        if name not in data:
            raise AgeingError(f"{path}: table [{name}] is missing")

    # check every parameter table and its notes
    tables = {}
    sources = {}
    for name, values in PARAMETERS.items():
        table = _table(path, data, name)
        _keys(path, f"{name}.", table, values, values + NOTES)
        if not any(note in table for note in NOTES):
            raise AgeingError(f"{path}: [{name}] has neither {name}.source nor "
                              f"{name}.assumption, and every parameter needs one")
        sources[name] = {note: _text(path, f"{name}.{note}", table[note])
                         for note in NOTES if note in table}
        tables[name] = table

    # convert to volts, amperes and years
    calibration = tables["calibration"]
    shift_v = _positive(path, "calibration.shift_mv", calibration["shift_mv"]) * 1e-3
    lifetime = _positive(path, "calibration.lifetime_years", calibration["lifetime_years"])
    temperature = _number(path, "calibration.temperature_c", calibration["temperature_c"])
    overdrive = _positive(path, "calibration.overdrive_v", calibration["overdrive_v"])
    time_exponent = _positive(path, "time.exponent", tables["time"]["exponent"])
    overdrive_exponent = _positive(path, "overdrive.exponent", tables["overdrive"]["exponent"])
    half = _fraction(path, "duty.half", tables["duty"]["half"])
    rule = tables["duty"]["rule"]
    if rule not in DUTY_RULES:
        raise AgeingError(f"{path}: duty.rule = {rule!r} is not a known rule "
                          f"({', '.join(DUTY_RULES)})")
    threshold = tables["threshold"]
    current = _positive(path, "threshold.current_per_square_na",
                        threshold["current_per_square_na"]) * 1e-9
    vds = _positive(path, "threshold.vds_mv", threshold["vds_mv"]) * 1e-3

    # read the worked entry
    entry = _table(path, data, "worked")
    _keys(path, "worked.", entry, WORKED_TEXTS + WORKED_NUMBERS, WORKED_TEXTS + WORKED_NUMBERS)
    texts = {key: _text(path, f"worked.{key}", entry[key]) for key in WORKED_TEXTS}
    worked = Worked(
        w_um=_positive(path, "worked.w_um", entry["w_um"]),
        l_um=_positive(path, "worked.l_um", entry["l_um"]),
        vth0_v=_number(path, "worked.vth0_v", entry["vth0_v"]),
        lifetime_years=_not_negative(path, "worked.lifetime_years", entry["lifetime_years"]),
        stress_supply_v=_positive(path, "worked.stress_supply_v", entry["stress_supply_v"]),
        duty=_fraction(path, "worked.duty", entry["duty"]),
        overdrive_v=_number(path, "worked.overdrive_v", entry["overdrive_v"]),
        shift_mv=_number(path, "worked.shift_mv", entry["shift_mv"]),
        **texts)

    model = Model(path, shift_v, lifetime, temperature, overdrive, time_exponent,
                  overdrive_exponent, half, rule, current, vds, worked, sources)

    # recompute the worked value
    overdrive_v = worked.stress_supply_v - abs(worked.vth0_v)
    if abs(worked.overdrive_v - overdrive_v) > WORKED_OVERDRIVE_LIMIT_V:
        raise AgeingError(
            f"{path}: worked.overdrive_v = {worked.overdrive_v!r} disagrees with "
            f"{overdrive_v:.6f} V from worked.stress_supply_v and worked.vth0_v "
            f"(limit {WORKED_OVERDRIVE_LIMIT_V * 1e3:g} mV)")
    shift_mv = _shift(model, worked.lifetime_years, worked.stress_supply_v, worked.vth0_v,
                      worked.duty, path) * 1e3
    if abs(worked.shift_mv - shift_mv) > WORKED_SHIFT_LIMIT_MV:
        raise AgeingError(
            f"{path}: worked.shift_mv = {worked.shift_mv!r} disagrees with the model's "
            f"{shift_mv:.4f} mV for worked.vth0_v = {worked.vth0_v!r} and "
            f"worked.duty = {worked.duty!r} (limit {WORKED_SHIFT_LIMIT_MV:g} mV)")
    return model


def read_profile(path, model):
    """A mission profile, refused unless it stresses at the model's own
    calibration temperature."""
    data = _load(path, "profile")
    _keys(path, "", data, PROFILE_NUMBERS, PROFILE_NUMBERS + (PINS,))

    # read the numbers
    lifetime = _not_negative(path, "lifetime_years", data["lifetime_years"])
    temperature = _number(path, "stress_temperature_c", data["stress_temperature_c"])
    supply = _positive(path, "stress_supply_v", data["stress_supply_v"])
    probability = _fraction(path, "signal_probability", data["signal_probability"])

    # hold the calibration temperature
    if temperature != model.temperature_c:
        raise AgeingError(
            f"{path}: stress_temperature_c = {temperature!r} differs from the calibration "
            f"temperature of {model.temperature_c:g} C in {model.path}. Another stress "
            "temperature needs a cited activation energy, which the model does not have.")

    # read the pin overrides
    pins = {}
    if PINS in data:
        table = _table(path, data, PINS)
        for key, value in table.items():
            if not PIN_KEY.match(key):
                raise AgeingError(f"{path}: pins.\"{key}\" = {value!r} is keyed neither "
                                  "CELL/PIN nor PIN")
            pins[key] = _fraction(path, f"pins.\"{key}\"", value)

    return Profile(lifetime, temperature, supply, probability, pins, path)


def duty_factor(model, duty):
    """k(d), linear from (0, 0) through (0.5, half) to (1, 1)."""
    if not _finite(duty):
        raise AgeingError(f"stress duty {duty!r} is not a finite number")
    if not -DUTY_ROUNDING <= duty <= 1 + DUTY_ROUNDING:
        raise AgeingError(f"stress duty {duty!r} is outside 0 to 1")
    duty = min(max(float(duty), 0.0), 1.0)

    half = model.duty_half
    if duty <= 0.5:
        return 2 * half * duty
    return half + 2 * (1 - half) * (duty - 0.5)


def mean_shift(model, profile, vth0, duty):
    """Mean threshold shift of a pFET in volts, positive for a weaker device.
    vth0 may be given with either sign."""
    return _shift(model, profile.lifetime_years, profile.stress_supply_v, vth0, duty,
                  profile.path or "profile")


def _shift(model, lifetime, supply, vth0, duty, origin):
    if not _finite(vth0):
        raise AgeingError(f"{origin}: threshold {vth0!r} is not a finite number")
    if not _finite(lifetime) or lifetime < 0:
        raise AgeingError(f"{origin}: lifetime_years = {lifetime!r} must be a number "
                          "not below 0")
    if not _finite(supply) or supply <= 0:
        raise AgeingError(f"{origin}: stress_supply_v = {supply!r} must be a positive number")
    factor = duty_factor(model, duty)

    # return zero without overdrive, lifetime or duty
    overdrive = supply - abs(vth0)
    if overdrive <= 0 or lifetime == 0 or factor == 0:
        return 0.0

    return (factor * model.calibration_shift_v
            * (lifetime / model.calibration_lifetime_years) ** model.time_exponent
            * (overdrive / model.calibration_overdrive_v) ** model.overdrive_exponent)
