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

# Core sizings as changes of drawn width and length. M1's source is drawn W by 5.71 um, so its
# area and perimeter follow its width.
VARIANTS = {
    "drawn": {},
    "m4_0u75": {"m4": {"l": 0.75e-6}},
    "m4_3u": {"m4": {"l": 3e-6}},
    "m3_90u": {"m3": {"l": 90e-6}},
    "m3_180u": {"m3": {"l": 180e-6}},
    "m1_l0u8": {"m1": {"l": 0.8e-6}},
    "m1_l1u6": {"m1": {"l": 1.6e-6}},
    "mb1_4u": {"mb1": {"l": 4e-6}},
    "mb1_16u": {"mb1": {"l": 16e-6}},
    "d1_l4u": {"d1": {"l": 4e-6}},
    "d1_l9u": {"d1": {"l": 9e-6}},
    "m1_w8u": {"m1": {"w": 8e-6}},
    "m1_w13u": {"m1": {"w": 13e-6}},
    "d1_w2u4": {"d1": {"w": 2.4e-6}},
    "d1_w4u": {"d1": {"w": 4e-6}},
}


def resized(design, changes):
    design = dict(design)
    for name, dimensions in changes.items():
        size = replace(design[name], **dimensions)
        if name == "m1":
            size = replace(size, source_area=size.w * SOURCE_LENGTH,
                           source_perimeter=2 * (size.w + SOURCE_LENGTH))
        design[name] = size
    return design


def core_netlist(design, changes, path):
    """The drawn core netlist with the resized devices."""
    text = spice.netlist("yarlo_refcore").read_text()
    for name in changes:
        size = design[name]
        line = re.search(rf"^X{name.upper()} .*$", text, flags=re.M)
        if line is None:
            raise SystemExit(f"the core has no X{name.upper()}")
        new = re.sub(r" w=\S+", f" w={size.w:.6g}", line.group(0))
        new = re.sub(r" l=\S+", f" l={size.l:.6g}", new)
        if size.source_area:
            new = re.sub(r" as=\S+", f" as={size.source_area:.6g}", new)
            new = re.sub(r" ps=\S+", f" ps={size.source_perimeter:.6g}", new)
        text = text.replace(line.group(0), new)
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
    parser.add_argument("--process", choices=("tt", "ss", "ff"), default="tt",
                        help="process corner, with its own passives, at 27 C and 3.3 V")
    parser.add_argument("--single-size", action="store_true",
                        help="fit each law at its designed size alone, so that it scales by W/L")
    arguments = parser.parse_args()
    bench = load_bench()
    suffix = ("" if arguments.process == "tt" else f"_{arguments.process}") + ("_single" if arguments.single_size else "")
    folder = FOLDER.with_name(FOLDER.name + suffix)
    folder.mkdir(parents=True, exist_ok=True)
    temp, vin = 27.0, 3.3 - 5e-3

    # Fit at 27 C, 3.3 V on the drawn sizes
    point = spice.Point(arguments.process, temp, 3.3)
    header = folder / "header.spice"
    header.write_text(f"* {arguments.process}\n{spice.model_lines(point)}\n.options gmin=1e-15\n.temp {temp:g}\n")
    netlist = folder / "cells.spice"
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
    print(f"fitting the model at {arguments.process}, 27 C, 3.3 V", flush=True)
    sweeps = bench.simulate_devices(header, folder / "devices", vin)
    geometry = not arguments.single_size
    broad, junction = bench.fit(sweeps, temp, geometry=geometry)
    blocks = bench.simulate_blocks(header, netlist, folder / "blocks", vin, 0.455, blocks_nodesets)
    blocks["vcore_v"] = 0.455
    drawn = bench.parameters(vin, temp, broad, junction, blocks)
    # The core alone feeds the bias generator from vcore, so no buffer offset enters the bias
    drawn = replace(drawn, buffer_offset=0.0, bias_per_volt=blocks["bias_a"] / blocks["vbuf_v"])

    print("| Sizing | vcore, model (V) | vcore, transistors (V) | Error (%) | vin - vbody, model (V) | vin - vbody, transistors (V) |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for name, changes in VARIANTS.items():
        design = resized(model.DESIGN, changes)
        p = replace(drawn, design=design)
        solution = model.solve(p)
        for _ in range(2):
            # Refit near the operating currents, the junction where the drawn one has the same forward bias
            focus = model.operating_currents(solution)
            focus["junction"] *= model.DESIGN["m1"].source_area / design["m1"].source_area
            laws, junction = bench.fit(sweeps, temp, focus, broad, geometry=geometry)
            p = replace(p, laws=laws, junction=junction)
            solution = model.solve(p)
        core = core_netlist(design, changes, folder / f"core_{name}.spice")
        values = spice.run(core_deck(header, core, core_nodesets, vin), folder / name)
        if "Transient op started" in (folder / name / "run.log").read_text():
            raise SystemExit(f"{name}: the core's operating point failed")
        error = abs(solution["vcore"] - values["vcore_v"]) / values["vcore_v"] * 100
        worst = max(worst, error)
        print(f"| {name} | {solution['vcore']:.5f} | {values['vcore_v']:.5f} | {error:.3f} | "
              f"{solution['forward']:.5f} | {vin - values['vbody_v']:.5f} |", flush=True)
    print(f"worst error {worst:.3f} % over {len(VARIANTS)} sizings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
