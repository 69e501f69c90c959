"""Corner crossings"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import refcore_sweep  # noqa: E402
import spice  # noqa: E402

WORK = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "yarlo.toml"
LIMITS = ROOT / "signoff" / "yarlo.limits.toml"

# A stalled run is stopped after this long and counted as a failure
TIMEOUT_S = 3600

# Benches run in process groups of their own, so an interrupt must stop them by hand
RUNNING = set()


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float

    def point(self, temp=None):
        return spice.Point(self.process, self.temp if temp is None else temp, self.vdd, self.passives)


CASES = [
    Case("ss_hot_low", "ss", "wcs", 85.0, 1.8),
    Case("ff_cold_high", "ff", "bcs", -20.0, 3.3),
    Case("ff_hot_low", "ff", "bcs", 85.0, 1.8),
    Case("ss_bcs", "ss", "bcs", -20.0, 1.8),
    Case("ff_wcs", "ff", "wcs", 85.0, 3.3),
    Case("ss_bcs_high", "ss", "bcs", -20.0, 3.3),
    Case("ff_wcs_low", "ff", "wcs", 85.0, 1.8),
]

UNSETTLED = "unsettled power-up"

# Macro runs as folder name, bench and row parameters
MACRO_RUNS = [
    ("regulation_0ma", "regulation", {"iload": 0.0}),
    ("regulation_10ma", "regulation", {"iload": 0.01}),
    ("loop_10ua", "loop", {"iload": 1e-5}),
    ("loop_10ma", "loop", {"iload": 0.01}),
    ("psrr", "psrr", {}),
    ("bias_loop", "bias_loop", {}),
    ("startup", "startup", {"rload": 1e9}),
]


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    reason: str = ""
    notes: list = field(default_factory=list)
    seconds: float = 0.0


def load_config():
    """Return the leaf cells, the spice options and every [[spec]] row by name."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    specs = {row["name"]: row for row in limits.get("spec", []) + config.get("spec", [])}
    return config["library"]["cells"], config.get("spice", {}).get("options", ""), specs


def header_text(case, parameters, options):
    """Write the header that signoff would write for this point."""
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    values = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    lines = [f"* {case.name} {values}", spice.model_lines(case.point()),
             f".include {models / 'sg13g2_bondpad.lib'}",
             f".option seed=1 {options}".rstrip(), f".temp {case.temp:g}"]
    lines += [f".param {name}={value:g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# Extracted netlists of the drawn blocks, which the macro runs use in place of their schematics
EXTRACTED = {}


def cells_text(cells):
    return "* Yarlo leaf cells\n" + "".join(f".include {EXTRACTED.get(cell, spice.netlist(cell))}\n"
                                            for cell in cells)


def execute(command, folder, environment=None):
    """Run one command in a process group of its own, keep its output in bench.log, and return
    its exit status (None after a timeout) and its output."""
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    RUNNING.add(process)
    try:
        stdout, stderr = process.communicate(timeout=TIMEOUT_S)
        status = process.returncode
    except subprocess.TimeoutExpired:
        # Stop the whole group, since the divider bench runs ngspice as a child of its own
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        status = None
    finally:
        RUNNING.discard(process)
    (folder / "bench.log").write_text(stdout + stderr)
    return status, stdout, stderr


def stop_running():
    for process in list(RUNNING):
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def last_line(text, prefix=""):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix) and line.strip()]
    return lines[-1] if lines else ""


def shorten(text, length=90):
    text = text.strip()
    return text if len(text) <= length else text[:length - 3].rstrip() + "..."


