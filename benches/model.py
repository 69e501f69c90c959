"""Yarlo model agreement bench"""

import os
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from bench import Macro, environment, show  # noqa: E402
from macro import CODE16, LOAD, REGULATION_LIMIT_PCT, TARGET_V  # noqa: E402
from spice import SimulationError  # noqa: E402
from yarlo import divider, model  # noqa: E402

LOAD_A = 5e-3
SOURCE_OHM = 1.0
REFITS = 2
ABSTOL_A = 1e-15
DIAGNOSIS_LIMIT_PCT = 15.0
VCORE_NUDGES = (0.0, 2e-4, -2e-4, 5e-4, -5e-4)

def device_line(name, size, drain, gate, source, bulk, extra=""):
    model_name = f"sg13_hv_{size.kind}"
    junctions = ""
    if size.source_area:
        junctions = (f" as={size.source_area:.6g} ad={size.drain_area:.6g}"
                     f" ps={size.source_perimeter:.6g} pd={size.drain_perimeter:.6g}")
    return (f"x{name} {drain} {gate} {source} {bulk} {model_name} w={size.w:.6g} l={size.l:.6g} "
            f"ng={size.ng} m=1{junctions}{extra}")


def fixture(name, size, gate, source, drain="gate", bulk="source"):
    """One device with its own sources; drain and bulk go through ammeters to their bias."""
    nodes = {"gate": f"{name}_g", "source": f"{name}_s"}
    lines = [f"v{name}_g {name}_g 0 dc {gate:.6g}", f"v{name}_s {name}_s 0 dc {source:.6g}"]
    for terminal, value in (("drain", drain), ("bulk", bulk)):
        if isinstance(value, str):
            nodes[terminal] = nodes[value]
        else:
            nodes[terminal] = f"{name}_{terminal[0]}"
            lines.append(f"v{name}_{terminal[0]} {name}_{terminal[0]} 0 dc {value:.6g}")
    lines.append(f"vm{name}_d {name}_dt {nodes['drain']} 0")
    lines.append(f"vm{name}_b {name}_bt {nodes['bulk']} 0")
    lines.append(device_line(name, size, f"{name}_dt", nodes["gate"], nodes["source"], f"{name}_bt"))
    return lines, nodes


# Sizes beside the designed one that give each law its length and width terms
FIT_LENGTHS = (0.5, 2.0)
FIT_WIDTHS = (0.5,)
MIN_LENGTH = 0.5e-6
MIN_FINGER_WIDTH = 0.3e-6
WITH_SIGMA = ("m4", "m1", "mc1")


def fit_sizes(size):
    """The designed size first, then the resized ones, each under a tag for its instance name."""
    sizes = {"": size}
    for scale in FIT_LENGTHS:
        # A length under the rated 0.5 um is replaced by one between the others
        if size.l * scale < MIN_LENGTH * (1 - 1e-9):
            scale = 1.5
        sizes[f"_l{round(scale * 100)}"] = replace(size, l=size.l * scale)
    for scale in FIT_WIDTHS:
        if size.w * scale / size.ng < MIN_FINGER_WIDTH * (1 - 1e-9):
            scale = 1 / scale
        sizes[f"_w{round(scale * 100)}"] = replace(size, w=size.w * scale)
    return sizes


