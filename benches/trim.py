"""Yarlo trim bench: one reading, the procedure's code, then the trimmed output."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yarlo import trim  # noqa: E402
from yarlo.session import Session  # noqa: E402
from yarlo.spice import SimulationError  # noqa: E402

READING_TEMP_C = 27.0
TESTER_SUPPLY_V = 2.5
TESTER_LOAD_A = 5e-3
SUPPLIES_V = (1.8, 3.3)
LOADS_A = (0.0, 10e-3)

CIRCUIT = """* Yarlo trim evaluation
.include {header}
.include {netlist}
.include {root}/spice/yarlo.spice
.options method=gear reltol=1e-4
.param supply_v={supply} load_a={load} bit0=0 bit1=0 bit2=0 bit3=0 bit4=1

vsupply supply 0 {{supply_v}}
rsupply supply vin 1
vtrim0 trim0 0 {{bit0 * supply_v}}
vtrim1 trim1 0 {{bit1 * supply_v}}
vtrim2 trim2 0 {{bit2 * supply_v}}
vtrim3 trim3 0 {{bit3 * supply_v}}
vtrim4 trim4 0 {{bit4 * supply_v}}
xdut vin 0 vout trim0 trim1 trim2 trim3 trim4 yarlo
* Resistive load, since an ideal current sink defeats the operating point
rload vout 0 {{1.2 / max(load_a, 1e-12)}}
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def output(session, temp, supply, load, code):
    for bit in range(5):
        session.command(f"alterparam bit{bit}={(code >> bit) & 1}")
    session.command(f"alterparam supply_v={supply}")
    session.command(f"alterparam load_a={load}")
    session.command("reset")
    session.command(f"option temp={temp}")
    return session.operating_point(["v(vout)"])["v(vout)"]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner_temp = float(environment("SIGNOFF_TEMP"))
    session = Session(folder)
    session.load(CIRCUIT.format(header=header, netlist=netlist, root=ROOT,
                                supply=TESTER_SUPPLY_V, load=TESTER_LOAD_A))

    # Take the reading at the tester point
    reading = output(session, READING_TEMP_C, TESTER_SUPPLY_V, TESTER_LOAD_A, trim.MID_CODE)
    print(f"reading_temp_c = {READING_TEMP_C:g}")
    print(f"reading_v = {reading:.6f}")

    # Pick the code
    code = trim.pick_code(reading)
    print(f"code = {code}")

    # Evaluate the trimmed part at its own corner
    trimmed = output(session, corner_temp, TESTER_SUPPLY_V, TESTER_LOAD_A, code)
    print(f"trimmed_v = {trimmed:.6f}")
    for supply in SUPPLIES_V:
        for load in LOADS_A:
            value = output(session, corner_temp, supply, load, code)
            error = abs(value - trim.TARGET_V) / trim.TARGET_V * 100
            print(f"# {supply:g} V, {load * 1e3:g} mA: {value:.6f} V")
            print(f"error_pct = {error:.4f}")
            if supply == min(SUPPLIES_V) and load == max(LOADS_A):
                dropout = abs(value - trimmed) / trimmed * 100
    print(f"dropout_pct = {dropout:.4f}")
    session.write_log()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, trim.TrimError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
