"""NBTI model file, mission profile and mean shift"""
import dataclasses
import os
import re
import tomllib

import pytest

from otdrift.ageing import model as bti

PROFILES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "profiles")
NAND2 = "sky130_fd_sc_hd__nand2_1"


def report(text):
    print(text, flush=True)


def case(name):
    return os.path.join(PROFILES, name)


def exact(value):
    """Relative tolerance alone, since the code and the hand calculation
    follow the same arithmetic."""
    return pytest.approx(value, rel=1e-12, abs=0)


def refused(function, path, *words):
    """Run a reader on a case file and return its message, which must name
    the file and every given word."""
    with pytest.raises(bti.AgeingError) as caught:
        function(path)
    message = str(caught.value)
    report(f"{os.path.basename(path)}: {message}")
    assert path in message
    for word in words:
        assert word in message, f"{word!r} not in {message!r}"
    return message


def stress(lifetime=10.0, supply=1.8):
    return bti.Profile(lifetime, 125.0, supply, 0.5)


@pytest.fixture(scope="module")
def model():
    return bti.read_model(bti.DEFAULT_MODEL)


@pytest.fixture(scope="module")
def profile(model):
    return bti.read_profile(bti.DEFAULT_PROFILE, model)


def read_profile_with(model):
    return lambda path: bti.read_profile(path, model)


# the committed files
def test_model_values(model):
    report("models/bti.toml in SI units")
    assert model.calibration_shift_v == exact(0.030)
    assert model.calibration_lifetime_years == 10.0
    assert model.temperature_c == 125.0
    assert model.calibration_overdrive_v == 0.7
    assert model.time_exponent == 1 / 6
    assert model.overdrive_exponent == 3.0
    assert model.duty_half == 0.5
    assert model.duty_rule == "linear"
    assert model.threshold_current_a == exact(100e-9)
    assert model.threshold_vds_v == exact(0.050)


def test_default_profile(model, profile):
    report("profiles/default.toml")
    assert profile.lifetime_years == 10.0
    assert profile.stress_temperature_c == 125.0
    assert profile.stress_supply_v == 1.8
    assert profile.signal_probability == 0.5
    assert profile.pins == {}
    assert profile.probability(NAND2, "A") == 0.5

    # the worked entry is at this profile
    assert model.worked.lifetime_years == profile.lifetime_years
    assert model.worked.stress_supply_v == profile.stress_supply_v


def test_worked_value(model, profile):
    worked = model.worked
    assert (worked.cell, worked.device, worked.model) == (
        NAND2, "XMPA", "sky130_fd_pr__pfet_01v8_hvt")
    assert (worked.w_um, worked.l_um, worked.vth0_v, worked.duty) == (1.0, 0.15, -0.69901, 0.5)
    assert "ngspice-45" in worked.run and "125 C" in worked.run

    # 0.5 * 30 mV * ((1.8 V - 0.69901 V) / 0.7 V)^3
    hand_mv = 0.5 * 30.0 * ((1.8 - 0.69901) / 0.7) ** 3
    shift_mv = bti.mean_shift(model, profile, worked.vth0_v, worked.duty) * 1e3
    report(f"NAND2 XMPA: {shift_mv:.4f} mV, by hand {hand_mv:.4f} mV, file {worked.shift_mv} mV")
    assert shift_mv == exact(hand_mv)
    assert round(hand_mv, 2) == 58.36
    assert worked.shift_mv == 58.36
    assert worked.overdrive_v == pytest.approx(1.8 - 0.69901, rel=0, abs=1e-12)


def test_every_parameter_has_a_source_or_assumption(model):
    with open(bti.DEFAULT_MODEL, "rb") as handle:
        data = tomllib.load(handle)
    for name, table in data.items():
        if name == "worked":
            assert table["run"].strip()
            continue
        notes = [table.get("source", ""), table.get("assumption", "")]
        report(f"[{name}]: {' / '.join(n[:50] for n in notes if n)}")
        assert any(note.strip() for note in notes), name

    # the exponents are assumptions, the calibration point is cited
    assert "source" not in data["time"] and "source" not in data["overdrive"]
    assert "'Example of BTI lifetime extrapolation'" in data["calibration"]["source"]
    assert "'BTI is a serious reliability problem'" in data["calibration"]["source"]

    # only the 50% point of the duty rule is cited
    duty = data["duty"]
    assert "'PFET AC NBTI: (fast) sequence of stress and relax phases'" in duty["source"]
    assert "k(0.5) = 0.5" in duty["source"]
    assert "linear" not in duty["source"].lower()
    assert "linear" in duty["assumption"] and "assumption" in duty["assumption"]
    assert "plateau" in duty["assumption"]
    assert model.sources["duty"] == {"source": duty["source"], "assumption": duty["assumption"]}

    # titles, not file names
    with open(bti.DEFAULT_MODEL) as handle:
        text = handle.read()
    assert not re.search(r"\.(txt|pdf)\b", text)


