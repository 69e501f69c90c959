"""Yarlo trim bench: one reading, the procedure's code, then the trimmed output."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from yarlo import trim  # noqa: E402
from bench import Macro, settle, show  # noqa: E402
from spice import SimulationError  # noqa: E402

READING_TEMP_C = 27.0
TESTER_SUPPLY_V = 2.5
TESTER_LOAD_A = 5e-3
SUPPLIES_V = (1.8, 3.3)
LOADS_A = (0.0, 10e-3)

# Tester power-up: a 100 us ramp unless told. The step is held short through the ramp and at
# least 0.5 ms, and a slow ramp lets it grow to a thousandth of the ramp.
TESTER_RAMP_S = 100e-6
TESTER_STEP_S = 0.5e-6
TESTER_HOLD_S = 0.5e-3
RAMP_STEPS = 1000

# Trim pins driven from the supply, and a resistive load, since an ideal current sink defeats
# the operating point
BODY = """vtrim0 trim0 0 {bit0 * supply_v}
vtrim1 trim1 0 {bit1 * supply_v}
vtrim2 trim2 0 {bit2 * supply_v}
vtrim3 trim3 0 {bit3 * supply_v}
vtrim4 trim4 0 {bit4 * supply_v}
xdut vin 0 vout trim0 trim1 trim2 trim3 trim4 yarlo
rload vout 0 {1.2 / max(load_a, 1e-12)}
"""


def bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}


def output(macro, temp, supply, load, code):
    """Return vout at one point, powering the macro up again where the nodesets do not hold."""
    macro.change(temp=temp, supply_v=supply, load_a=load, **bits(code))
    try:
        return macro.operating_point()["v(vout)"]
    except SimulationError as error:
        print(f"# {supply:g} V, {load * 1e3:g} mA, code {code}: {error}, powering up again", flush=True)
        macro.power_up()
        return macro.operating_point(near=macro.powered_vout)["v(vout)"]


def tester_wait(macro, settled, wait_s, ramp_s):
    """Power up from zero as the tester does and compare the reading, taken the wait after the ramp ends,
    with the settled output."""
    read_s = ramp_s + wait_s
    step_s = max(TESTER_STEP_S, ramp_s / RAMP_STEPS)
    reading, _ = settle(macro, ramp_s, read_s, step_s, max(ramp_s, TESTER_HOLD_S), curve="tester_curve")
    show("ramp_ms", ramp_s * 1e3)
    show("wait_ms", wait_s * 1e3)
    show("tester_reading_v", reading)
    show("wait_error_pct", abs(reading - settled) / settled * 100)


def main():
    parser = argparse.ArgumentParser(description="Trim one part, or time the tester's wait with --wait-ms")
    parser.add_argument("--wait-ms", type=float, help="power up from zero and read the output this long after the ramp")
    parser.add_argument("--ramp-ms", type=float,
                        help=f"the tester's supply ramp from zero to 2.5 V, with --wait-ms (default {TESTER_RAMP_S * 1e3:g})")
    arguments = parser.parse_args()
    if arguments.ramp_ms is not None and arguments.wait_ms is None:
        parser.error("--ramp-ms needs --wait-ms")
    for name in ("wait_ms", "ramp_ms"):
        value = getattr(arguments, name)
        if value is not None and not value > 0:
            parser.error(f"--{name.replace('_', '-')} must be a positive number of milliseconds")
    ramp_s = TESTER_RAMP_S if arguments.ramp_ms is None else arguments.ramp_ms * 1e-3
    corner_temp = float(Macro.corner_temp())
    macro = Macro(BODY, {"supply_v": TESTER_SUPPLY_V, "supply_ac": 0, "load_a": TESTER_LOAD_A,
                         **bits(trim.MID_CODE)})

    # Take the reading at the tester point and 27 C
    macro.temp = READING_TEMP_C
    macro.power_up()
    reading = macro.operating_point(near=macro.powered_vout)["v(vout)"]
    show("reading_temp_c", READING_TEMP_C)
    show("reading_v", reading)
    if arguments.wait_ms is not None:
        tester_wait(macro, reading, arguments.wait_ms * 1e-3, ramp_s)
        macro.finish()
        return

    # Pick the code
    code = trim.pick_code(f"{reading:.4f}")
    show("code", code)

    # Evaluate the trimmed part at its own corner
    trimmed = output(macro, corner_temp, TESTER_SUPPLY_V, TESTER_LOAD_A, code)
    show("trimmed_v", trimmed)
    dropout = None
    for supply in SUPPLIES_V:
        for load in LOADS_A:
            value = output(macro, corner_temp, supply, load, code)
            print(f"# {supply:g} V, {load * 1e3:g} mA: {value:.6f} V", flush=True)
            show("error_pct", abs(value - trim.TARGET_V) / trim.TARGET_V * 100)
            if supply == min(SUPPLIES_V) and load == max(LOADS_A):
                dropout = abs(value - trimmed) / trimmed * 100
    show("dropout_pct", dropout)
    macro.finish()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
