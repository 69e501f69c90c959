"""Trim procedure tests"""

import pytest

from yarlo import trim

CASES = "tests/cases"


@pytest.fixture
def uniform():
    return trim.read_steps(f"{CASES}/steps_uniform.csv")


# Known answers on uniform 0.4 % steps
@pytest.mark.parametrize("reading, code", [
    (1.2000, 16),
    (1.1900, 18),
    (1.2100, 14),
    (1.1952, 17),
    (1.2048, 15),
    (1.1304, 31),
    (1.2743, 1),
])
def test_known_answers(uniform, reading, code):
    assert trim.pick_code(reading, uniform) == code


def test_steps_of_both_signs(uniform):
    low = trim.pick_code(1.18, uniform)
    high = trim.pick_code(1.22, uniform)
    assert low > trim.MID_CODE > high
    assert low - trim.MID_CODE == trim.MID_CODE - high == 4


def test_reading_as_text(uniform):
    assert trim.pick_code("1.1900", uniform) == 18
    assert trim.pick_code(" 1.19 V\n", uniform) == 18


@pytest.mark.parametrize("reading", [None, "", "   ", "1.2.0", "one", "1,20", "nan", "inf", "1.2 mV",
                                     "1.19 1.20", True])
def test_missing_or_garbled_reading_fails(uniform, reading):
    with pytest.raises(trim.TrimError):
        trim.pick_code(reading, uniform)


@pytest.mark.parametrize("reading", [1.1294, 1.2746, 1.28, 1.12, 0.0, 3.3, -1.2])
def test_reading_outside_window_fails(uniform, reading):
    with pytest.raises(trim.TrimError):
        trim.pick_code(reading, uniform)


def test_window_edges_are_accepted(uniform):
    assert trim.pick_code(1.130, uniform) == 31
    assert trim.pick_code(1.274, uniform) == 1


def test_broken_step_tables_fail(tmp_path):
    good = (tmp_path / "good.csv")
    rows = ["code,gain,relative"] + [f"{code},2.4,{1 + 0.004 * (code - 16)}" for code in range(32)]
    good.write_text("\n".join(rows) + "\n")
    assert len(trim.read_steps(good)) == 32
    variants = {
        "missing_code": rows[:-1],
        "duplicate_code": rows + [rows[-1]],
        "garbled_value": rows[:5] + ["4,2.4,x"] + rows[6:],
        "not_relative": ["code,gain,relative"] + [f"{code},2.4,{1.01 + 0.004 * (code - 16)}" for code in range(32)],
        "no_column": ["code,gain"] + [f"{code},2.4" for code in range(32)],
    }
    for name, lines in variants.items():
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(trim.TrimError):
            trim.read_steps(path)
    with pytest.raises(trim.TrimError):
        trim.read_steps(tmp_path / "absent.csv")


def test_command_line(capsys):
    assert trim.main(["1.19", "--steps", f"{CASES}/steps_uniform.csv"]) == 0
    assert capsys.readouterr().out.strip() == "18"
    assert trim.main(["garbled", "--steps", f"{CASES}/steps_uniform.csv"]) == 1
