"""Yarlo regulation at code 16"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from yarlo.bench import Macro, parameter, show  # noqa: E402
from yarlo.spice import SimulationError  # noqa: E402

# Pins at code 16 and a resistive load, since an ideal current sink defeats the operating point
BODY = """xdut vin 0 vout 0 0 0 0 vin yarlo
rload vout 0 {1.2 / max(load_a, 1e-12)}
"""


def main():
    supply = parameter("vdd")
    load = parameter("iload")
    macro = Macro(BODY, {"supply_v": supply, "supply_ac": 0, "load_a": load})
    macro.power_up()
    vout = macro.operating_point(near=macro.powered_vout)["v(vout)"]
    show("vout", vout)
    show("error_pct", abs(vout - 1.2) / 1.2 * 100)
    macro.finish()


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"regulation bench: {error}", file=sys.stderr)
        sys.exit(1)
