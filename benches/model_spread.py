#!/usr/bin/env python3
"""Predicted error after trim"""

import argparse
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from yarlo import model  # noqa: E402

GRID = ROOT / "build" / "model_grid"
FOLDER = ROOT / "build" / "work" / "model_spread"
CORNERS = {"tt": "tt", "slow_cold": "ss", "fast_hot": "ff"}
TEMPS = (-20, 27, 85)
SUPPLIES = (1.8, 2.5, 3.3)
SEEDS = range(1, 31)
CELLS = ("yarlo_refcore", "yarlo_refout", "yarlo_bias", "yarlo_ea", "yarlo_pass", "yarlo_divider")
TESTER_LOAD_A = 5e-3
LIMIT_PCT = 2.5


def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def run_grid(jobs):
    """Run the model bench over process, temperature and supply through signoff."""
    command = ["signoff", "sim", "signoff/yarlo.toml", "model", "--corner", ",".join(CORNERS),
               "--at", "temp=" + ",".join(str(temp) for temp in TEMPS),
               "--at", "vdd=" + ",".join(str(vdd) for vdd in SUPPLIES), "-j", str(jobs), "--out", str(GRID)]
    print("running " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=False)


def read_grid():
    """Return the model's and the transistors' vout at each point of the grid."""
    table, transistors = {}, {}
    for corner, process in CORNERS.items():
        for temp in TEMPS:
            for vdd in SUPPLIES:
                log = GRID / "spec" / "model" / f"{corner}_temp_{float(temp):.1f}_vdd_{vdd}" / "command.log"
                values = spice.figures(log.read_text()) if log.is_file() else {}
                if "vout_model" not in values:
                    raise SystemExit(f"no model figure in {log}")
                table[(process, float(temp), vdd)] = values["vout_model"]
                transistors[(process, float(temp), vdd)] = values["vout_transistors"]
    return table, transistors


def mismatch_header(seed):
    point = spice.Point("tt", 27.0, 2.5)
    return "\n".join([f"* mismatch sample {seed}", spice.model_lines(point, mismatch=True),
                      f".options seed={seed} gmin=1e-15", ".temp 27",
                      *[f".include {spice.netlist(cell)}" for cell in CELLS]])


def core_nodesets(text):
    """Node voltages of the powered-up macro, renamed onto the mismatch deck."""
    lines = []
    for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", text):
        if name.startswith("xdut.xmacro.xrefcore."):
            lines.append(f"v(xcore.{name.rsplit('.', 1)[-1]})={value}")
    return "\n".join(".nodeset " + " ".join(lines[start:start + 8]) for start in range(0, len(lines), 8))


def mismatch_deck(seed, nodesets):
    bench = load_bench()
    vin = 2.5 - TESTER_LOAD_A
    header = FOLDER / f"header_{seed}.spice"
    header.write_text(mismatch_header(seed) + "\n")
    deck = bench.blocks_deck(header, header, vin, 0.455, nodesets["blocks"])
    deck = deck.replace(f".include {header}\n.include {header}\n", f".include {header}\n")
    # The core on its own vcore, sunk from the same vbn, beside the blocks
    core = ("xcore vin 0 vcore_core vbn yarlo_refcore\n" + nodesets["core"] + "\n"
            + f"rload vout 0 {1.2 / TESTER_LOAD_A:g}\n")
    deck = deck.replace(f"rload vout 0 {1.2 / TESTER_LOAD_A:g}\n", core)
    deck = deck.replace("print vbuf_v", "let vcore_core_v = v(vcore_core)\nprint vcore_core_v vbuf_v")
    return deck


def mismatch_sample(task):
    seed, nodesets = task
    folder = FOLDER / f"seed{seed}"
    values = spice.run(mismatch_deck(seed, nodesets), folder)
    if "Transient op started" in (folder / "run.log").read_text():
        raise spice.SimulationError(f"seed {seed}: the operating point failed")
    return values