# mean shift
def test_zero_overdrive_edges(model):
    vth0 = -0.69901
    above = bti.mean_shift(model, stress(supply=0.69901 + 0.001), vth0, 0.5)
    at = bti.mean_shift(model, stress(supply=0.69901), vth0, 0.5)
    below = bti.mean_shift(model, stress(supply=0.69901 - 0.001), vth0, 0.5)
    report(f"overdrive +1 mV: {above:.4e} V, 0: {at} V, -1 mV: {below} V")
    assert above == pytest.approx(0.5 * 0.030 * (0.001 / 0.7) ** 3, rel=1e-9, abs=0)
    assert above > 0
    assert at == 0.0
    assert below == 0.0


def test_threshold_sign(model):
    report("Vth0 of either sign")
    assert bti.mean_shift(model, stress(), 0.69901, 0.5) == \
        bti.mean_shift(model, stress(), -0.69901, 0.5)


def test_lifetime_zero(model):
    report("lifetime 0")
    assert bti.mean_shift(model, stress(lifetime=0.0), -0.69901, 1.0) == 0.0


def test_duty_points(model):
    dc = 0.030 * ((1.8 - 0.69901) / 0.7) ** 3
    expected = {0.0: 0.0, 0.25: dc / 4, 0.5: dc / 2, 1.0: dc}
    for duty, value in expected.items():
        shift = bti.mean_shift(model, stress(), -0.69901, duty)
        report(f"duty {duty}: {shift * 1e3:.4f} mV, by hand {value * 1e3:.4f} mV")
        assert shift == exact(value)


def test_unequal_duties_both_orders(model):
    low = 0.3 * 0.030 * ((1.8 - 0.69901) / 0.7) ** 3
    high = 0.8 * 0.030 * ((1.8 - 0.75) / 0.7) ** 3
    swapped_low = 0.3 * 0.030 * ((1.8 - 0.75) / 0.7) ** 3
    swapped_high = 0.8 * 0.030 * ((1.8 - 0.69901) / 0.7) ** 3
    for first, second, expected in (((-0.69901, 0.3), (-0.75, 0.8), (low, high)),
                                    ((-0.69901, 0.8), (-0.75, 0.3), (swapped_high, swapped_low))):
        shifts = (bti.mean_shift(model, stress(), *first), bti.mean_shift(model, stress(), *second))
        report(f"{first}, {second}: {shifts[0] * 1e3:.4f} mV, {shifts[1] * 1e3:.4f} mV")
        assert shifts[0] == exact(expected[0])
        assert shifts[1] == exact(expected[1])
    assert low < high and swapped_low < swapped_high


def test_twice_the_lifetime(model):
    ten = bti.mean_shift(model, stress(lifetime=10.0), -0.69901, 0.5)
    twenty = bti.mean_shift(model, stress(lifetime=20.0), -0.69901, 0.5)
    report(f"10 years {ten * 1e3:.4f} mV, 20 years {twenty * 1e3:.4f} mV")
    assert twenty / ten == exact(2 ** (1 / 6))


def test_shift_refuses_bad_inputs(model):
    for vth0, duty, lifetime, word in ((float("nan"), 0.5, 10.0, "threshold"),
                                       ("0.7", 0.5, 10.0, "threshold"),
                                       (-0.7, 0.5, -1e-9, "lifetime_years")):
        with pytest.raises(bti.AgeingError, match=word) as caught:
            bti.mean_shift(model, stress(lifetime=lifetime), vth0, duty)
        report(f"Vth0 {vth0!r}, lifetime {lifetime}: {caught.value}")


# duty factor
def test_duty_factor_edges(model):
    report("duty factor just inside and just past 0 and 1")
    assert bti.duty_factor(model, -1e-13) == 0.0
    assert bti.duty_factor(model, 1 + 1e-13) == 1.0
    for duty in (-1e-11, 1 + 1e-11, -0.1, 1.1):
        with pytest.raises(bti.AgeingError, match="outside 0 to 1"):
            bti.duty_factor(model, duty)
    for duty in (float("nan"), "0.5", None, True):
        with pytest.raises(bti.AgeingError, match="not a finite number"):
            bti.duty_factor(model, duty)


def test_duty_factor_with_another_half(model):
    report("k(0.5) = 0.6: k(0.25) = 0.3, k(0.75) = 0.8")
    other = dataclasses.replace(model, duty_half=0.6)
    assert bti.duty_factor(other, 0.25) == exact(0.3)
    assert bti.duty_factor(other, 0.5) == exact(0.6)
    assert bti.duty_factor(other, 0.75) == exact(0.8)
    assert bti.duty_factor(other, 1.0) == exact(1.0)


# profile
def test_probability_edges_accepted(model):
    for name, value in (("probability_zero.toml", 0.0), ("probability_one.toml", 1.0)):
        profile = bti.read_profile(case(name), model)
        report(f"{name}: {profile.signal_probability}")
        assert profile.signal_probability == value
    pins = bti.read_profile(case("pin_probability_edges.toml"), model)
    assert (pins.probability(NAND2, "A"), pins.probability(NAND2, "B")) == (0.0, 1.0)
    assert bti.read_profile(case("lifetime_zero.toml"), model).lifetime_years == 0.0


