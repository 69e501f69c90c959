"""Reference core sweep"""

import argparse
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402

FOLDER = ROOT / "build" / "work" / "refcore_vbn"
DEFAULT_CORE = ROOT / "build" / "netlists" / "yarlo_refcore.spice"
DEFAULT_BIAS = ROOT / "build" / "netlists" / "yarlo_bias.spice"
CORE = DEFAULT_CORE
CORE_WITHOUT = DEFAULT_CORE
BIAS = DEFAULT_BIAS
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-20.0, 27.0, 85.0)
SUPPLIES = (1.8, 3.3)
SEEDS = range(1, 31)

BUDGET_VCORE = (0.45, 0.55)
BUDGET_DRIFT = 0.9
BUDGET_SHIFT = 3.0
BUDGET_SIGMA = 0.8
BUDGET_LINE = 0.25
BUDGET_TAU = 0.3e-3
BUDGET_CURRENT = 1e-6
BUDGET_SETTLE = 2.0
BUDGET_LEAK = 1.0
BUDGET_UNIQUE = 1e-3
BUDGET_RSCALE = 1.0
BUDGET_RATIO = 0.3
BUDGET_LOOP = 0.2

# Every rhigh of the core and the bias generator scaled together, at 27 C
RSCALE_FACTORS = (0.75, 1.25)
RSCALE_PROCESSES = ("tt", "ss", "ff")

# Resistors whose ratio sets the core's drive, as (file, instance); an empty list means no ratio
RATIO_RESISTORS = (("core", "xr2"),)
RATIO_STEP = 1.01

# Passive corners against the transistors for the process shift at 27 C
CROSSED = (("ss", "wcs"), ("ss", "bcs"), ("ff", "wcs"), ("ff", "bcs"))

# Step of the bias generator's reference for the loop gain, around vcore's own value
LOOP_STEP = 2e-3

# High-impedance nodes whose time constant is printed
NODES = {"vcore": "vcore", "vtop": "xcore.vtop", "vbody": "xcore.vbody", "vg": "xcore.vg", "vgc": "xcore.vgc"}

# Devices and the branch each one carries
DEVICE = "@n.xcore.{}.nsg13_hv_pmos[{}]"
BRANCHES = {"left": "xm4", "right": "xm1", "bias": "xmb1", "bias_gc": "xmb2"}

# Wells on the core's nodes as area in um2 and perimeter in um, measured on the drawn fourth
# core. vcore's is D1's two wells. The kit has no n-well to substrate diode. Its deep n-well diode
# (ddnwpsub) stands in for the leakage and the capacitance, reduced to one plain diode because its
# edge breakdown terms stop the ramp with a timestep too small.
WELL_MODEL = (".model dwell d tnom=27 level=1 tlev=2 is=4.052e-18 jsw=17.26e-18 n=1.01 xti=2.112 "
              "cj=70.13e-18 mj=0.3874 vj=0.3357 cjsw=471.3e-18 mjsw=0.3 php=0.51")
# MC1 sits in a vin well of its own, so vtop has only D2's well
WELLS = [("vbody", "xcore.vbody", 283.54, 117.68),
         ("vcore", "vcore", 48.99, 48.64),
         ("vtop", "xcore.vtop", 13.01, 15.62),
         ("nd4", "xcore.nd4", 26.2, 27.12),
         ("vg", "xcore.vg", 80.04, 57.96)]

# Speed-up branch, removed from a copy of the core for the ramps without it
BRANCH = ("XCS ", "XMS1 ", "XMS2 ")
BUDGET_BRANCH_LEAK = 34e-15

OPTIONS = ".options gmin=1e-15 method=gear reltol=1e-4"

# Guesses of vin - vbody at 27 C and their slope per kelvin, tried in turn for the operating point
BODY_GUESSES = ((0.40, 0.0), (0.45, 0.0011), (0.42, 0.0011), (0.48, 0.0011), (0.50, 0.0))