def mismatch_spread(jobs):
    """Sigmas of the core, the buffer, the amplifier and the divider over mismatch samples."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    session = GRID / "spec" / "model" / "tt_temp_27.0_vdd_2.5" / "session.sp"
    bench = load_bench()
    text = session.read_text()
    nodesets = {"blocks": bench.block_nodesets(text), "core": core_nodesets(text)}
    with ThreadPoolExecutor(jobs) as pool:
        samples = list(pool.map(mismatch_sample, [(seed, nodesets) for seed in SEEDS]))
    core = [values["vcore_core_v"] for values in samples]
    buffer = [values["vref_v"] - values["vbuf_v"] for values in samples]
    offset = [values["fb_v"] - values["vref_v"] for values in samples]
    gain = [values["vout_v"] / values["fb_v"] for values in samples]
    print(f"mismatch over {len(samples)} samples at tt, 27 C, 2.5 V:", flush=True)
    print(f"  vcore {statistics.mean(core):.5f} V, sigma/mean {statistics.stdev(core) / statistics.mean(core) * 100:.3f} %")
    print(f"  amplifier offset sigma {statistics.stdev(offset) * 1e3:.3f} mV")
    print(f"  divider gain sigma/mean {statistics.stdev(gain) / statistics.mean(gain) * 100:.4f} %")
    print(f"  filter drop sigma {statistics.stdev(buffer) * 1e3:.4f} mV")
    return core, offset, gain


def noise_sigma():
    """Integrated output noise from the noise bench at tt, in volts."""
    folder = ROOT / "build" / "model_spread_noise"
    log = folder / "spec" / "noise" / "tt" / "command.log"
    if not log.is_file():
        subprocess.run(["signoff", "sim", "signoff/yarlo.toml", "noise", "--corner", "tt", "--at", "vdd=2.5",
                        "--out", str(folder)], cwd=ROOT, check=False)
    logs = sorted((folder / "spec" / "noise").glob("*/command.log"))
    values = spice.figures(logs[0].read_text()) if logs else {}
    if "vn_uvrms" not in values:
        raise SystemExit("the noise bench gave no figure")
    return values["vn_uvrms"] * 1e-6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--reuse", action="store_true", help="read the grid of an earlier run")
    arguments = parser.parse_args()

    if not arguments.reuse:
        run_grid(arguments.jobs)
    table, transistors = read_grid()
    print("model against transistors over the grid (vout in V, error in %):", flush=True)
    for key in sorted(table):
        error = abs(table[key] - transistors[key]) / transistors[key] * 100
        print(f"  {key[0]} {key[1]:5g} C {key[2]:g} V: model {table[key]:.5f}, transistors {transistors[key]:.5f}, {error:.3f} %")

    core, offset, gain = mismatch_spread(arguments.jobs)
    spread = model.Spread(reference=statistics.stdev(core) / statistics.mean(core),
                          amplifier=statistics.stdev(offset),
                          divider=statistics.stdev(gain) / statistics.mean(gain),
                          noise=noise_sigma())
    print(f"spread: {spread}", flush=True)

    errors, conditions, refused = model.trimmed_errors(table, spread, samples=arguments.samples,
                                                       seed=arguments.seed)
    print(f"error after trim in %, {len(errors)} parts (seed {arguments.seed}, {refused} refused by the trim window):")
    print("| Conditions | Mean | Sigma | 99th percentile | Worst | Parts beyond 2.5 % |")
    print("|---|---|---|---|---|---|")
    groups = [(f"{temp:g} C", [index for index, (at, _) in enumerate(conditions) if at == temp])
              for temp in sorted({temp for temp, _ in conditions})]
    groups.append(("-20 C to 85 C, 1.8 V to 3.3 V", list(range(len(conditions)))))
    for label, columns in groups:
        worst = errors[:, columns].max(axis=1)
        order = sorted(worst)
        print(f"| {label} | {worst.mean():.3f} | {worst.std(ddof=1):.3f} | {order[int(0.99 * len(order))]:.3f} | "
              f"{order[-1]:.3f} | {int((worst > LIMIT_PCT).sum())} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
