"""Kit header tests"""
import dataclasses
import re

import pytest

from otdrift import kit

CORNER = kit.corner("tt_025C_1v80")


@pytest.fixture(scope="module")
def header_text():
    lines = []
    with open(kit.liberty_path(CORNER)) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def write(tmp_path, text):
    path = tmp_path / "header.lib"
    path.write_text(text)
    return str(path)


def without(text, name):
    """Drop one attribute line, or the whole group when the line opens one."""
    lines = text.splitlines(keepends=True)
    start = next(k for k, line in enumerate(lines)
                 if re.match(rf"\s*{name}\s*[(:]", line))
    stop = start + 1
    if "{" in lines[start]:
        depth = lines[start].count("{") - lines[start].count("}")
        while depth:
            depth += lines[stop].count("{") - lines[stop].count("}")
            stop += 1
    return "".join(lines[:start] + lines[stop:])


def test_values_of_the_kit_header():
    header = kit.read_header(CORNER)

    # thresholds and derating
    for edge in ("rise", "fall"):
        assert header.pct(f"input_threshold_pct_{edge}") == 0.5
        assert header.pct(f"output_threshold_pct_{edge}") == 0.5
        assert header.pct(f"slew_lower_threshold_pct_{edge}") == 0.2
        assert header.pct(f"slew_upper_threshold_pct_{edge}") == 0.8
    assert header.derate == 1.0
    assert header.max_transition == pytest.approx(1.5e-9, rel=1e-6, abs=0)

    # units
    assert header.attributes["time_unit"] == "1ns"
    assert header.time_scale == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.voltage_scale == 1.0
    assert header.power_scale == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.cap_scale == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.energy_scale == pytest.approx(1e-12, rel=1e-6, abs=0)

    # operating point
    assert header.operating_conditions["voltage"] == 1.8
    assert header.operating_conditions["temperature"] == 25.0
    assert header.voltage_map["VPWR"] == 1.8
    assert header.voltage_map["VGND"] == 0.0


def test_header_copy_reads_like_the_kit(tmp_path, header_text):
    copy = kit.read_header(CORNER, path=write(tmp_path, header_text))
    assert copy.attributes == kit.read_header(CORNER).attributes


def test_missing_file(tmp_path):
    path = str(tmp_path / "absent.lib")
    with pytest.raises(kit.KitError, match="not found") as caught:
        kit.read_header(CORNER, path=path)
    assert path in str(caught.value)


@pytest.mark.parametrize("text", [
    "gp7#Qz 19 xx {{ not liberty at all\n",
    "",
])
def test_garbled_file(tmp_path, text):
    with pytest.raises(kit.KitError, match="not a Liberty file"):
        kit.read_header(CORNER, path=write(tmp_path, text))


def test_truncated_header(tmp_path, header_text):
    cut = header_text[:header_text.index("time_unit")]
    with pytest.raises(kit.KitError, match="header lacks .*time_unit"):
        kit.read_header(CORNER, path=write(tmp_path, cut))


@pytest.mark.parametrize("name", [
    "time_unit", "capacitive_load_unit", "input_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "default_max_transition", "nom_voltage", "normalized_driver_waveform",
    "operating_conditions",
])
def test_missing_attribute(tmp_path, header_text, name):
    with pytest.raises(kit.KitError, match=f"lacks .*{name}"):
        kit.read_header(CORNER, path=write(tmp_path, without(header_text, name)))


def test_missing_voltage_map(tmp_path, header_text):
    text = re.sub(r'.*voltage_map\("VPB".*\n', "", header_text)
    with pytest.raises(kit.KitError, match="voltage_map for VPB"):
        kit.read_header(CORNER, path=write(tmp_path, text))


@pytest.mark.parametrize("value", ["fifty", '"50%"'])
def test_non_numeric_threshold(tmp_path, header_text, value):
    text = re.sub(r"(input_threshold_pct_rise\s*:)[^;]*;", rf"\1 {value};", header_text)
    with pytest.raises(kit.KitError, match="input_threshold_pct_rise is not a number"):
        kit.read_header(CORNER, path=write(tmp_path, text))


def test_nan_threshold(tmp_path, header_text):
    # float() takes "nan", so a plain conversion check lets it through
    text = re.sub(r"(input_threshold_pct_rise\s*:)[^;]*;", r"\1 nan;", header_text)
    with pytest.raises(kit.KitError, match="input_threshold_pct_rise"):
        kit.read_header(CORNER, path=write(tmp_path, text))