def recipes(vin):
    """Bias of each core device, and the sweep that runs over it with {name} for the instance.

    Every diode of the output stack is swept as D1 is, on its own source, since its law is
    referred to its bulk.
    """
    vbody = vin - 0.45
    vg_level = vin - 0.9
    plan = {
        "mb1": (dict(gate=vin - 0.5, source=vin), f"dc v{{name}}_g {vin - 1.4:.4f} {vin - 0.2:.4f} 0.01"),
        "mb2": (dict(gate=vg_level - 0.5, source=vg_level),
                f"dc v{{name}}_g {vg_level - 0.9:.4f} {vg_level - 0.05:.4f} 0.01"),
        "m3": (dict(gate=vin - 0.5, source=vin), f"dc v{{name}}_g {vin - 0.8:.4f} {vin - 0.1:.4f} 0.01"),
        "m4": (dict(gate=vbody - 0.4, source=vbody, drain=vbody - 0.3),
               f"dc v{{name}}_g {vbody - 0.75:.4f} {vbody - 0.05:.4f} 0.005 "
               f"v{{name}}_d {vbody - 0.6:.4f} {vbody - 0.1:.4f} 0.1"),
        "m4c": (dict(gate=vg_level - 0.4, source=vg_level, drain=0.0),
                f"dc v{{name}}_g {vg_level - 0.8:.4f} {vg_level - 0.05:.4f} 0.01"),
        "m1": (dict(gate=vin, source=vin, drain=vin - 0.4, bulk=vin - 0.45),
               f"dc v{{name}}_b {vin - 0.65:.4f} {vin - 0.25:.4f} 0.005 v{{name}}_d {vin - 0.7:.4f} {vin - 0.15:.4f} 0.05"),
        "mc1": (dict(gate=vin - 0.9, source=vin - 0.4, drain=0.45, bulk=vin),
                f"dc v{{name}}_s {vin - 0.8:.4f} {vin - 0.05:.4f} 0.005 v{{name}}_g {vin - 1.3:.4f} {vin - 0.5:.4f} 0.05"),
    }
    for name in model.OUTPUT_STACK:
        plan[name] = (dict(gate=0.0, source=0.45), "dc v{name}_s 0.2 0.75 0.005")
    return plan


def sweeps_plan(vin, design=None):
    """Sweeps of each core device at its designed size and beside it, keyed by instance name.

    Each entry holds the fixture, the analysis, the device and the drawn size.
    """
    design = design or model.DESIGN
    plan = {}
    for device, (bias, analysis) in recipes(vin).items():
        for tag, size in fit_sizes(design[device]).items():
            name = device + tag
            plan[name] = (fixture(name, size, **bias), analysis.format(name=name), device, size)

    # Second junction geometry, twice the source area, for the area and perimeter densities
    m1 = design["m1"]
    doubled = replace(m1, source_area=2 * m1.source_area)
    plan["m1_area"] = (fixture("m1_area", doubled, vin, vin, drain=vin - 0.4, bulk=vin - 0.45),
                       f"dc vm1_area_b {vin - 0.65:.4f} {vin - 0.25:.4f} 0.005", "junction", doubled)
    return plan


