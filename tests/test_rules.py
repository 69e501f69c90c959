"""Layout rules script tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(CASES))

import generate  # noqa: E402
import rules  # noqa: E402


def findings(name):
    _, found = rules.check(CASES / f"{name}.txt")
    return {finding.rule: finding for finding in found}


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True)


# Cases on disk match their generator
@pytest.mark.parametrize("name", sorted(generate.CASES))
def test_case_is_generated(name):
    assert (CASES / f"{name}.txt").read_text() == generate.gds_text(name, generate.CASES[name])


def test_clean_layout_passes():
    result = run(CASES / "clean.txt")
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip().endswith("rules: PASS")
    assert all(finding.count == 0 for finding in findings("clean").values())


# Substrate tie distance
@pytest.mark.parametrize("name, count, worst", [
    ("tie_far", 1, 27.0),
    ("tie_past_limit", 1, 20.05),
    ("tie_at_limit", 0, 20.0),
    ("tie_in_well", 0, None),
])
def test_tie_distance(name, count, worst):
    finding = findings(name)["LU.b"]
    assert finding.count == count
    if worst is None:
        assert finding.worst_um is None
    else:
        assert finding.worst_um == pytest.approx(worst, abs=0.002)


@pytest.mark.parametrize("name", ["tie_worst_first", "tie_worst_second"])
def test_tie_worst_in_both_orders(name):
    finding = findings(name)["LU.b"]
    assert finding.count == 2
    assert finding.worst_um == pytest.approx(30.0, abs=0.002)


@pytest.mark.parametrize("name", ["tie_missing", "tie_uncontacted"])
def test_missing_tie_fails(name):
    assert findings(name)["LU.b"].count == 1
    assert run(CASES / f"{name}.txt").returncode == 1


# Wide-metal spacing
@pytest.mark.parametrize("name, rule, worst", [
    ("metal1_wide", "Metal1 wide", 0.20),
    ("metal1_notch", "Metal1 wide", 0.20),
    ("metal2_wide", "Metal2 wide", 0.23),
    ("metal3_wide10", "Metal3 wide 10", 0.50),
    ("topmetal2_wide", "TopMetal2 wide", 4.0),
])
def test_wide_space_violation(name, rule, worst):
    found = findings(name)
    assert found[rule].count == 1
    assert found[rule].worst_um == pytest.approx(worst, abs=0.001)
    others = [finding.rule for finding in found.values() if finding.count and finding.rule != rule]
    assert others == []
    assert run(CASES / f"{name}.txt").returncode == 1


@pytest.mark.parametrize("name", ["metal1_narrow", "metal1_short_run", "metal3_wide10_short_run",
                                  "topmetal2_short_run"])
def test_wide_space_outside_rule_passes(name):
    assert all(finding.count == 0 for finding in findings(name).values())


@pytest.mark.parametrize("name", ["metal1_worst_first", "metal1_worst_second"])
def test_wide_space_worst_in_both_orders(name):
    finding = findings(name)["Metal1 wide"]
    assert finding.count == 2
    assert finding.worst_um == pytest.approx(0.19, abs=0.001)


# Layouts that cannot be read
@pytest.mark.parametrize("path", [CASES / "not_a_layout.txt", CASES / "two_top_cells.txt",
                                  CASES / "no_such_layout.gds"])
def test_unreadable_layout_fails(path):
    with pytest.raises(rules.LayoutError):
        rules.check(path)
    result = run(path)
    assert result.returncode == 2
    assert "rules: FAIL" in result.stdout


def test_one_bad_layout_fails_the_run():
    assert run(CASES / "clean.txt", CASES / "no_such_layout.gds").returncode == 2