# Maximum steps tried in turn for the ramps, which can stop with a timestep too small
RAMP_STEPS = ("2u", "1u", "0.5u")

SLOW_RAMP = 1e-3
SLOW_SETTLE = 15e-3
SLOW_POINT = ("ss", -20.0, 1.8)
SLOW_FROM = 1.3
BUDGET_SLOW_PEAK = 5.0


def header(point, core, mismatch=False, seed=None, bias=None):
    seed_line = f".options seed={seed}\n" if seed is not None else ""
    return f"""* refcore sweep {point.label}
{spice.model_lines(point, mismatch=mismatch)}
.temp {point.temp:g}
{OPTIONS}
{seed_line}.include {core}
.include {bias or BIAS}
"""


def scaled_netlist(source, target, factor, instances=None):
    """Copy a netlist with the length of its rhigh instances (or only the named ones) scaled."""
    lines = []
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if "rhigh" in words and (instances is None or words[0].lower() in instances):
            line = re.sub(r"\bl=([0-9.eE+-]+)u", lambda match: f"l={float(match.group(1)) * factor:.6g}u", line)
        lines.append(line)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def fixture(supply, point, guess=BODY_GUESSES[0], reference="vcore"):
    wells = "\n".join(f"Vwell_{name} {node} well_{name} 0\n"
                      f"Dwell_{name} 0 well_{name} dwell area={area:g} pj={perimeter:g}"
                      for name, node, area, perimeter in WELLS)
    vdd = point.vdd
    return f"""{supply}
Rsource vsup vin 1
Vcore_supply vin vin_core 0
Xcore vin_core 0 vcore vbn yarlo_refcore
Xbias vin 0 {reference} vbp vbpc vbnc vbn og og yarlo_bias
Cload vcore 0 30f
{wells}
{WELL_MODEL}
.nodeset v(vcore)=0.46 v(xcore.vtop)=0.92 v(xcore.ks)=0 v(vbn)=0.78 v(xcore.vbody)={vdd - guess[0] + guess[1] * (point.temp - 27):.3f} v(xcore.vg)={vdd - 0.87:.3f} v(xcore.vgc)={vdd - 1.2:.3f}
"""


def operating_deck(point, core, guess=BODY_GUESSES[0]):
    injections = "\n".join(f"Iinj_{name} 0 {node} dc 0 ac 0" for name, node in NODES.items())
    currents = "\n".join(f"let i_{name} = {DEVICE.format(device, 'ids')}" for name, device in BRANCHES.items())
    leak = " + ".join([f"abs({DEVICE.format('xm1', 'idb')})", f"abs({DEVICE.format('xm4', 'idb')})",
                       f"abs({DEVICE.format('xm3', 'idb')})"]
                      + [f"abs(i(vwell_{name}))" for name, node, _, _ in WELLS if node == "xcore.vbody"])
    impedance = []
    for name in NODES:
        impedance.append(f"""alter @iinj_{name}[acmag] = 1
ac lin 1 0.01 0.01
let r_{name} = mag(v({NODES[name]}))
print r_{name}
ac lin 1 1meg 1meg
let c_{name} = 1 / (2 * pi * 1e6 * mag(v({NODES[name]})))
print c_{name}
alter @iinj_{name}[acmag] = 0""")
    impedance = "\n".join(impedance)
    return header(point, core) + fixture(f"Vsup vsup 0 dc {point.vdd} ac 0", point, guess) + injections + f"""
.control
op
let vcore = v(vcore)
let vsg_d1 = v(vcore)
let vtop = v(xcore.vtop)
let vsg_d2 = v(xcore.vtop) - v(vcore)
let vsd_mc1 = v(xcore.n1) - v(xcore.vtop)
let v_ks = v(xcore.ks)
let i_branch = -i(v.xcore.vbranch)
let i_branch_core = -i(v.xcore.vbranch_core)
let vsb = v(vin) - v(xcore.vbody)
let vsd_m1 = v(vin) - v(xcore.n1)
let vsd_m4 = v(xcore.vbody) - v(xcore.nd4)
let v_sink = v(xcore.vg)
let v_sink_gc = v(xcore.vgc)
{currents}
let i_sb_m1 = -{DEVICE.format('xm1', 'isb')}
let i_m3 = {DEVICE.format('xm3', 'ids')}
let i_supply = i(vcore_supply)
let i_b = @n.xbias.xmf.nsg13_hv_nmos[ids]
let leak_body = {leak}
let i_m1_source = {DEVICE.format('xm1', 'ids')} - {DEVICE.format('xm1', 'isb')}
let i_m1_bulk = -{DEVICE.format('xm1', 'isb')} - {DEVICE.format('xm1', 'idb')}
let i_m1_substrate = i(vwell_vbody)
print vcore vsg_d1 vtop vsg_d2 vsd_mc1 v_ks i_branch i_branch_core vsb vsd_m1 vsd_m4 v_sink v_sink_gc {" ".join("i_" + name for name in BRANCHES)} i_sb_m1 i_m3 i_supply i_b leak_body
print i_m1_source i_m1_bulk i_m1_substrate
alter @vsup[acmag] = 1
ac lin 1 1k 1k
let psrr_db = db(v(vcore))
print psrr_db
alter @vsup[acmag] = 0
{impedance}
.endc
.end
"""