def devices_deck(header, vin, plan):
    # A sweep point keeps the last point's internal nodes unless abstol is far under the picoampere
    # currents of the core, which otherwise leaves the currents a percent off
    lines = ["* Yarlo model device sweeps", f".include {header}",
             f".options method=gear reltol=1e-5 abstol={ABSTOL_A:g}", ""]
    for (fixture_lines, _), *_ in plan.values():
        lines += fixture_lines
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for name, ((_, nodes), analysis, *_) in plan.items():
        lines.append(analysis)
        lines.append(f"wrdata {name}.txt v({nodes['gate']}) v({nodes['source']}) v({nodes['drain']}) "
                     f"v({nodes['bulk']}) i(vm{name}_d) i(vm{name}_b)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path):
    """Read a wrdata file of a nested sweep into the model's sweep columns."""
    if not Path(path).is_file():
        raise SimulationError(f"{Path(path).name} is missing")
    text = Path(path).read_text().split("\n")
    rows = [line.split() for line in text if line.strip()]
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds no sweep")
    body = [[float(value) for value in row] for row in rows[1:]]
    table = {column: [] for column in model.SWEEP_COLUMNS}
    group = 0
    for index, row in enumerate(body):
        if index and row[0] < body[index - 1][0]:
            group += 1
        sweep, gate, source, drain, bulk, drain_current, bulk_current = row[:7]
        for column, value in zip(model.SWEEP_COLUMNS,
                                 (group, sweep, gate, source, drain, bulk, drain_current, bulk_current)):
            table[column].append(value)
    return table


def simulate_devices(header, folder, vin, design=None):
    """Sweeps of each device as {device: {drawn size: sweep}}, the junction's under 'junction'."""
    design = design or model.DESIGN
    plan = sweeps_plan(vin, design)
    spice.run(devices_deck(header, vin, plan), folder)
    sweeps = {"junction": {}}
    for name, (*_, device, size) in plan.items():
        table = read_wrdata(folder / f"{name}.txt")
        model.write_sweep(folder / f"{name}.csv", table)
        sweep = model.read_sweep(folder / f"{name}.csv")
        if name in ("m1", "m1_area"):
            sweeps["junction"][(size.source_area, size.source_perimeter)] = sweep
        if device != "junction":
            sweeps.setdefault(device, {})[size] = sweep
    return sweeps


def block_nodesets(macro_nodesets):
    """Rename the powered-up macro's node voltages onto the blocks' deck, as its starting point."""
    renamed = []
    for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", macro_nodesets):
        if name.startswith("xdut.xmacro.xrefcore."):
            name = name.rsplit(".", 1)[-1]
            if name not in ("vg", "vgc", "nsk"):
                continue
        elif name in ("supply", "vin") or name.endswith("vcore"):
            continue
        renamed.append(f"v({name.replace('xdut.xmacro.', '').replace('xdut.', '')})={value}")
    if not renamed:
        raise SimulationError("the macro's power-up left no node voltages")
    return "\n".join(".nodeset " + " ".join(renamed[start:start + 8]) for start in range(0, len(renamed), 8))


def sink_chain(design):
    """The core's bias chain as single devices, with ammeters on the two sinks into vg and vgc."""
    return [
        device_line("mb1", design["mb1"], "vgm", "vgm", "vin", "vin"),
        f"xr2 vgm vg 0 rhigh w=0.5u l={model.R2_LENGTH * 1e6:g}u m=1 b=0",
        "vmsk vg nskd 0",
        device_line("msk", design["msk"], "nskd", "vbn", "nsk", "0"),
        device_line("mskb", design["mskb"], "nsk", "vbn", "0", "0"),
        "vmsk2 vg nb2 0",
        device_line("mb2", design["mb2"], "vgc", "vgc", "nb2", "nb2"),
        device_line("msk2", design["msk2"], "vgc", "vbn", "0", "0"),
    ]


def blocks_deck(header, netlist, vin, vcore, nodesets):
    design = model.DESIGN
    return "\n".join([
        "* Yarlo model blocks: bias chain, buffer and amplifier offsets",
        f".include {header}",
        f".include {netlist}",
        f".options method=gear reltol=1e-5 abstol={ABSTOL_A:g}",
        f"vsupply vin 0 dc {vin:.6g}",
        f"vcore vcore 0 dc {vcore:.9g}",
        "xrefout vin 0 vcore vref vbuf vbp vbn ready fb yarlo_refout",
        "xbias vin 0 vbuf vbp vbpc vbnc vbn og og yarlo_bias",
        "",
        "* Sink chain of single devices at the core's sizes, gated by vbn",
        *sink_chain(design),
        "",
        "* Amplifier in its loop at code 16 and 5 mA",
        "xea vin 0 fb vref gate vbp vbpc vbnc vbn yarlo_ea",
        "xpass vin gate vout ready yarlo_pass",
        "xdivider vin 0 vout 0 0 0 0 vin fb yarlo_divider",
        "xcout vout 0 cap_cmim w=258.2u l=258.2u",
        f"rload vout 0 {TARGET_V / LOAD_A:g}",
        nodesets,
        ".control",
        "op",
        "let vbuf_v = v(vbuf)",
        "let vref_v = v(vref)",
        "let fb_v = v(fb)",
        "let vout_v = v(vout)",
        "let vg_v = v(vg)",
        "let vgc_v = v(vgc)",
        "let sink_a = i(vmsk)",
        "let sink2_a = i(vmsk2)",
        "let bias_a = @n.xbias.xmf.nsg13_hv_nmos[ids]",
        "print vbuf_v vref_v fb_v vout_v vg_v vgc_v sink_a sink2_a bias_a",
        ".endc",
        ".end",
        "",
    ])


def simulate_blocks(header, netlist, folder, vin, vcore, nodesets, window=REGULATION_LIMIT_PCT):
    values = spice.run(blocks_deck(header, netlist, vin, vcore, nodesets), folder)
    log = (folder / "run.log").read_text()
    # A singular matrix on the way through gmin stepping is harmless once a stepping completes
    if "Transient op started" in log or "DC solution failed" in log:
        raise SimulationError(f"the blocks' operating point failed in {folder}")
    needed = ("vbuf_v", "vref_v", "fb_v", "vout_v", "vg_v", "vgc_v", "sink_a", "sink2_a", "bias_a")
    missing = [name for name in needed if name not in values]
    if missing:
        raise SimulationError(f"the blocks printed no {', '.join(missing)}")
    if abs(values["vout_v"] - TARGET_V) / TARGET_V * 100 > window:
        raise SimulationError(f"the amplifier's loop does not regulate ({values['vout_v']:.4f} V)")
    if min(values["sink_a"], values["sink2_a"], values["bias_a"]) <= 0:
        raise SimulationError("the bias chain carries no current")
    return values


def fit(sweeps, temp, focus=None, held=None, design=None, geometry=True):
    """Fit each law at the corner, or again near its operating current from the held laws.

    Without geometry each law is fitted at its designed size alone and scales by W/L.
    """
    focus = focus or {}
    held = held or {}
    design = design or model.DESIGN
    laws = {}
    for name in model.MOS_DEVICES:
        device_sweeps = sweeps[name] if geometry else {design[name]: sweeps[name][design[name]]}
        laws[name] = model.fit_mos(device_sweeps, design[name], temp, with_sigma=name in WITH_SIGMA,
                                   focus=focus.get(name), hold=held.get(name), geometry=geometry, name=name)
    junction = model.fit_junction(sweeps["junction"], temp, focus=focus.get("junction"))
    return laws, junction


def parameters(vin, temp, laws, junction, blocks):
    vbuf = blocks["vbuf_v"]
    gain = divider.design(divider.read_vref()).gain(divider.MID_CODE, temp=temp)
    return model.Parameters(
        vin=vin, temp=temp, laws=laws, junction=junction,
        bias_per_volt=blocks["bias_a"] / vbuf,
        sink_ratio=blocks["sink_a"] / blocks["bias_a"],
        sink2_ratio=blocks["sink2_a"] / blocks["bias_a"],
        buffer_offset=blocks["vref_v"] - blocks["vcore_v"],
        amplifier_offset=blocks["fb_v"] - blocks["vref_v"],
        gain=gain)


def blocks_near(header, netlist, folder, vin, vcore, nodesets, window):
    """The blocks' deck at vcore, or a fraction of a millivolt beside it where the operating point fails.

    At fast_cold the deck's operating point fails at some values of vcore and converges 0.2 mV
    away. The blocks' figures move smoothly with vcore, and the buffer offset is taken at the vcore
    actually used.
    """
    for shift in VCORE_NUDGES:
        try:
            return simulate_blocks(header, netlist, folder, vin, vcore + shift, nodesets, window), vcore + shift
        except SimulationError as error:
            if "operating point failed" not in str(error) and "ngspice failed" not in str(error):
                raise
            print(f"# blocks at vcore {vcore + shift:.6f} V: {error}", flush=True)
    raise SimulationError(f"the blocks' operating point failed at every vcore near {vcore:.6f} V")


def model_side(header, netlist, folder, vin, temp, nodesets, window=REGULATION_LIMIT_PCT):
    sweeps = simulate_devices(header, folder / "devices", vin)
    laws, junction = fit(sweeps, temp)
    broad = dict(laws)
    # Start the blocks' deck at the vref that the divider was typed out for, so that it regulates
    vcore = divider.read_vref()
    for attempt in range(REFITS + 1):
        blocks, vcore = blocks_near(header, netlist, folder / f"blocks_{attempt}", vin, vcore, nodesets, window)
        blocks["vcore_v"] = vcore
        p = parameters(vin, temp, laws, junction, blocks)
        solution = model.solve(p)
        print(f"# model pass {attempt}: vcore {solution['vcore']:.6f} V, vin - vbody "
              f"{solution['forward']:.5f} V, left {solution['left'] * 1e9:.4g} nA, right "
              f"{solution['right'] * 1e9:.4g} nA", flush=True)
        laws, junction = fit(sweeps, temp, model.operating_currents(solution), broad)
        vcore = solution["vcore"]
    p = parameters(vin, temp, laws, junction, blocks)
    return model.solve(p), p


# Core nodes printed beside the model's for diagnosis. The drawn core's devices are renamed by the
# extraction, so only its nets can be probed.
CORE = "xdut.xmacro.xrefcore"
INSIDE = {"vbody": f"v({CORE}.vbody)", "vg": f"v({CORE}.vg)", "vgc": f"v({CORE}.vgc)",
          "drain_m1": f"v({CORE}.n1)", "drain_m4": f"v({CORE}.nd4)", "vbuf": "v(xdut.xmacro.vbuf)"}


def transistor_side():
    macro = Macro(CODE16 + LOAD, {"supply_v": float(environment("SIGNOFF_VDD")), "supply_ac": 0,
                                  "load_a": LOAD_A})
    macro.power_up()
    # The core's branches carry picoamperes at slow_cold, so the default abstol of 1 pA would leave
    # vcore millivolts from its solution
    macro.session.command(f"option abstol={ABSTOL_A:g}")
    vectors = ("v(vout)", "v(xdut.xmacro.vcore)", "v(xdut.xmacro.vref)", "v(vin)") + tuple(INSIDE.values())
    values = macro.operating_point(vectors=vectors, near=macro.powered_vout)
    macro.finish()
    return values, block_nodesets(macro.nodesets)


def main():
    start = time.time()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    vin = vdd - SOURCE_OHM * LOAD_A
    print(f"# model bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {vdd:g} V, {temp:g} C", flush=True)

    # Transistors first, the whole macro at code 16, whose power-up starts the blocks' deck
    transistors, nodesets = transistor_side()
    print(f"# macro solved in {time.time() - start:.1f} s", flush=True)
    vout = transistors["v(vout)"]
    offset = abs(vout - TARGET_V) / TARGET_V * 100
    refusal = f"the macro does not regulate ({vout:.4f} V), no comparison"
    if offset > DIAGNOSIS_LIMIT_PCT:
        raise SimulationError(refusal)

    # Model fitted from single devices and blocks
    window = REGULATION_LIMIT_PCT if offset <= REGULATION_LIMIT_PCT else DIAGNOSIS_LIMIT_PCT
    try:
        solution, p = model_side(header, netlist, folder, vin, temp, nodesets, window)
    except (SimulationError, model.ModelError) as error:
        if offset > REGULATION_LIMIT_PCT:
            raise SimulationError(f"{refusal}, and the model failed: {error}") from error
        raise
    print(f"# model fitted and solved in {time.time() - start:.1f} s", flush=True)

    for name, vector in INSIDE.items():
        model_value = f"{solution[name]:.6g}" if name in solution else "-"
        print(f"# {name}: model {model_value}, transistors {transistors[vector]:.6g}")
    print(f"# buffer offset {p.buffer_offset * 1e3:.4f} mV, amplifier offset {p.amplifier_offset * 1e3:.4f} mV, "
          f"gain {p.gain:.6f}")

    # An output outside the regulation window gives no figure, only the comparison as a comment
    if offset > REGULATION_LIMIT_PCT:
        print(f"# not judged: vcore model {solution['vcore']:.6g} V, transistors "
              f"{transistors['v(xdut.xmacro.vcore)']:.6g} V; vout model {solution['vout']:.6g} V, transistors "
              f"{vout:.6g} V, {100 * abs(solution['vout'] - vout) / vout:.4g} % apart", flush=True)
        raise SimulationError(refusal)

    show("vcore_model", solution["vcore"])
    show("vcore_transistors", transistors["v(xdut.xmacro.vcore)"])
    show("vref_model", solution["vref"])
    show("vref_transistors", transistors["v(xdut.xmacro.vref)"])
    show("vout_model", solution["vout"])
    show("vout_transistors", transistors["v(vout)"])
    show("error_pct", 100 * abs(solution["vout"] - transistors["v(vout)"]) / transistors["v(vout)"])
    print(f"# bench took {time.time() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
