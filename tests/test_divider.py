"""Divider model, step table and schematic."""

import csv
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from yarlo import divider as model
from yarlo import trim

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlists" / "yarlo_divider.spice"


def read_table(path=model.STEP_TABLE):
    rows = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return [(int(row["code"]), float(row["gain"]), float(row["relative"])) for row in csv.DictReader(rows)]


@pytest.fixture(scope="module")
def committed():
    vref = model.read_vref()
    print(f"step table generated for vref {vref:.3f} V")
    return model.design(vref), read_table()


# Known answers at vref = 0.5 V: 260 of 624 steps below the code-16 tap
def test_known_answers():
    divider = model.design(0.5)
    assert (divider.mid_steps, divider.total_steps) == (260, 624)
    assert divider.gain(16) == pytest.approx(2.4, rel=1e-12)
    assert divider.gain(0) == pytest.approx(624 / 276, rel=1e-12)
    assert divider.gain(31) == pytest.approx(624 / 245, rel=1e-12)
    assert divider.relative(0) == pytest.approx(0.942029, abs=1e-6)
    assert divider.relative(31) == pytest.approx(1.061224, abs=1e-6)


def test_unit_resistance_matches_kit_card():
    # rppd units in ngspice at typical, tt 85 C, wcs -20 C and bcs 85 C
    narrow = dict(width=2e-6)
    assert model.unit_resistance(5.68e-6, **narrow) == pytest.approx(768.9960, abs=1e-3)
    assert model.unit_resistance(5.68e-6, temp=85, **narrow) == pytest.approx(775.2924, abs=1e-3)
    assert model.unit_resistance(5.68e-6, rsh=286, temp=-20, **narrow) == pytest.approx(838.2207, abs=1e-3)
    assert model.unit_resistance(5.68e-6, rsh=234, temp=85, **narrow) == pytest.approx(701.0703, abs=1e-3)
    wide = dict(width=3e-6)
    assert model.unit_resistance(8.64e-6, **wide) == pytest.approx(769.1501, abs=1e-3)
    assert model.unit_resistance(8.64e-6, temp=85, **wide) == pytest.approx(776.2217, abs=1e-3)
    assert model.unit_resistance(8.64e-6, rsh=286, temp=-20, **wide) == pytest.approx(838.9435, abs=1e-3)
    assert model.unit_resistance(8.64e-6, rsh=234, temp=85, **wide) == pytest.approx(700.8043, abs=1e-3)


@pytest.mark.parametrize("vref", [0.45, 0.47, 0.48, 0.5, 0.52, 0.55])
def test_code16_gain_follows_vref(vref):
    divider = model.design(vref)
    print(f"vref {vref} V: {divider.mid_steps}/{divider.total_steps}, gain {divider.gain(16):.6f}")
    assert divider.gain(16) == pytest.approx(1.2 / vref, rel=4e-4)
    assert divider.resistance_total() == pytest.approx(60e3, rel=0.01)


@pytest.mark.parametrize("vref", [0.45, 0.5, 0.55])
def test_steps_and_window(vref):
    divider = model.design(vref)
    gains = [divider.gain(code) for code in model.CODES]
    steps = [(high / low - 1) * 100 for low, high in zip(gains, gains[1:])]
    assert len(gains) == 32
    assert all(step > 0 for step in steps)
    assert 0.36 <= min(steps) and max(steps) <= 0.42
    assert -6.0 <= (divider.relative(0) - 1) * 100 <= -5.7
    assert 6.0 <= (divider.relative(31) - 1) * 100 <= 6.3


def test_ratios_hold_over_corners():
    divider = model.design(0.5)
    for rsh, temp in [(234, -20), (286, 85), (260, 85)]:
        for code in (0, 16, 31):
            assert divider.gain(code, rsh, temp) == pytest.approx(divider.gain(code), rel=1e-12)


def test_vref_out_of_range_fails():
    for vref in (0.3, 0.449, 0.551, float("nan")):
        with pytest.raises(ValueError):
            model.design(vref)


def test_table_matches_model(committed):
    divider, rows = committed
    assert [row[0] for row in rows] == list(model.CODES)
    for code, gain, relative in rows:
        assert gain == pytest.approx(divider.gain(code), rel=1e-8)
        assert relative == pytest.approx(divider.relative(code), rel=1e-8)
    assert rows[16][1] == pytest.approx(1.2 / divider.vref, rel=4e-4)


def test_table_names_generator(tmp_path):
    assert model.read_vref() >= 0.45
    bad = tmp_path / "steps.csv"
    bad.write_text("code,gain,relative\n0,2.26,0.94\n")
    with pytest.raises(ValueError):
        model.read_vref(bad)


def test_window_end_readings_pick_end_codes():
    relative = trim.read_steps(model.STEP_TABLE)
    assert trim.pick_code(1.1304, relative) == 31
    assert trim.pick_code(1.2743, relative) == 0


@pytest.fixture(scope="module")
def netlist():
    print("netlisting yarlo_divider")
    subprocess.run(["make", "-s", "build/netlists/yarlo_divider.spice"], cwd=ROOT, check=True)
    return NETLIST.read_text()


def resistors(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XR") and "rppd" in words:
            values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            found.append((words[1], words[2], words[3], values))
    return found


def test_netlist_counts_match_model(netlist, committed):
    divider, _ = committed
    found = resistors(netlist)
    parallel = Counter(int(values["m"]) for _, _, _, values in found)
    assert parallel == Counter(divider.segments())
    assert sum(int(values["m"]) for _, _, _, values in found) == divider.unit_count()
    for _, _, body, values in found:
        assert body == "vss"
        assert float(values["w"]) == pytest.approx(model.UNIT_WIDTH)
        assert float(values["l"]) == pytest.approx(divider.unit_length)
        assert int(values["b"]) == model.UNIT_BENDS


def test_netlist_taps_match_model(netlist, committed):
    divider, _ = committed

    # Walk the string up from vss, adding steps
    below = {bottom: (top, model.STEP_PARALLEL // int(values["m"])) for top, bottom, _, values in resistors(netlist)}
    position = {"vss": 0}
    net = "vss"
    while net in below:
        top, steps = below[net]
        position[top] = position[net] + steps
        net = top
    assert net == "vout"
    assert position["vout"] == divider.total_steps
    for code in model.CODES:
        assert position[f"tap{model.WINDOW_STEPS - code}"] == divider.mid_steps + model.MID_CODE - code


def test_schematic_says_generated():
    text = (ROOT / "xschem" / "yarlo_divider.sch").read_text()
    first = re.search(r"^T \{([^}]*)\}", text, re.M).group(1)
    assert first.startswith("Generated by xschem/yarlo_divider.py")
    assert f"--vref {model.read_vref():.4f}" in first
