#!/usr/bin/env python3
"""Error model against the reference core at sizes it was not fitted on"""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from yarlo import model  # noqa: E402
from model_spread import load_bench  # noqa: E402

FOLDER = ROOT / "build" / "work" / "model_heldout"
CELLS = ("yarlo_refcore", "yarlo_refout", "yarlo_bias", "yarlo_ea", "yarlo_pass", "yarlo_divider")
SOURCE_LENGTH = 5.71e-6

# Core sizings: M1's source is drawn W by 5.71 um, so its area and perimeter follow its width
VARIANTS = {
    "drawn": {},
    "m1_8u": {"m1": 8e-6},
    "m1_13u": {"m1": 13e-6},
    "d1_2u": {"d1": 2e-6},
    "d1_4u": {"d1": 4e-6},
}


def resized(design, changes):
    design = dict(design)
    for name, width in changes.items():
        size = replace(design[name], w=width)
        if name == "m1":
            size = replace(size, source_area=width * SOURCE_LENGTH,
                           source_perimeter=2 * (width + SOURCE_LENGTH))
        design[name] = size
    return design


def core_netlist(design, path):
    """The drawn core netlist with the resized M1 and D1."""
    text = spice.netlist("yarlo_refcore").read_text()
    m1, d1 = design["m1"], design["d1"]
    text = re.sub(r"^(XM1 .*?) w=\S+ (.*?) as=\S+ (ad=\S+) ps=\S+", lambda match:
                  f"{match.group(1)} w={m1.w:.6g} {match.group(2)} as={m1.source_area:.6g} {match.group(3)} "
                  f"ps={m1.source_perimeter:.6g}", text, flags=re.M)
    text = re.sub(r"^(XD1 .*?) w=\S+", lambda match: f"{match.group(1)} w={d1.w:.6g}", text, flags=re.M)
    path.write_text(text)
    return path


def core_deck(header, core, nodesets, vin):
    return "\n".join([
        "* Yarlo core alone, sunk from the bias generator on vcore",
        f".include {header}",
        f".include {core}",
        f".include {spice.netlist('yarlo_bias')}",
        ".options method=gear reltol=1e-5 abstol=1e-15",
        f"vsupply vin 0 dc {vin:.6g}",
        "xcore vin 0 vcore vbn yarlo_refcore",
        "xbias vin 0 vcore vbp vbpc vbnc vbn og og yarlo_bias",
        nodesets,
        ".control", "op", "let vcore_v = v(vcore)", "let vbody_v = v(xcore.vbody)", "print vcore_v vbody_v",
        ".endc", ".end", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--session", default=str(ROOT / "build" / "sim_model_tt" / "spec" / "model" / "tt" / "session.sp"),
                        help="a powered-up macro deck of the model bench at tt, for the nodesets")
    arguments = parser.parse_args()
    bench = load_bench()
    FOLDER.mkdir(parents=True, exist_ok=True)
    temp, vin = 27.0, 3.3 - 5e-3

    # Fit at tt, 27 C, 3.3 V on the drawn sizes
    point = spice.Point("tt", temp, 3.3)
    header = FOLDER / "header.spice"
    header.write_text(f"* tt\n{spice.model_lines(point)}\n.options gmin=1e-15\n.temp {temp:g}\n")
    netlist = FOLDER / "cells.spice"
    netlist.write_text("".join(f".include {spice.netlist(cell)}\n" for cell in CELLS))
    session = Path(arguments.session).read_text()
    blocks_nodesets = bench.block_nodesets(session)
    core_nodesets = "\n".join(
        ".nodeset " + " ".join(entries) for entries in [[
            f"v({name.replace('xdut.xmacro.xrefcore.', 'xcore.').replace('xdut.xmacro.', '')})={value}"
            for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", session)
            if name.startswith(("xdut.xmacro.xrefcore.", "xdut.xmacro.xbias.")) or name in (
                "xdut.xmacro.vcore", "xdut.xmacro.vbn", "xdut.xmacro.vbp", "xdut.xmacro.vbpc",
                "xdut.xmacro.vbnc")]])
    print("fitting the model at tt, 27 C, 3.3 V", flush=True)
    sweeps = bench.simulate_devices(header, FOLDER / "devices", vin)
    laws, junction = bench.fit(sweeps, temp)
    thresholds = {name: law.vt0 for name, law in laws.items()}
    blocks = bench.simulate_blocks(header, netlist, FOLDER / "blocks", vin, 0.455, blocks_nodesets)
    blocks["vcore_v"] = 0.455
    drawn = bench.parameters(vin, temp, laws, junction, blocks)
    # The core alone feeds the bias generator from vcore, so no buffer offset enters the bias
    drawn = replace(drawn, buffer_offset=0.0, bias_per_volt=blocks["bias_a"] / blocks["vbuf_v"])

    print("| Sizing | vcore, model (V) | vcore, transistors (V) | Error (%) | vin - vbody, model (V) | vin - vbody, transistors (V) |")
    print("|---|---|---|---|---|---|")
    for name, changes in VARIANTS.items():
        design = resized(model.DESIGN, changes)
        p = replace(drawn, design=design)
        solution = model.solve(p)
        for _ in range(2):
            # Refit where the drawn device, which the sweeps hold, carries the same current density
            focus = model.operating_currents(solution)
            for device in changes:
                focus[device] *= model.DESIGN[device].squares / design[device].squares
            if "m1" in changes:
                focus["junction"] *= model.DESIGN["m1"].source_area / design["m1"].source_area
            laws, junction = bench.fit(sweeps, temp, focus, thresholds)
            p = replace(p, laws=laws, junction=junction)
            solution = model.solve(p)
        core = core_netlist(design, FOLDER / f"core_{name}.spice")
        values = spice.run(core_deck(header, core, core_nodesets, vin), FOLDER / name)
        if "Transient op started" in (FOLDER / name / "run.log").read_text():
            raise SystemExit(f"{name}: the core's operating point failed")
        error = abs(solution["vcore"] - values["vcore_v"]) / values["vcore_v"] * 100
        print(f"| {name} | {solution['vcore']:.5f} | {values['vcore_v']:.5f} | {error:.3f} | "
              f"{solution['forward']:.5f} | {vin - values['vbody_v']:.5f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