def ramp_deck(point, core, step="2u"):
    return header(point, core) + fixture(f"Vsup vsup 0 pwl(0 0 10u {point.vdd})", point) + f"""
.control
tran 0.5u 1.6m 0 {step}
meas tran v_settle find v(vcore) at=1.5m
meas tran v_end find v(vcore) at=1.6m
meas tran v_peak max v(vcore) from=10u to=1.5m
meas tran top_settle find v(xcore.vtop) at=1.5m
meas tran top_peak max v(xcore.vtop) from=10u to=1.5m
print v_settle v_end v_peak top_settle top_peak
.endc
.end
"""


def slow_ramp_deck(point, core, step="2u"):
    start = SLOW_FROM / point.vdd * SLOW_RAMP
    return header(point, core) + fixture(f"Vsup vsup 0 pwl(0 0 {SLOW_RAMP:g} {point.vdd})", point) + f"""
.control
tran 1u {SLOW_SETTLE + 0.1e-3:g} 0 {step}
meas tran v_settle find v(vcore) at={SLOW_SETTLE:g}
meas tran v_end find v(vcore) at={SLOW_SETTLE + 0.1e-3:g}
meas tran v_peak max v(vcore) from={start:g} to={SLOW_SETTLE:g}
print v_settle v_end v_peak
.endc
.end
"""


def mismatch_deck(point, core, seed):
    return header(point, core, mismatch=True, seed=seed) + fixture(f"Vsup vsup 0 dc {point.vdd}", point) + """
.control
op
let vcore = v(vcore)
print vcore
.endc
.end
"""


def resistor_deck(point, core, bias):
    return header(point, core, bias=bias) + fixture(f"Vsup vsup 0 dc {point.vdd}", point) + """
.control
op
let vcore = v(vcore)
print vcore
.endc
.end
"""


def loop_deck(point, core, vcore):
    drive = f"Vref_drive vref_drive 0 dc {vcore:.6f}\n"
    return header(point, core) + fixture(f"Vsup vsup 0 dc {point.vdd}", point, reference="vref_drive") + drive + f"""
.control
op
let vcore_low = v(vcore)
alter vref_drive = {vcore + LOOP_STEP:.6f}
op
let vcore_high = v(vcore)
let vcore_low = op1.vcore_low
let loop_gain = (vcore_high - vcore_low) / {LOOP_STEP:g}
print vcore_low vcore_high loop_gain
.endc
.end
"""


