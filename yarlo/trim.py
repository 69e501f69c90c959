"""Production trim of the Yarlo output."""

import argparse
import csv
import math
import sys
from pathlib import Path

TARGET_V = 1.20
MID_CODE = 16
CODES = range(32)
READING_WINDOW_V = (1.130, 1.274)
STEP_TABLE = Path(__file__).resolve().parent / "steps.csv"


class TrimError(ValueError):
    pass


def read_steps(path=STEP_TABLE):
    """Return the output of each code relative to the output at the mid code."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"step table {path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    relative = {}
    for row in csv.DictReader(rows):
        try:
            code = int(row["code"])
            value = float(row["relative"])
        except (KeyError, TypeError, ValueError) as error:
            raise TrimError(f"step table {path} has a bad row: {row}") from error
        if code in relative or not math.isfinite(value) or value <= 0:
            raise TrimError(f"step table {path} has a bad row: {row}")
        relative[code] = value
    if sorted(relative) != list(CODES):
        raise TrimError(f"step table {path} does not hold codes 0 to 31 exactly once")
    if abs(relative[MID_CODE] - 1.0) > 1e-9:
        raise TrimError(f"step table {path} is not relative to code {MID_CODE}")
    return relative


def parse_reading(text):
    """Turn one tester reading in volts into a number, refusing anything doubtful."""
    if text is None:
        raise TrimError("no reading")
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
    else:
        words = str(text).strip().split()
        if len(words) == 2 and words[1] == "V":
            words = words[:1]
        if len(words) != 1:
            raise TrimError(f"garbled reading {text!r}")
        try:
            value = float(words[0])
        except ValueError as error:
            raise TrimError(f"garbled reading {text!r}") from error
    if not math.isfinite(value):
        raise TrimError(f"garbled reading {text!r}")
    # Judge the window at its stated 1 mV resolution, so 1.2743 V still reads as 1.274 V
    low, high = READING_WINDOW_V
    if not low - 0.0005 <= value < high + 0.0005:
        raise TrimError(f"reading {value} V lies outside the trim window {low} V to {high} V")
    return value


def pick_code(reading, relative=None):
    """Return the code whose predicted output lies nearest the target."""
    value = parse_reading(reading)
    relative = read_steps() if relative is None else relative
    predicted = {code: value * relative[code] for code in CODES}
    return min(CODES, key=lambda code: (abs(predicted[code] - TARGET_V), abs(code - MID_CODE)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the Yarlo trim code from one reading at code 16")
    parser.add_argument("reading", help="output in volts at code 16, 27 C, 2.5 V input, 5 mA load")
    parser.add_argument("--steps", default=str(STEP_TABLE), help="step table (CSV)")
    arguments = parser.parse_args(argv)
    try:
        code = pick_code(arguments.reading, read_steps(arguments.steps))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