def fresh(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def run_macro(case, name, bench, parameters, cells, options):
    folder = fresh(WORK / case.name / name)
    values = {"vdd": case.vdd, **parameters}
    (folder / "header.spice").write_text(header_text(case, values, options))
    (folder / "cells.spice").write_text(cells_text(cells))

    # Pass the point as signoff does, and nothing left over from a calling signoff
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(OMP_NUM_THREADS="1", SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_TEMP=f"{case.temp:g}")
    environment.update({f"SIGNOFF_{key.upper()}": f"{value:g}" for key, value in values.items()})

    status, stdout, stderr = execute([sys.executable, str(ROOT / "benches" / "macro.py"), bench], folder,
                                     environment)
    result = Result(figures=spice.figures(stdout))
    if "the longest power-up had not settled" in stdout:
        result.notes.append(UNSETTLED)
    if status is None:
        result.reason = f"timed out after {TIMEOUT_S} s"
    elif status != 0:
        message = last_line(stderr) or f"exit status {status}"
        result.reason = message.split(": ", 1)[-1] if message.startswith(f"{bench} bench:") else message
    else:
        # Take the bench's reason from after its first figure, past the notes of its power-up
        figure = re.search(r"^\s*[A-Za-z_][\w.]*\s*=", stdout, re.M)
        result.reason = last_line(stdout[figure.start():] if figure else stdout, "#").lstrip("# ")
    return result


REFCORE_OP = """.control
op
let vcore = v(vcore)
let vsb = v(vin) - v(xcore.vbody)
let i_left = {left}
print vcore vsb i_left
.endc
.end
"""

REFCORE_SWEEP = """.control
dc temp {start:g} {stop:g} {step:g}
let vcore = v(vcore)[{last}]
let vsb = v(vin)[{last}] - v(xcore.vbody)[{last}]
print vcore vsb
.endc
.end
"""


def ngspice_reason(folder):
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    for prefix in ("doAnalyses:", "Error:"):
        line = last_line(log, prefix)
        if line:
            return "ngspice: " + line.split(":", 1)[1].strip()
    return f"ngspice failed, see {folder.relative_to(ROOT)}/run.log"


def refcore_once(folder, point, control):
    deck = (refcore_sweep.header(point, refcore_sweep.DEFAULT_CORE)
            + refcore_sweep.fixture(f"Vsup vsup 0 dc {point.vdd}", point) + control)
    try:
        figures = spice.run(deck, folder, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return Result(reason=f"timed out after {TIMEOUT_S} s")
    except spice.SimulationError:
        return Result(reason=ngspice_reason(folder))
    if "Transient op started" in (folder / "run.log").read_text():
        return Result(reason="the operating point fell back to a transient one")
    return Result(figures=figures)


def run_refcore(case, name, temp):
    folder = fresh(WORK / case.name / name)
    left = refcore_sweep.DEVICE.format(refcore_sweep.BRANCHES["left"], "ids")
    result = refcore_once(folder, case.point(temp), REFCORE_OP.format(left=left))
    if temp is None or "vcore" in result.figures:
        return result

    # Walk the temperature from the case to the reference one when the fixture's own operating
    # point fails there, so that the reference keeps the case's state
    step = 1.0 if temp > case.temp else -1.0
    last = int(round(abs(temp - case.temp)))
    control = REFCORE_SWEEP.format(start=case.temp, stop=temp, step=step, last=last)
    swept = refcore_once(fresh(folder / "sweep"), case.point(temp), control)
    if "vcore" not in swept.figures:
        swept.reason = f"{result.reason}; the temperature sweep from {case.temp:g} C: {swept.reason}"
        return swept
    swept.notes.append(f"from a temperature sweep from {case.temp:g} C, since its own operating point failed")
    return swept


def run_divider(case, name):
    folder = fresh(WORK / case.name / name)
    command = [sys.executable, str(ROOT / "benches" / "divider_block.py"), "--process", case.process,
               "--temp", f"{case.temp:g}", "--vin", f"{case.vdd:g}", "--passives", case.passives]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    status, stdout, stderr = execute(command, folder, environment)
    result = Result(figures=spice.figures(stdout))
    verdict = last_line(stdout)
    if status is None:
        result.reason = f"timed out after {TIMEOUT_S} s"
    elif verdict in ("PASS", "FAIL"):
        result.figures["verdict"] = verdict
    else:
        result.reason = verdict or last_line(stderr) or f"exit status {status}"
    return result


def tasks(cases, cells, options):
    """List every run as (case, name, function), the cold cases first since they take longest."""
    listed = []
    for case in sorted(cases, key=lambda case: case.temp):
        for name, bench, parameters in MACRO_RUNS:
            listed.append((case, name, lambda case=case, name=name, bench=bench, parameters=parameters:
                           run_macro(case, name, bench, parameters, cells, options)))
        listed.append((case, "divider", lambda case=case: run_divider(case, "divider")))
        listed.append((case, "refcore", lambda case=case: run_refcore(case, "refcore", None)))
        listed.append((case, "refcore_27C", lambda case=case: run_refcore(case, "refcore_27C", 27.0)))
    return listed


def timed(function):
    start = time.monotonic()
    result = function()
    result.seconds = time.monotonic() - start
    return result


def summary(result):
    if result.reason and not result.figures:
        return "no figure: " + shorten(result.reason, 140)
    shown = ", ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in result.figures.items()
                      if key in ("error_pct", "pm_deg", "dc_sign", "psrr_db", "settle_pct", "peak_v",
                                 "vcore", "i_left", "table_error_step", "open_code", "verdict"))
    return shown + (f" ({shorten(result.reason, 100)})" if result.reason else "")


class Table:
    """Turn the results into cells, counting every figure that could not be made."""

    def __init__(self, specs):
        self.specs = specs
        self.missing = 0
        self.unsettled = []
        self.swept = []

    def gone(self, result, figure):
        self.missing += 1
        reason = result.reason or f"the bench printed no {figure}"
        return f"no figure ({shorten(reason)})"

    def judged(self, result, figure, spec, text):
        if figure not in result.figures:
            return self.gone(result, figure)
        value = result.figures[figure]
        row = self.specs[spec]
        met = value <= row["max"] if "max" in row else value >= row["min"]
        return f"{text.format(value)} ({'met' if met else 'missed'})"

    def plain(self, result, figure, text, scale=1.0):
        if figure not in result.figures:
            return self.gone(result, figure)
        return text.format(result.figures[figure] * scale)

    def drift(self, result, reference):
        if "vcore" not in result.figures or "vcore" not in reference.figures:
            return self.gone(result if "vcore" not in result.figures else reference, "vcore")
        return f"{(result.figures['vcore'] / reference.figures['vcore'] - 1) * 100:+.2f} %"

    def divider(self, result):
        if "verdict" not in result.figures or "table_error_step" not in result.figures:
            return self.gone(result, "verdict")
        figures = result.figures
        return (f"{figures['verdict']}, {figures['table_error_step']:+.5f} step, "
                f"open code {figures.get('open_code', float('nan')):g}")

    def row(self, case, results):
        names = [name for name, _, _ in MACRO_RUNS] + ["divider", "refcore", "refcore_27C"]
        got = {name: results[(case.name, name)] for name in names}
        self.unsettled += [f"{case.name} {name}" for name in names if UNSETTLED in got[name].notes]
        self.swept += [f"The core's 27 C reference at {case.name} is taken {note}."
                       for note in got["refcore_27C"].notes]
        supply = f"{case.vdd:g} V"
        return [
            f"{case.name} ({case.process}, {case.passives}, {case.temp:g} C, {supply})",
            self.plain(got["refcore"], "vcore", "{:.4f}"),
            self.drift(got["refcore"], got["refcore_27C"]),
            self.plain(got["refcore"], "i_left", "{:.4g}", 1e9),
            self.plain(got["refcore"], "vsb", "{:.4f}"),
            self.divider(got["divider"]),
            self.judged(got["regulation_0ma"], "error_pct", "regulation", "{:.2f} %"),
            self.judged(got["regulation_10ma"], "error_pct", "regulation", "{:.2f} %"),
            self.judged(got["loop_10ua"], "pm_deg", "phase_margin", "{:.1f} deg"),
            self.judged(got["loop_10ma"], "pm_deg", "phase_margin", "{:.1f} deg"),
            self.judged(got["psrr"], "psrr_db", "psrr_1k", "{:.1f} dB"),
            self.judged(got["bias_loop"], "pm_deg", "bias_loop_pm", "{:.1f} deg"),
            self.judged(got["startup"], "settle_pct", "startup", "{:.3f} %"),
            self.judged(got["startup"], "peak_v", "startup_overshoot", "{:.3f} V"),
        ]


COLUMNS = ["Case", "vcore (V)", "vcore from 27 C", "Left branch (nA)", "vin - vbody (V)", "Divider bench",
           "Regulation, 0 mA", "Regulation, 10 mA", "Phase margin, 10 uA", "Phase margin, 10 mA",
           "PSRR, 1 kHz, 10 mA", "Bias loop", "Start-up settling", "Start-up peak"]


def main():
    parser = argparse.ArgumentParser(description="Block and macro benches at the corner crossings")
    parser.add_argument("--case", action="append", choices=[case.name for case in CASES],
                        help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--extracted", type=Path,
                        help="folder of a signoff run's netlists, whose extracted blocks the macro runs use")
    arguments = parser.parse_args()
    cases = [case for case in CASES if not arguments.case or case.name in arguments.case]
    cells, options, specs = load_config()
    for cell in cells:
        spice.netlist(cell)

    # Take each drawn block's extraction from a whole signoff run, and refuse a run without any
    if arguments.extracted:
        EXTRACTED.update({cell: arguments.extracted / f"{cell}.spice" for cell in cells
                          if (arguments.extracted / f"{cell}.spice").is_file()})
        if not EXTRACTED:
            sys.exit(f"no extracted netlist in {arguments.extracted}: run make signoff first")
        print("extracted: " + ", ".join(sorted(EXTRACTED)) + "; the reference fixture stays on the schematic",
              flush=True)

    # Run every bench, two at a time
    start = time.monotonic()
    listed = tasks(cases, cells, options)
    print(f"{len(listed)} runs over {len(cases)} cases, {arguments.jobs} at once, in {WORK}", flush=True)
    results = {}
    pool = ThreadPoolExecutor(arguments.jobs)
    futures = {pool.submit(timed, function): (case, name) for case, name, function in listed}
    try:
        for done, future in enumerate(as_completed(futures), 1):
            case, name = futures[future]
            try:
                result = future.result()
            except Exception as error:  # noqa: BLE001
                result = Result(reason=f"runner error: {type(error).__name__}: {error}")
            results[(case.name, name)] = result
            print(f"[{done}/{len(listed)}] {case.name} {name} in {result.seconds:.0f} s: {summary(result)}",
                  flush=True)
    except KeyboardInterrupt:
        pool.shutdown(wait=False, cancel_futures=True)
        stop_running()
        print("interrupted, running benches stopped", flush=True)
        return 130
    pool.shutdown()

    # Print the table
    table = Table(specs)
    rows = [table.row(case, results) for case in cases]
    print()
    print("| " + " | ".join(COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()
    if table.unsettled:
        print("These runs kept the state of a power-up whose output still moved after 25 ms, and judged it: "
              + ", ".join(table.unsettled) + ".")
    for note in table.swept:
        print(note)
    elapsed = time.monotonic() - start
    print(f"{len(listed)} runs in {elapsed:.0f} s, {table.missing} figure(s) not made", flush=True)
    return 1 if table.missing else 0


if __name__ == "__main__":
    sys.exit(main())
