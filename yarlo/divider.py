"""Yarlo feedback divider model."""

import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STEP_TABLE = ROOT / "yarlo" / "steps.csv"
SCHEMATIC_SCRIPT = ROOT / "xschem" / "yarlo_divider.py"

TARGET_V = 1.20
MID_CODE = 16
CODES = range(32)
WINDOW_STEPS = 31
VREF_RANGE = (0.45, 0.55)

# Kit rppd model card, typical sheet resistance
RSH_TYPICAL = 260.0
KAPPA = 1.85
BEND_EXTENSION = 0.18e-6
WIDTH_OFFSET_SUBCIRCUIT = 0.006e-6
WIDTH_OFFSET_CARD = 0.006e-6
CONTACT_SPEC = 35e-6
TC1 = 170e-6
TC2 = 0.4e-6
TC1_CONTACT = -950e-6
TNOM = 27.0

# Unit resistor and string
UNIT_WIDTH = 3e-6
UNIT_BENDS = 0
STEP_PARALLEL = 8
STRING_TARGET = 60e3
LENGTH_GRID = 10e-9

# At vref = 0.5 V, 258.3 steps below the code-16 tap make each step 1/620 of the string.
# The range keeps every step between 0.36 % and 0.42 % of the output for any vref.
MID_STEPS_TARGET = 620 * 0.5 / TARGET_V
MID_STEPS_RANGE = range(254, 263)


def unit_resistance(length, width=UNIT_WIDTH, bends=UNIT_BENDS, rsh=RSH_TYPICAL, temp=TNOM):
    """Resistance of one rppd unit with both contacts, as the kit's card computes it."""
    # The card adds its own 6 nm to the width that the subcircuit already widened
    delta = temp - TNOM
    width_subcircuit = width + WIDTH_OFFSET_SUBCIRCUIT
    length_effective = (bends + 1) * length + (2 / KAPPA * width_subcircuit + BEND_EXTENSION) * bends
    width_effective = width_subcircuit + WIDTH_OFFSET_CARD
    body = rsh * length_effective / width_effective * (1 + TC1 * delta + TC2 * delta ** 2)
    contacts = 2 * CONTACT_SPEC / width * (1 + TC1_CONTACT * delta)
    return body + contacts


def split_steps(steps):
    """Build a run of window steps from whole units: series units, then parallel groups."""
    units, rest = divmod(steps, STEP_PARALLEL)
    groups = [1] * units
    for parallel in (2, 4, 8):
        share = STEP_PARALLEL // parallel
        if rest >= share:
            groups.append(parallel)
            rest -= share
    return groups


@dataclass
class Divider:
    vref: float
    mid_steps: int
    total_steps: int
    unit_length: float

    @property
    def steps_below(self):
        return self.mid_steps - (WINDOW_STEPS - MID_CODE)

    @property
    def steps_above(self):
        return self.total_steps - self.steps_below - WINDOW_STEPS

    @property
    def lower(self):
        return split_steps(self.steps_below)

    @property
    def upper(self):
        return split_steps(self.steps_above)

    @property
    def window(self):
        return [STEP_PARALLEL] * WINDOW_STEPS

    def segments(self):
        """Parallel count of every string element, from vss up to vout."""
        return self.lower + self.window + self.upper

    def unit(self, rsh=RSH_TYPICAL, temp=TNOM):
        return unit_resistance(self.unit_length, rsh=rsh, temp=temp)

    def resistance_total(self, rsh=RSH_TYPICAL, temp=TNOM):
        return sum(self.unit(rsh, temp) / parallel for parallel in self.segments())

    def resistance_below(self, code, rsh=RSH_TYPICAL, temp=TNOM):
        """String resistance from vss to the tap that a code selects."""
        tap = WINDOW_STEPS - code
        elements = self.lower + self.window[:tap]
        return sum(self.unit(rsh, temp) / parallel for parallel in elements)

    def gain(self, code, rsh=RSH_TYPICAL, temp=TNOM):
        """vout/fb at a code."""
        return self.resistance_total(rsh, temp) / self.resistance_below(code, rsh, temp)

    def relative(self, code, rsh=RSH_TYPICAL, temp=TNOM):
        return self.gain(code, rsh, temp) / self.gain(MID_CODE, rsh, temp)

    def unit_count(self):
        return sum(self.segments())


def design(vref=0.5):
    """Pick the step counts whose code-16 ratio lies nearest vref/1.20 V."""
    if not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
        raise ValueError(f"vref {vref} V lies outside {VREF_RANGE[0]} V to {VREF_RANGE[1]} V")
    ratio = vref / TARGET_V

    # Take the nearest ratio, and among equals the count nearest 258.3
    candidates = []
    for mid in MID_STEPS_RANGE:
        total = round(mid / ratio)
        error = abs(mid / total / ratio - 1)
        candidates.append((round(error, 5), abs(mid - MID_STEPS_TARGET), mid, total))
    _, _, mid, total = min(candidates)

    # Size the unit so that the whole string sits at 60 kOhm at tt, 27 C
    unit_target = STRING_TARGET * STEP_PARALLEL / total
    contacts = 2 * CONTACT_SPEC / UNIT_WIDTH
    width_effective = UNIT_WIDTH + WIDTH_OFFSET_SUBCIRCUIT + WIDTH_OFFSET_CARD
    length = (unit_target - contacts) * width_effective / RSH_TYPICAL
    length = round(length / LENGTH_GRID) * LENGTH_GRID
    return Divider(vref=vref, mid_steps=mid, total_steps=total, unit_length=round(length, 12))


def table(divider):
    return [(code, divider.gain(code), divider.relative(code)) for code in CODES]


def command_line(vref):
    return f"python3 -m yarlo.divider --vref {vref:.4f} --write"


def read_vref(path=STEP_TABLE):
    """Return the vref that a step table was generated for."""
    first = Path(path).read_text().splitlines()[0]
    words = first.split()
    if not first.startswith("# Generated by") or "--vref" not in words:
        raise ValueError(f"{path} does not name its generator")
    return float(words[words.index("--vref") + 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yarlo divider step table and schematic")
    parser.add_argument("--vref", type=float, default=0.500, help="reference at tt, 27 C, in volts")
    parser.add_argument("--write", action="store_true", help="write the schematic, then the model's step table")
    arguments = parser.parse_args(argv)
    divider = design(arguments.vref)

    print(f"vref {divider.vref:.3f} V: {divider.mid_steps} of {divider.total_steps} steps below the code-16 tap, "
          f"unit {divider.unit():.2f} Ohm (l = {divider.unit_length * 1e6:.2f} um), "
          f"string {divider.resistance_total() / 1e3:.2f} kOhm, {divider.unit_count()} units in "
          f"{len(divider.segments())} elements")
    print(f"code-16 gain {divider.gain(MID_CODE):.6f} against {TARGET_V / divider.vref:.6f}")
    if not arguments.write:
        for code, gain, relative in table(divider):
            print(f"{code:2d} {gain:.6f} {relative:.6f}")
        return 0

    # Write the schematic, then the step table from the error model's copy of the same design
    subprocess.run([sys.executable, str(SCHEMATIC_SCRIPT), "--vref", f"{divider.vref:.4f}"], check=True)
    subprocess.run([sys.executable, "-m", "yarlo.model", "--vref", f"{divider.vref:.4f}", "--write-steps"],
                   check=True, cwd=ROOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