def test_pin_entries_both_orders(model):
    for name, cell_value, pin_value in (("pins_both.toml", 0.3, 0.8),
                                        ("pins_both_swapped.toml", 0.8, 0.3)):
        profile = bti.read_profile(case(name), model)
        report(f"{name}: {NAND2}/A {profile.probability(NAND2, 'A')}, "
               f"buf_1/A {profile.probability('sky130_fd_sc_hd__buf_1', 'A')}")
        assert profile.probability(NAND2, "A") == cell_value
        assert profile.probability("sky130_fd_sc_hd__buf_1", "A") == pin_value
        assert profile.probability(NAND2, "B") == 0.5


@pytest.mark.parametrize("name, words", [
    ("garbled.toml", ["not valid TOML"]),
    ("probability_negative.toml", ["signal_probability", "-0.1", "outside 0 to 1"]),
    ("probability_above_one.toml", ["signal_probability", "1.1", "outside 0 to 1"]),
    ("probability_just_below_zero.toml", ["signal_probability", "-1e-09", "outside 0 to 1"]),
    ("probability_just_above_one.toml", ["signal_probability", "1.000000001", "outside 0 to 1"]),
    ("probability_text.toml", ["signal_probability", "'half'", "not a finite number"]),
    ("probability_boolean.toml", ["signal_probability", "True", "not a finite number"]),
    ("pin_probability_negative.toml", [f'pins."{NAND2}/A"', "-0.1", "outside 0 to 1"]),
    ("pin_probability_above_one.toml", ['pins."B"', "1.1", "outside 0 to 1"]),
    ("pin_probability_just_past.toml", ['pins."A"', "1.000000001", "outside 0 to 1"]),
    ("pin_key_garbled.toml", [f'pins."{NAND2}/A/B"', "CELL/PIN"]),
    ("pins_not_table.toml", ["pins = 0.5", "table"]),
    ("lifetime_negative.toml", ["lifetime_years", "-1.0", "negative"]),
    ("lifetime_just_below_zero.toml", ["lifetime_years", "-1e-09", "negative"]),
    ("lifetime_text.toml", ["lifetime_years", "'ten'", "not a finite number"]),
    ("temperature_100c.toml", ["stress_temperature_c", "100.0", "125 C",
                               "cited activation energy"]),
    ("supply_zero.toml", ["stress_supply_v", "0.0", "positive"]),
    ("supply_nan.toml", ["stress_supply_v", "nan", "not a finite number"]),
    ("missing_key.toml", ["stress_supply_v", "missing"]),
    ("unknown_key.toml", ["activation_energy_ev", "0.1", "unknown key"]),
])
def test_profile_refused(model, name, words):
    refused(read_profile_with(model), case(name), *words)


def test_missing_profile(model, tmp_path):
    refused(read_profile_with(model), str(tmp_path / "absent.toml"), "not found")


# model file
def test_case_model_accepted():
    for name in ("model_plain.toml", "model_worked_shift_inside.toml",
                 "model_worked_overdrive_inside.toml"):
        worked = bti.read_model(case(name)).worked
        report(f"{name}: overdrive {worked.overdrive_v} V, shift {worked.shift_mv} mV")


@pytest.mark.parametrize("name, words", [
    ("model_garbled.toml", ["not valid TOML"]),
    ("model_missing_key.toml", ["time.exponent", "missing"]),
    ("model_missing_table.toml", ["[threshold]", "missing"]),
    ("model_unknown_key.toml", ["calibration.activation_energy_ev", "0.1", "unknown key"]),
    ("model_unknown_table.toml", ["spread", "unknown key"]),
    ("model_no_source.toml", ["overdrive.source", "overdrive.assumption"]),
    ("model_empty_source.toml", ["calibration.source", "''", "non-empty"]),
    ("model_exponent_zero.toml", ["time.exponent", "0.0", "positive"]),
    ("model_shift_negative.toml", ["calibration.shift_mv", "-30.0", "positive"]),
    ("model_current_text.toml", ["threshold.current_per_square_na", "'100'",
                                 "not a finite number"]),
    ("model_vds_zero.toml", ["threshold.vds_mv", "0.0", "positive"]),
    ("model_half_just_below_zero.toml", ["duty.half", "-1e-09", "outside 0 to 1"]),
    ("model_half_just_above_one.toml", ["duty.half", "1.000000001", "outside 0 to 1"]),
    ("model_rule_unknown.toml", ["duty.rule", "'plateau'", "linear"]),
    ("model_table_value.toml", ["time", "table"]),
    ("model_worked_shift_high.toml", ["worked.shift_mv", "58.375", "58.3643"]),
    ("model_worked_shift_low.toml", ["worked.shift_mv", "58.354", "58.3643"]),
    ("model_worked_overdrive_high.toml", ["worked.overdrive_v", "1.1011", "1.100990"]),
    ("model_worked_overdrive_low.toml", ["worked.overdrive_v", "1.10088", "1.100990"]),
])
def test_model_refused(name, words):
    refused(bti.read_model, case(name), *words)


def test_missing_model(tmp_path):
    refused(bti.read_model, str(tmp_path / "absent.toml"), "not found")
