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