@pytest.mark.parametrize("name, value, message", [
    ("slew_lower_threshold_pct_rise", "0.0", "outside 0 to 100"),
    ("output_threshold_pct_fall", "100.0", "outside 0 to 100"),
    ("slew_derate_from_library", "0.0", "not positive"),
    ("default_max_transition", "-1.5", "not positive"),
    ("slew_lower_threshold_pct_fall", "80.0", "is not below"),
])
def test_threshold_out_of_range(tmp_path, header_text, name, value, message):
    text = re.sub(rf"({name}\s*:)[^;]*;", rf"\g<1> {value};", header_text)
    with pytest.raises(kit.KitError, match=message):
        kit.read_header(CORNER, path=write(tmp_path, text))


def test_threshold_just_inside_range(tmp_path, header_text):
    text = re.sub(r"(slew_lower_threshold_pct_rise\s*:)[^;]*;", r"\g<1> 79.99;", header_text)
    assert kit.read_header(CORNER, path=write(tmp_path, text)).pct(
        "slew_lower_threshold_pct_rise") == pytest.approx(0.7999, rel=1e-6, abs=0)


def test_corner_against_other_operating_conditions(tmp_path, header_text):
    low = kit.Corner("tt_025C_1v60", "tt", 1.6, 25.0)
    with pytest.raises(kit.KitError, match="do not match corner tt_025C_1v60"):
        kit.read_header(low, path=write(tmp_path, header_text))


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.read_header(CORNER, kit_name="nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit("nokit")


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown corner 'ff_n40C_1v95'"):
        kit.corner("ff_n40C_1v95")


# driver waveform
@pytest.fixture(scope="module")
def bent():
    """Kit header with a waveform that is not linear in slew, so that a wrong
    interval shows in the result."""
    wave = {"name": "ramp", "index_1": [0.01, 0.1, 1.0], "index_2": [0.0, 0.5, 1.0],
            "values": [[0.0, 0.01, 0.02], [0.0, 0.2, 0.3], [0.0, 1.0, 2.0]]}
    return dataclasses.replace(kit.read_header(CORNER), driver_waveform=wave)


def times(points):
    return [time for time, _ in points]


def test_ramp_on_the_grid(bent):
    assert times(bent.ramp(0.1e-9)) == pytest.approx([0.0, 0.2e-9, 0.3e-9], rel=1e-6, abs=0)
    assert [share for _, share in bent.ramp(0.1e-9)] == [0.0, 0.5, 1.0]


def test_ramp_off_the_grid(bent):
    assert times(bent.ramp(0.055e-9)) == pytest.approx([0.0, 0.105e-9, 0.16e-9], rel=1e-6, abs=0)


def test_ramp_in_the_last_interval(bent):
    assert times(bent.ramp(0.55e-9)) == pytest.approx([0.0, 0.6e-9, 1.15e-9], rel=1e-6, abs=0)
    assert times(bent.ramp(1.0e-9)) == pytest.approx([0.0, 1.0e-9, 2.0e-9], rel=1e-6, abs=0)


def test_kit_ramp_spans_slew_over_sixty_percent():
    header = kit.read_header(CORNER)
    for slew in (0.3e-9, 1.0e-9):
        assert header.ramp(slew)[-1][0] == pytest.approx(slew / 0.6, rel=1e-6, abs=0)


@pytest.mark.parametrize("slew", [5e-12, 1.6e-9])
def test_ramp_outside_index_1(slew):
    with pytest.raises(kit.KitError, match="outside the driver waveform"):
        kit.read_header(CORNER).ramp(slew)


# unit strings
@pytest.mark.parametrize("text, base, scale", [
    ("1ns", "s", 1e-9), ("10ps", "s", 1e-11), ("1pf", "f", 1e-12), ("1fF", "f", 1e-15),
    ("1V", "V", 1.0), ("1mA", "A", 1e-3), ("1nW", "W", 1e-9), ("1kohm", "ohm", 1e3),
])
def test_unit_scale(text, base, scale):
    assert kit.unit_scale(text, base) == pytest.approx(scale, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, base", [
    ("1xs", "s"), ("ns", "s"), ("1ns", "V"), ("1 n s", "s"), ("1.2.3ns", "s"),
])
def test_bad_unit(text, base):
    with pytest.raises(kit.KitError):
        kit.unit_scale(text, base)
