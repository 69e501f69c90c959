#!/usr/bin/env python3
"""Yarlo divider block testbench."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yarlo import divider as model  # noqa: E402
import spice  # noqa: E402

WORK = ROOT / "build" / "work" / "divider"
run_folder = WORK
CELL = "yarlo_divider"
BITS = 5
VOUT = 1.20
OPEN_LEVEL = (0, 0, 0, 0, 1)

# Source impedances of the bench
VOUT_SOURCE_OHM = 10
PIN_SOURCE_OHM = 1e3
FB_LOAD = "50f"

# Limits, the table's one in shares of the local step (0.001 is 0.1 % of a step)
TABLE_LIMIT_STEP = 0.001
PULL_LIMIT_NA = 100
LEAK_LIMIT_STEP = 0.01
STARTUP_LIMIT_US = 100
SPREAD_LIMIT_PCT = 0.05
SPREAD_SEEDS = range(1, 31)
STARTUP_RAMP = "10u"
STARTUP_STEP = "20n"
STARTUP_STOP = "300u"
PULL_CORNERS = [(process, temp) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-20, 27, 85)]


def step_pct(divider, code):
    """Output step between a code and its upper neighbour (code 31 takes the step below it)."""
    lower = min(code, 30)
    return (divider.gain(lower + 1) / divider.gain(lower) - 1) * 100


def probes():
    """Operating-point current of every inverter PMOS and of the pull bias diode, named from the netlist."""
    inverters, bias = [], []
    for line in spice.netlist(CELL).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_hv_pmos":
            name = f"@n.xdut.{words[0].lower()}.nsg13_hv_pmos[ids]"
            if words[1].endswith("_b") and words[3] == "vin":
                inverters.append(name)
            elif words[1] == words[2] == "pull_bias":
                bias.append(name)
    if len(inverters) != BITS or len(bias) != 1:
        print(f"FAIL {CELL}: found {len(inverters)} inverters and {len(bias)} pull bias diodes")
        sys.exit(1)
    return [f"let iinv = {' + '.join(f'abs({name})' for name in inverters)}",
            f"let ibias = abs({bias[0]})", "print iinv ibias"]


def bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def deck(point, vin, body, control):
    return "\n".join([
        f"* {CELL} block bench at {point.label}",
        spice.model_lines(point),
        f".temp {point.temp:g}",
        ".options method=gear reltol=1e-4",
        f".include {CELL}.spice",
        f"Vin vin 0 {vin}",
        f"Vforce vforce 0 {VOUT}",
        f"Rforce vforce vout {VOUT_SOURCE_OHM}",
        f"Cfb fb 0 {FB_LOAD}",
        f"Xdut vin 0 vout trim0 trim1 trim2 trim3 trim4 fb {CELL}",
        body,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def driven_pins(levels, vin):
    lines = []
    for bit, level in enumerate(levels):
        lines.append(f"Vtrim{bit} drive{bit} 0 {vin * level}")
        lines.append(f"Rtrim{bit} drive{bit} trim{bit} {PIN_SOURCE_OHM}")
    return "\n".join(lines)


def set_pins(levels, vin):
    return "\n".join(f"alter vtrim{bit} dc = {vin * level}" for bit, level in enumerate(levels))


def simulate(text, folder):
    try:
        return spice.run(text, run_folder / folder)
    except spice.SimulationError as error:
        print(f"FAIL {error}")
        sys.exit(1)


def need(figures, names, folder):
    missing = [name for name in names if name not in figures]
    if missing:
        print(f"FAIL {folder}: ngspice printed no {', '.join(missing[:4])}")
        sys.exit(1)


def code_sweep(point, vin, folder):
    """Operating point of every code; returns fb/vout and fb minus the selected tap."""
    control = []
    for code in model.CODES:
        tap = model.WINDOW_STEPS - code
        control += [set_pins(bits(code), vin), "op",
                    f"let ratio_{code} = v(fb)/v(vout)",
                    f"let shift_{code} = v(fb) - v(xdut.tap{tap})",
                    f"print ratio_{code} shift_{code}"]
        if code == model.MID_CODE:
            control += ["let idiv = -i(vforce)", "let ivin = -i(vin)", "print idiv ivin"] + probes()
    figures = simulate(deck(point, vin, driven_pins(bits(0), vin), "\n".join(control)), folder)
    names = [f"ratio_{code}" for code in model.CODES] + [f"shift_{code}" for code in model.CODES]
    names += ["idiv", "iinv", "ibias"]
    need(figures, names, folder)
    return figures


def open_pins(point, vin):
    control = ["op"] + [f"let level{bit} = v(trim{bit})" for bit in range(BITS)]
    control += [f"print {' '.join(f'level{bit}' for bit in range(BITS))}", "let ratio = v(fb)/v(vout)", "print ratio"]
    figures = simulate(deck(point, vin, "", "\n".join(control)), "open")
    names = [f"level{bit}" for bit in range(BITS)] + ["ratio"]
    need(figures, names, "open")
    levels = [int(figures[f"level{bit}"] > vin / 2) for bit in range(BITS)]
    return sum(level << bit for bit, level in enumerate(levels)), figures


def fb_resistance(point, vin, codes=(0, 16, 31)):
    """Source resistance seen at fb, from a 1 A AC test current at 1 Hz."""
    control = []
    for code in codes:
        control += [set_pins(bits(code), vin), "ac lin 1 1 1", f"let rfb_{code} = mag(v(fb))", f"print rfb_{code}"]
    body = driven_pins(bits(0), vin) + "\nItest 0 fb DC 0 AC 1"
    folder = f"rfb_{point.label}"
    figures = simulate(deck(point, vin, body, "\n".join(control)), folder)
    need(figures, [f"rfb_{code}" for code in codes], folder)
    return {code: figures[f"rfb_{code}"] for code in codes}


def hold_currents(point, vin, offset=0.1):
    """Pull current with each pin held 0.1 V off its open level."""
    levels = [vin - offset if level else offset for level in OPEN_LEVEL]
    body = "\n".join(f"Vtrim{bit} drive{bit} 0 {level}\nRtrim{bit} drive{bit} trim{bit} {PIN_SOURCE_OHM}"
                     for bit, level in enumerate(levels))
    control = ["op"] + [f"let hold{bit} = abs(i(vtrim{bit}))" for bit in range(BITS)]
    control.append(f"print {' '.join(f'hold{bit}' for bit in range(BITS))}")
    figures = simulate(deck(point, vin, body, "\n".join(control)), "hold")
    need(figures, [f"hold{bit}" for bit in range(BITS)], "hold")
    return [figures[f"hold{bit}"] for bit in range(BITS)]


def start_up(point, vin):
    """Open pins through a vin and vout ramp; returns the last time that any pin read other than code 16."""
    control = [f"tran {STARTUP_STEP} {STARTUP_STOP}",
               f"wrdata startup.txt v(vin) {' '.join(f'v(trim{bit})' for bit in range(BITS))}",
               "let done = 1", "print done"]
    body = f"Vramp ramp 0 PWL(0 0 {STARTUP_RAMP} {vin})\nRramp ramp vin 1"
    text = deck(point, vin, body, "\n".join(control)).replace(f"Vin vin 0 {vin}\n", "")

    # Let vout rise with the input, since the pull-downs are gated from it
    text = text.replace(f"Vforce vforce 0 {VOUT}", f"Vforce vforce 0 PWL(0 0 {STARTUP_RAMP} {VOUT})")
    folder = run_folder / f"startup_{point.label}"
    figures = simulate(text, folder.name)
    need(figures, ["done"], folder.name)
    rows = [[float(word) for word in line.split()] for line in (folder / "startup.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("t", "T"))]
    wrong = 0.0
    for row in rows:
        time, supply = row[0], row[1]
        levels = [row[3 + 2 * bit] > supply / 2 for bit in range(BITS)]
        if levels != [bool(level) for level in OPEN_LEVEL]:
            wrong = time
    final = [rows[-1][3 + 2 * bit] for bit in range(BITS)]
    return wrong, final


def spread(vin):
    """Code-16 tap ratio over mismatch samples at tt, 27 C, one run a seed."""
    point = spice.Point("tt", 27.0, vin)
    ratios = []
    for seed in SPREAD_SEEDS:
        text = deck(point, vin, driven_pins(bits(model.MID_CODE), vin), "op\nlet ratio = v(fb)/v(vout)\nprint ratio")
        text = text.replace(spice.model_lines(point), spice.model_lines(point, mismatch=True) + f"\n.options seed={seed}")
        figures = simulate(text, "spread")
        need(figures, ["ratio"], "spread")
        ratios.append(figures["ratio"])
        if seed % 10 == 0:
            print(f"  {seed} samples")
    return ratios


def pins_at_rails(point, vin=3.3):
    """Pull currents with every pin at its opposite rail, then bias and inverter currents at code 16."""
    opposite = [1 - level for level in OPEN_LEVEL]
    control = ["op"]
    control += [f"let pull{bit} = abs(i(vtrim{bit}))" for bit in range(BITS)]
    control += [f"print {' '.join(f'pull{bit}' for bit in range(BITS))}"]
    control += [set_pins(OPEN_LEVEL, vin), "op"] + probes()
    folder = f"pins_{point.process}_{point.temp:g}"
    figures = simulate(deck(point, vin, driven_pins(opposite, vin), "\n".join(control)), folder)
    need(figures, [f"pull{bit}" for bit in range(BITS)] + ["iinv", "ibias"], folder)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating points of yarlo_divider against its step table")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vin", type=float, default=1.8)
    parser.add_argument("--passives", default="", choices=["", "typ", "wcs", "bcs"], help="cross the resistors")
    arguments = parser.parse_args(argv)
    point = spice.Point(arguments.process, arguments.temp, arguments.vin, arguments.passives)
    vin = arguments.vin
    global run_folder
    run_folder = WORK / point.label
    spice.netlist(CELL)

    # Step table
    vref = model.read_vref()
    divider = model.design(vref)
    table = {code: 1 / gain for code, gain, _ in model.table(divider)}
    print(f"step table for vref {vref:.3f} V, bench point {point.label}")

    # Every code against the table
    print(f"code sweep: 32 operating points at {point.label}")
    figures = code_sweep(point, vin, f"sweep_{point.label}")
    print(" code  fb/vout sim  fb/vout table  error %   error/step")
    worst = (0.0, 0.0, 0)
    for code in model.CODES:
        simulated = figures[f"ratio_{code}"]
        error = (simulated / table[code] - 1) * 100
        share = error / step_pct(divider, code)
        print(f"  {code:2d}  {simulated:.7f}    {table[code]:.7f}     {error:+.5f}  {share:+.5f}")
        if abs(share) > abs(worst[1]):
            worst = (error, share, code)
    print(f"table_error_pct = {worst[0]:.6f}")
    print(f"table_error_step = {worst[1]:.6f}")
    print(f"table_error_code = {worst[2]}")
    print(f"divider_ua = {figures['idiv'] * 1e6:.4f}")
    print(f"inverter_iq_na = {figures['iinv'] * 1e9:.4f}")
    print(f"pull_bias_na = {figures['ibias'] * 1e9:.4f}")
    print(f"vin_current_na = {figures['ivin'] * 1e9:.4f}")
    failed = abs(worst[1]) > TABLE_LIMIT_STEP

    # Source resistance at fb
    for code, resistance in fb_resistance(point, vin).items():
        print(f"fb_source_kohm_code{code} = {resistance / 1e3:.3f}")

    # Open pins
    print(f"open pins at {point.label}")
    code, opened = open_pins(point, vin)
    levels = " ".join(f"{opened[f'level{bit}']:.3f}" for bit in range(BITS))
    print(f"open pin levels trim0..trim4 (V): {levels}")
    print(f"open_code = {code}")
    print(f"open_ratio_error_pct = {(opened['ratio'] / table[model.MID_CODE] - 1) * 100:.6f}")
    failed |= code != model.MID_CODE
    hold = hold_currents(point, vin)
    print(f"holding current 0.1 V off the open level, trim0..trim4 (nA): {' '.join(f'{current * 1e9:.2f}' for current in hold)}")
    print(f"hold_min_na = {min(hold) * 1e9:.3f}")

    # Open pins through a supply ramp
    print(f"start-up: open pins through a {STARTUP_RAMP} vin ramp at {point.label}")
    wrong, final = start_up(point, vin)
    print(f"open pin levels at {STARTUP_STOP} (V): {' '.join(f'{level:.3f}' for level in final)}")
    print(f"startup_code16_after_us = {wrong * 1e6:.3f}")
    failed |= wrong * 1e6 > STARTUP_LIMIT_US

    # Pulls and inverters at 3.3 V over the corners
    print("pull currents at 3.3 V, pins at the opposite rail")
    print(" corner      trim0    trim1    trim2    trim3    trim4   bias (nA)   inverters (pA)")
    worst_pull = (0.0, "")
    for process, temp in PULL_CORNERS:
        pins = pins_at_rails(spice.Point(process, temp, 3.3))
        currents = [pins[f"pull{bit}"] * 1e9 for bit in range(BITS)]
        print(f" {process} {temp:4d} C  " + " ".join(f"{current:8.3f}" for current in currents)
              + f" {pins['ibias'] * 1e9:8.3f}   {pins['iinv'] * 1e12:10.4f}")
        for bit, current in enumerate(currents):
            if current > worst_pull[0]:
                worst_pull = (current, f"trim{bit} {process} {temp} C")
    print(f"pull_max_na = {worst_pull[0]:.4f}")
    print(f"worst pull: {worst_pull[1]}")
    failed |= worst_pull[0] > PULL_LIMIT_NA

    # Mismatch of the code-16 ratio
    print(f"mismatch: {len(SPREAD_SEEDS)} samples of the code-16 ratio at tt, 27 C")
    ratios = spread(vin)
    mean = sum(ratios) / len(ratios)
    sigma = (sum((ratio - mean) ** 2 for ratio in ratios) / (len(ratios) - 1)) ** 0.5
    print(f"spread_mean_error_pct = {(mean / table[model.MID_CODE] - 1) * 100:.5f}")
    print(f"spread_sigma_pct = {sigma / mean * 100:.5f}")
    failed |= sigma / mean * 100 > SPREAD_LIMIT_PCT

    # Tree leakage at ff, 85 C
    hot = spice.Point("ff", 85.0, vin)
    print(f"tree leakage: 32 operating points at {hot.label}")
    leak = code_sweep(hot, vin, f"sweep_{hot.label}")
    shifts = {code: leak[f"shift_{code}"] for code in model.CODES}
    code = max(shifts, key=lambda code: abs(shifts[code]))
    step_volts = VOUT * table[code] * step_pct(divider, code) / 100
    print(f"leak_shift_uv = {shifts[code] * 1e6:.4f}")
    print(f"leak_shift_code = {code}")
    print(f"leak_shift_step = {shifts[code] / step_volts:.6f}")
    hot_error = max(((leak[f"ratio_{code}"] / table[code] - 1) * 100 for code in model.CODES), key=abs)
    print(f"hot_table_error_pct = {hot_error:.6f}")
    failed |= abs(shifts[code] / step_volts) > LEAK_LIMIT_STEP

    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