def variant_netlists(variant, folder):
    """Core and bias netlists for a resistor variant, written into the run folder."""
    if variant[0] == "rscale":
        return (scaled_netlist(CORE, folder / "core.spice", variant[1]),
                scaled_netlist(BIAS, folder / "bias.spice", variant[1]))
    if variant[0] == "ratio":
        _, file, instance = variant
        core = scaled_netlist(CORE, folder / "core.spice", RATIO_STEP, {instance} if file == "core" else set())
        bias = scaled_netlist(BIAS, folder / "bias.spice", RATIO_STEP, {instance} if file == "bias" else set())
        return core, bias
    return CORE, scaled_netlist(BIAS, folder / "bias.spice", RATIO_STEP, {"xrb"})


def core_copies(core, folder):
    """Write the core with the branch's currents into vtop and vcore brought out, and the core without the branch."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = core.read_text().splitlines(True)
    sensed = []
    for line in lines:
        # route MS2's source and MS1's gate through 0 V sources
        if line.startswith("XMS2 "):
            line = line.replace(" ks vtop ", " ks vtop_branch ")
        elif line.startswith("XMS1 "):
            line = line.replace(" ks vcore ", " ks vcore_branch ")
        elif line.startswith(".ends"):
            sensed.append("Vbranch vtop vtop_branch 0\nVbranch_core vcore vcore_branch 0\n")
        sensed.append(line)
    if "".join(sensed).count("_branch ") != 4:
        raise spice.SimulationError(f"{core} has no speed-up branch as expected")
    with_branch = folder / "core_sensed.spice"
    without = folder / "core_without_branch.spice"
    with_branch.write_text("".join(sensed))
    without.write_text("".join(line for line in lines if not line.startswith(BRANCH)))
    return with_branch, without


def simulate(task):
    kind, point, seed, variant = task
    tag = (f"{kind}_{point.label}" + (f"_seed{seed}" if seed is not None else "")
           + ("".join(f"_{item}" for item in variant) if kind == "resistor" else ""))
    folder = FOLDER / tag
    if kind in ("ramp", "ramp_without", "slow"):
        attempts = [(BODY_GUESSES[0], step) for step in RAMP_STEPS]
    else:
        attempts = [(guess, None) for guess in (BODY_GUESSES if kind in ("op", "resistor") else BODY_GUESSES[:1])]
    for number, (guess, step) in enumerate(attempts, 1):
        if kind == "resistor":
            core, bias = variant_netlists(variant, folder)
            deck = resistor_deck(point, core, bias)
        else:
            deck = {"op": lambda: operating_deck(point, CORE, guess),
                    "ramp": lambda: ramp_deck(point, CORE, step),
                    "ramp_without": lambda: ramp_deck(point, CORE_WITHOUT, step),
                    "slow": lambda: slow_ramp_deck(point, CORE, step),
                    "loop": lambda: loop_deck(point, CORE, variant[0]),
                    "mismatch": lambda: mismatch_deck(point, CORE, seed)}[kind]()
        try:
            values = spice.run(deck, folder, timeout=None)
        except spice.SimulationError:
            values = None
        if values is not None and "Transient op started" not in (folder / "run.log").read_text():
            return task, values

        # try the next guess of vbody, or a shorter step for a ramp
        if number < len(attempts):
            guess, step = attempts[number]
            retry = f"vin - vbody = {guess[0]:g} V" if step is None else f"a maximum step of {step}"
            print(f"  {tag}: simulation failed, retrying with {retry}", flush=True)
    raise spice.SimulationError(f"operating point failed in {folder}, see run.log")


def flag(ok):
    return "" if ok else " MISS"


def pct(value, reference):
    return (value / reference - 1) * 100


def run_all(tasks, jobs):
    results = {}
    with ThreadPoolExecutor(jobs) as pool:
        for done, (task, values) in enumerate(pool.map(simulate, tasks), 1):
            kind, point, seed, variant = task
            results[(kind, point.process, point.temp, point.vdd, point.passives, seed, variant)] = values
            print(f"[{done}/{len(tasks)}] {kind} {point.label}" + (f" seed {seed}" if seed else "")
                  + (f" {' '.join(str(item) for item in variant)}" if kind == "resistor" else ""), flush=True)
    return results


def main():
    global CORE, CORE_WITHOUT, BIAS, FOLDER
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default=str(DEFAULT_CORE), help="SPICE file of yarlo_refcore")
    parser.add_argument("--bias", default=str(DEFAULT_BIAS), help="SPICE file of yarlo_bias")
    parser.add_argument("--folder", default=str(FOLDER), help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--skip-mismatch", action="store_true")
    args = parser.parse_args()
    BIAS, FOLDER = Path(args.bias).resolve(), Path(args.folder).resolve()
    CORE, CORE_WITHOUT = core_copies(Path(args.core).resolve(), FOLDER)
    defaults = {process: spice.PASSIVE_SIDE[process][0] for process in PROCESSES}

    # list the runs
    tasks = [("op", spice.Point(p, t, v), None, ()) for p in PROCESSES for t in TEMPS for v in SUPPLIES]
    tasks += [("op", spice.Point(p, 27.0, v, passive), None, ()) for p, passive in CROSSED
              if passive != defaults[p] for v in SUPPLIES]
    tasks += [("ramp", spice.Point(p, t, 3.3), None, ()) for p in PROCESSES for t in TEMPS]
    tasks.append(("ramp", spice.Point("ss", -20.0, 1.8), None, ()))
    tasks += [("ramp_without", spice.Point("ss", -20.0, vdd), None, ()) for vdd in SUPPLIES]
    tasks.append(("slow", spice.Point(*SLOW_POINT), None, ()))
    resistor_variants = [("rscale", factor) for factor in RSCALE_FACTORS]
    resistor_variants += [("ratio", file, instance) for file, instance in RATIO_RESISTORS] or [("rb",)]
    tasks += [("resistor", spice.Point(p, 27.0, 3.3), None, variant)
              for p in RSCALE_PROCESSES for variant in resistor_variants]
    if not args.skip_mismatch:
        tasks += [("mismatch", spice.Point("tt", 27.0, 3.3), seed, ()) for seed in SEEDS]

    # run them, two at a time
    results = run_all(tasks, args.jobs)
    op = {key[1:4]: value for key, value in results.items() if key[0] == "op" and not key[4]}
    crossed = {(key[1], key[4], key[3]): value for key, value in results.items() if key[0] == "op" and key[4]}
    for process, passive in CROSSED:
        for vdd in SUPPLIES:
            crossed.setdefault((process, passive, vdd), op[(process, 27.0, vdd)])

    # open the loop at the bias generator's reference, driven at vcore's own value
    loop_tasks = [("loop", spice.Point(p, 27.0, 3.3), None, (op[(p, 27.0, 3.3)]["vcore"],)) for p in RSCALE_PROCESSES]
    loops = {key[1]: value for key, value in run_all(loop_tasks, args.jobs).items()}

    # print the operating points
    print()
    columns = ("point", "vcore", "Vsg D1", "vtop", "Vsg D2", "Vsd MC1", "ks", "vin-vbody", "Vsd M1", "Vsd M4", "vg",
               "vgc", "I left", "I right", "I bias", "I bias_gc", "Isb M1", "Id M3", "I_B", "line", "1 kHz")
    units = ("", "V", "V", "V", "V", "V", "V", "V", "V", "V", "V", "V", "nA", "nA", "nA", "nA", "nA", "nA", "uA",
             "mV/V", "dB")
    widths = (16, 7, 7, 7, 7, 7, 6, 9, 6, 6, 6, 6, 9, 9, 9, 9, 9, 9, 6, 7, 6)
    print(" ".join(f"{text:>{width}}" for text, width in zip(columns, widths)))
    print(" ".join(f"{text:>{width}}" for text, width in zip(units, widths)))
    for process in PROCESSES:
        for temp in TEMPS:
            line = (op[(process, temp, 3.3)]["vcore"] - op[(process, temp, 1.8)]["vcore"]) / 1.5 * 1e3
            for vdd in SUPPLIES:
                v = op[(process, temp, vdd)]
                cells = (f"{process} {temp:g}C {vdd:g}V", f"{v['vcore']:.4f}", f"{v['vsg_d1']:.4f}",
                         f"{v['vtop']:.4f}", f"{v['vsg_d2']:.4f}", f"{v['vsd_mc1']:.3f}", f"{v['v_ks']:.3f}",
                         f"{v['vsb']:.4f}", f"{v['vsd_m1']:.3f}", f"{v['vsd_m4']:.3f}",
                         f"{v['v_sink']:.3f}", f"{v['v_sink_gc']:.3f}",
                         *(f"{v['i_' + name] * 1e9:.4g}" for name in BRANCHES),
                         f"{v['i_sb_m1'] * 1e9:.4g}", f"{v['i_m3'] * 1e9:.4g}", f"{v['i_b'] * 1e6:.3f}", f"{line:.3f}", f"{v['psrr_db']:.1f}")
                print(" ".join(f"{text:>{width}}" for text, width in zip(cells, widths)))

    # print the node time constants
    print()
    print(f"{'point':>16} " + " ".join(f"{'tau ' + name:>12} {'R':>9} {'C':>8}" for name in NODES))
    print(f"{'':>16} " + " ".join(f"{'ms':>12} {'GOhm':>9} {'fF':>8}" for name in NODES))
    for process in PROCESSES:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                v = op[(process, temp, vdd)]
                cells = []
                for name in NODES:
                    tau = v[f"r_{name}"] * v[f"c_{name}"]
                    cells.append(f"{tau * 1e3:12.4g} {v[f'r_{name}'] / 1e9:9.4g} {v[f'c_{name}'] * 1e15:8.1f}")
                print(f"{process} {temp:g}C {vdd:g}V".rjust(16) + " " + " ".join(cells))

    # print M1's terminal currents
    print()
    print(f"{'point':>16} {'M1 source':>10} {'M1 bulk':>10} {'substrate':>10}")
    print(f"{'':>16} {'nA':>10} {'nA':>10} {'pA':>10}")
    for process in PROCESSES:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                v = op[(process, temp, vdd)]
                print(f"{process} {temp:g}C {vdd:g}V".rjust(16) + f" {v['i_m1_source'] * 1e9:10.4g}"
                      f" {v['i_m1_bulk'] * 1e9:10.4g} {v['i_m1_substrate'] * 1e12:10.4g}")

    # print the resistor and loop columns
    print()
    ratio_name = ", ".join(f"{instance} +1 %" for _, instance in RATIO_RESISTORS) or "no ratio, R_B alone +1 %"
    print(f"{'point':>16} {'rhigh x0.75':>12} {'rhigh x1.25':>12} {ratio_name:>26} {'loop gain':>10}")
    print(f"{'':>16} {'%':>12} {'%':>12} {'%':>26} {'':>10}")
    resistor_rows = {}
    for process in RSCALE_PROCESSES:
        base = op[(process, 27.0, 3.3)]["vcore"]
        moves = [pct(results[("resistor", process, 27.0, 3.3, "", None, variant)]["vcore"], base)
                 for variant in resistor_variants]
        gain = loops[process]["loop_gain"]
        resistor_rows[process] = (moves, gain)
        ratio_moves = moves[len(RSCALE_FACTORS):]
        ratio_cell = " ".join(f"{move:+.3f}" + (flag(abs(move) <= BUDGET_RATIO) if RATIO_RESISTORS else " (printed)")
                              for move in ratio_moves)
        print(f"{process} 27C 3.3V".rjust(16) + " " + " ".join(f"{move:+.3f}{flag(abs(move) <= BUDGET_RSCALE):5}".rjust(12)
                                                              for move in moves[:len(RSCALE_FACTORS)])
              + f" {ratio_cell:>26} {gain:7.3f}{flag(gain <= BUDGET_LOOP)}")

    # summary against the budgets
    print()
    print("Summary")
    window = [v["vcore"] for v in op.values()]
    low, high = min(window), max(window)
    print(f"vcore range {low:.4f} V to {high:.4f} V{flag(BUDGET_VCORE[0] <= low and high <= BUDGET_VCORE[1])}")
    for vdd in SUPPLIES:
        for process in PROCESSES:
            base = op[(process, 27.0, vdd)]["vcore"]
            notes = []
            for temp in (-20.0, 85.0):
                drift = pct(op[(process, temp, vdd)]["vcore"], base)
                notes.append(f"{temp:g} C {drift:+.2f} %" + flag(abs(drift) <= BUDGET_DRIFT))
            print(f"drift from 27 C, {process} {vdd:g} V: " + ", ".join(notes))
    for vdd in SUPPLIES:
        base = op[("tt", 27.0, vdd)]["vcore"]
        notes = []
        for process, passive in CROSSED:
            shift = pct(crossed[(process, passive, vdd)]["vcore"], base)
            notes.append(f"{process} {passive} {shift:+.2f} %{flag(abs(shift) <= BUDGET_SHIFT)}")
        print(f"process shift at 27 C, {vdd:g} V: " + ", ".join(notes))
    print(f"lowest Vsd at 1.8 V: M1 {min(v['vsd_m1'] for key, v in op.items() if key[2] == 1.8):.3f} V, "
          f"MC1 {min(v['vsd_mc1'] for key, v in op.items() if key[2] == 1.8):.3f} V")
    for process in RSCALE_PROCESSES:
        moves, gain = resistor_rows[process]
        notes = [f"x{factor:g} {move:+.3f} %{flag(abs(move) <= BUDGET_RSCALE)}" for factor, move in zip(RSCALE_FACTORS, moves)]
        if RATIO_RESISTORS:
            notes += [f"{instance} +1 % {move:+.3f} %{flag(abs(move) <= BUDGET_RATIO)}"
                      for (_, instance), move in zip(RATIO_RESISTORS, moves[len(RSCALE_FACTORS):])]
        else:
            notes.append(f"no ratio, R_B alone +1 % {moves[-1]:+.3f} %")
        notes.append(f"loop gain {gain:.3f}{flag(gain <= BUDGET_LOOP)}")
        print(f"resistors at {process} 27 C 3.3 V: " + ", ".join(notes))
    lines = {key: (op[(key[0], key[1], 3.3)]["vcore"] - op[(key[0], key[1], 1.8)]["vcore"]) / 1.5 * 1e3
             for key in {(p, t) for p in PROCESSES for t in TEMPS}}
    worst = max(lines.values(), key=abs)
    print(f"line, worst point {worst:.3f} mV/V{flag(abs(worst) <= BUDGET_LINE)}")
    psrr = max(v["psrr_db"] for v in op.values())
    print(f"vin to vcore at 1 kHz, worst {psrr:.1f} dB (a filter of 30 dB follows, -64 dB is needed at vref)")
    for vdd in SUPPLIES:
        v = op[("ss", -20.0, vdd)]
        notes = []
        for name in NODES:
            tau = v[f"r_{name}"] * v[f"c_{name}"]
            notes.append(f"{name} {tau * 1e3:.3g} ms" + flag(tau <= BUDGET_TAU))
        print(f"time constants at ss -20 C {vdd:g} V: " + ", ".join(notes))
    total = op[("ff", 85.0, 3.3)]["i_supply"]
    print(f"core current at ff 85 C 3.3 V {total * 1e9:.1f} nA, I_B excluded{flag(total <= BUDGET_CURRENT)}")
    bias = [v["i_b"] for v in op.values()]
    print(f"I_B from {min(bias) * 1e6:.3f} uA to {max(bias) * 1e6:.3f} uA")
    headroom = min(min(v["v_sink"], v["v_sink_gc"]) for key, v in op.items() if key[2] == 1.8)
    print(f"lowest sink drain at 1.8 V {headroom:.3f} V")
    for process in PROCESSES:
        for vdd in SUPPLIES:
            v = op[(process, 85.0, vdd)]
            share = v["leak_body"] / v["i_left"] * 100
            print(f"leakage into vbody at {process} 85 C {vdd:g} V {v['leak_body'] * 1e12:.3g} pA, "
                  f"{share:.3f} % of the left branch{flag(share < BUDGET_LEAK)}")
    if not args.skip_mismatch:
        samples = [results[("mismatch", "tt", 27.0, 3.3, "", seed, ())]["vcore"] for seed in SEEDS]
        sigma = statistics.stdev(samples) / statistics.mean(samples) * 100
        print(f"mismatch at tt 27 C 3.3 V, {len(samples)} seeds: mean {statistics.mean(samples):.4f} V, "
              f"sigma/mean {sigma:.3f} %{flag(sigma <= BUDGET_SIGMA)}")
    for node, key in (("vtop", "i_branch"), ("vcore", "i_branch_core")):
        print(f"speed-up branch current into {node}, off (positive into the node):")
        for process in PROCESSES:
            cells = []
            for temp in TEMPS:
                for vdd in SUPPLIES:
                    current = op[(process, temp, vdd)][key]
                    cells.append(f"{temp:g} C {vdd:g} V {current * 1e15:+.3g} fA{flag(abs(current) <= BUDGET_BRANCH_LEAK)}")
            print(f"  {process}: " + ", ".join(cells))
    print("10 us ramp from 0 V (vcore and vtop at 1.5 ms and their peaks after the ramp, against the operating point):")
    for key, values in sorted(results.items(), key=lambda item: (item[0][1], item[0][2], item[0][3])):
        kind, process, temp, vdd = key[:4]
        if kind not in ("ramp", "ramp_without"):
            continue
        final = op[(process, temp, vdd)]["vcore"]
        settle = pct(values["v_settle"], final)
        peak = pct(values["v_peak"], final)
        top = op[(process, temp, vdd)]["vtop"]
        label = "without the branch" if kind == "ramp_without" else "with the branch"
        print(f"  {process} {temp:g} C {vdd:g} V {label}: vcore at 1.5 ms {values['v_settle']:.4f} V ({settle:+.2f} %"
              f"{flag(abs(settle) <= BUDGET_SETTLE) if kind == 'ramp' else ''}), peak {values['v_peak']:.4f} V ({peak:+.2f} %), "
              f"vtop at 1.5 ms {pct(values['top_settle'], top):+.2f} %, peak {pct(values['top_peak'], top):+.2f} %")
    values = results[("slow", *SLOW_POINT, "", None, ())]
    final = op[SLOW_POINT]["vcore"]
    settle = pct(values["v_settle"], final)
    peak = pct(values["v_peak"], final)
    print(f"{SLOW_RAMP * 1e3:g} ms ramp at {SLOW_POINT[0]} {SLOW_POINT[1]:g} C {SLOW_POINT[2]:g} V: "
          f"at {SLOW_SETTLE * 1e3:g} ms {values['v_settle']:.4f} V ({settle:+.2f} %{flag(abs(settle) <= BUDGET_SETTLE)}), "
          f"peak after vin passes {SLOW_FROM:g} V {values['v_peak']:.4f} V ({peak:+.2f} %{flag(peak <= BUDGET_SLOW_PEAK)})")
    # the ramps without the branch are printed only
    offsets = [results[key]["v_end"] - op[key[1:4]]["vcore"] for key in results if key[0] in ("ramp", "slow")]
    worst_offset = max(offsets, key=abs)
    print(f"ramp end at 1.6 ms against the operating point, worst {worst_offset * 1e3:+.3f} mV"
          f"{flag(abs(worst_offset) <= BUDGET_UNIQUE)}")
    if math.isnan(psrr):
        sys.exit(1)


if __name__ == "__main__":
    main()
