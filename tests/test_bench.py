"""Macro bench helper tests"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
from spice import SimulationError  # noqa: E402


# Worst of several returns, in both orders and on both sides
@pytest.mark.parametrize("values, expected", [
    ([1.21, 1.17], 1.17),
    ([1.17, 1.21], 1.17),
    ([1.23, 1.19], 1.23),
    ([1.19, 1.23], 1.23),
])
def test_farthest_picks_the_larger_error(values, expected):
    assert bench.farthest(1.20, values) == expected


def test_farthest_refuses_no_values():
    with pytest.raises(SimulationError):
        bench.farthest(1.20, [])


# Output that falls to zero for 2 us and is back inside the band 5 us after the edge at 1 us
STEP_TIME = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6]
STEP_VOUT = [1.2, 1.2, 0.0, 0.0, 0.0, 1.0, 1.25, 1.21, 1.2]


def test_time_below_known_answer():
    assert bench.time_below(STEP_TIME, STEP_VOUT, 0.6, 1e-6) == pytest.approx(3e-6)


def test_time_below_ignores_the_time_before():
    assert bench.time_below(STEP_TIME, STEP_VOUT, 0.6, 5e-6) == pytest.approx(0.0)


def test_time_to_band_known_answer():
    assert bench.time_to_band(STEP_TIME, STEP_VOUT, 1.2, 2.5, 1e-6) == pytest.approx(5e-6)


def test_time_to_band_undecided_when_outside_at_the_end():
    assert bench.time_to_band(STEP_TIME, STEP_VOUT[:-2] + [1.25, 1.25], 1.2, 2.5, 1e-6) is None


def test_time_to_band_zero_when_never_outside():
    assert bench.time_to_band(STEP_TIME, [1.2] * len(STEP_TIME), 1.2, 2.5, 1e-6) == 0.0


def pairs(text):
    return [(float(moment), float(share)) for moment, share in re.findall(r"(\S+) \{supply_v \* (\S+)\}", text)]


# Ramp of 10 us written every 2.5 us
def test_ramp_pairs_known_answer():
    assert pairs(bench.ramp_pairs(10e-6, 2.5e-6, 10e-6)) == [
        (0.0, 0.0), (2.5e-6, 0.25), (5e-6, 0.5), (7.5e-6, 0.75), (1e-5, 1.0)]


def test_ramp_pairs_hold_past_the_ramp():
    assert pairs(bench.ramp_pairs(10e-6, 5e-6, 20e-6))[-3:] == [(1e-5, 1.0), (1.5e-5, 1.0), (2e-5, 1.0)]


def test_ramp_points_wraps_the_pairs():
    assert bench.ramp_points(10e-6, 5e-6, 10e-6) == f"pwl({bench.ramp_pairs(10e-6, 5e-6, 10e-6)})"
