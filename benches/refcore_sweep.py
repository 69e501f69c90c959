"""Reference core and filter sweep"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yarlo import spice  # noqa: E402

FOLDER = ROOT / "build" / "work" / "refcore" / "sweep"
SUPPLY = {"tt": 3.3, "ss": 1.8, "ff": 3.3}
TEMPS = (-20.0, 27.0, 85.0)

BUDGET_VREF = (0.45, 0.55)
BUDGET_DRIFT = 0.9
BUDGET_SHIFT = 3.0
BUDGET_LINE = 0.25
BUDGET_PSRR = -64.0
BUDGET_TAU = 0.3e-3
BUDGET_SETTLE = 2.0

# internal nodes carried from the start-up transient into the operating point
CORE_NODES = ["vbody", "vgate", "vcasp", "vcasn", "vn", "vmid", "vdrain", "vsense", "vleft", "vgfoot", "vstart"]


def fixture(supply):
    return f"""
{supply}
Rsource vsup vin 1
Xcore vin 0 vcore yarlo_refcore
Xout vin 0 vcore vref yarlo_refout
Xea vtail vref vtail vtail sg13_hv_pmos w=20u l=2u ng=1 m=1
Xota vtail vref vtail vtail sg13_hv_pmos w=10u l=2u ng=1 m=1
Vtail vtail 0 1.1
Cwire_core vcore 0 3f
Cwire_ref vref 0 5f
Cwire_body xcore.vbody 0 3f
Cwire_gate xcore.vgate 0 3f
"""


def header(point):
    return f"""* refcore sweep {point.label}
{spice.model_lines(spice.Point(point.process, point.temp))}
.temp {point.temp:g}
.options method=gear reltol=1e-4
.include yarlo_refcore.spice
.include yarlo_refout.spice
"""


def operating_deck(point, other, nodes):
    nodeset = ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodes.items())
    device = "@n.xcore.{}.nsg13_hv_pmos[{}]"
    names = ["vref", "vcore", "vsg_top", "vsg_bottom", "vsb", "i_right", "i_left", "i_m3", "i_sb1", "i_supply",
             "leak_body", "leak_ref"]
    print_lines = "\n".join(f"print {name}" for name in names)
    return header(point) + fixture(f"Vsup vsup 0 dc {point.vdd} ac 1") + f"""
Iprobe 0 vref dc 0 ac 0
{nodeset}
.control
op
let vref = v(vref)
let vcore = v(vcore)
let vsg_top = v(vcore) - v(xcore.vmid)
let vsg_bottom = v(xcore.vmid)
let vsb = v(vin) - v(xcore.vbody)
let i_right = {device.format("xm1", "ids")}
let i_left = @n.xcore.xm4.nsg13_hv_nmos[ids]
let i_m3 = {device.format("xm3", "ids")}
let i_sb1 = -{device.format("xm1", "isb")}
let i_supply = -i(vsup)
let leak_body = abs(@n.xcore.xm4c.nsg13_hv_nmos[idb]) + abs({device.format("xm3", "idb")})
let leak_ref = abs(@n.xout.xms2.nsg13_hv_nmos[isb]) + abs(@n.xout.xmf.nsg13_hv_pmos[idb])
{print_lines}
ac lin 1 1k 1k
let psrr_db = db(v(vref))
print psrr_db
alter @vsup[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 0.01 0.01
let r_out = mag(v(vref))
print r_out
ac lin 1 1meg 1meg
let c_node = 1 / (2 * pi * 1e6 * mag(v(vref)))
print c_node
alter vsup dc = {other}
op
let vref_other = v(vref)
print vref_other
.endc
.end
"""


def ramp_deck(point, rise, stop, probe):
    supply = f"Vsup vsup 0 pwl(0 0 {rise} {point.vdd})"
    step = min(rise / 20, 5e-6)
    nodes = ["vcore", "vref"] + [f"xcore.{name}" for name in CORE_NODES]
    finals = "\n".join(f".measure tran end_{name.replace('.', '_')} find v({name}) at={stop}" for name in nodes)
    prints = "\n".join(f"print end_{name.replace('.', '_')}" for name in nodes)
    return header(point) + fixture(supply) + f"""
.tran {step} {stop} uic
.measure tran vref_probe find v(vref) at={probe}
{finals}
.control
run
print vref_probe
{prints}
.endc
.end
"""


def start_up(point, rise, stop, probe, tag):
    values = spice.run(ramp_deck(point, rise, stop, probe), FOLDER / f"{tag}_{point.label}")
    nodes = {name: values[f"end_{name.replace('.', '_')}"] for name in ["vcore", "vref"]}
    nodes.update({f"xcore.{name}": values[f"end_xcore_{name}"] for name in CORE_NODES})
    return values["vref_probe"], nodes


def operating_point(point):
    # settle from a real supply ramp first, so that the operating point is the start-up state
    fast, nodes = start_up(point, 10e-6, 25e-3, 1.5e-3 + 10e-6, "fast")
    other = 1.8 if point.vdd > 2.5 else 3.3
    values = spice.run(operating_deck(point, other, nodes), FOLDER / f"op_{point.label}")
    values["line"] = (values["vref_other"] - values["vref"]) / (other - point.vdd) * 1e3
    values["vref_fast"] = fast
    values["vref_settled"] = nodes["vref"]
    return values


def slow_ramp(point):
    slow, _ = start_up(point, 1e-3, 15e-3, 15e-3, "slow")
    return slow


def flag(ok):
    return "" if ok else " MISS"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", nargs="*", default=list(SUPPLY), choices=list(SUPPLY))
    parser.add_argument("--temp", nargs="*", type=float, default=list(TEMPS))
    parser.add_argument("--settle", nargs="*", default=["tt"], choices=list(SUPPLY),
                        help="processes that also get the 1 ms ramp")
    args = parser.parse_args()

    # run the operating points
    results = {}
    for process in args.process:
        for temp in args.temp:
            point = spice.Point(process, temp, SUPPLY[process])
            print(f"running {point.label}", flush=True)
            results[(process, temp)] = (point, operating_point(point))

    # print the table
    print()
    print(f"{'point':18} {'vref':>8} {'vcore':>8} {'vsg_top':>8} {'vsg_bot':>8} {'vsb':>7} "
          f"{'i_right':>9} {'i_left':>9} {'i_sb_M1':>9} {'i_M3':>9} {'line':>8}")
    print(f"{'':18} {'V':>8} {'V':>8} {'V':>8} {'V':>8} {'V':>7} "
          f"{'nA':>9} {'nA':>9} {'nA':>9} {'nA':>9} {'mV/V':>8}")
    for point, value in results.values():
        print(f"{point.label:18} {value['vref']:8.4f} {value['vcore']:8.4f} {value['vsg_top']:8.4f} "
              f"{value['vsg_bottom']:8.4f} {value['vsb']:7.4f} {value['i_right'] * 1e9:9.4f} "
              f"{value['i_left'] * 1e9:9.4f} {value['i_sb1'] * 1e9:9.2e} {value['i_m3'] * 1e9:9.4f} "
              f"{value['line']:8.3f}")

    # check the budgets
    print()
    failures = 0
    for point, value in results.values():
        notes = []
        ok = BUDGET_VREF[0] <= value["vref"] <= BUDGET_VREF[1]
        notes.append(f"vref {value['vref']:.4f} V{flag(ok)}")
        ok = abs(value["line"]) <= BUDGET_LINE
        notes.append(f"line {value['line']:.3f} mV/V{flag(ok)}")
        ok = value["psrr_db"] <= BUDGET_PSRR
        notes.append(f"vin to vref at 1 kHz {value['psrr_db']:.1f} dB{flag(ok)}")
        tau = value["r_out"] * value["c_node"]
        notes.append(f"tau {tau * 1e3:.3f} ms (R_out {value['r_out'] / 1e6:.1f} MOhm, "
                     f"C {value['c_node'] * 1e12:.2f} pF)")
        if point.temp == 85.0:
            share_body = value["leak_body"] / value["i_m3"] * 100
            share_ref = value["leak_ref"] / value["i_right"] * 100
            notes.append(f"junction leakage into vbody {share_body:.3f} %{flag(share_body < 1)}, "
                         f"into vref {share_ref:.3f} %{flag(share_ref < 1)} of the branch")
        if point.process == "ss" and point.temp == -20.0:
            notes[-1] += flag(tau <= BUDGET_TAU)
            notes.append(f"core current {value['i_right'] * 1e9:.3f} nA{flag(value['i_right'] >= 0.3e-9)}")
        reference = [v for p, v in results.values() if p.process == point.process and p.temp == 27.0]
        if reference and point.temp != 27.0:
            drift = (value["vref"] / reference[0]["vref"] - 1) * 100
            notes.append(f"drift {drift:+.2f} %{flag(abs(drift) <= BUDGET_DRIFT)}")
        nominal = [v for p, v in results.values() if p.process == "tt" and p.temp == 27.0]
        if nominal and point.temp == 27.0 and point.process != "tt":
            shift = (value["vref"] / nominal[0]["vref"] - 1) * 100
            notes.append(f"process shift {shift:+.2f} %{flag(abs(shift) <= BUDGET_SHIFT)}")
            ratio = value["i_right"] / nominal[0]["i_right"]
            notes.append(f"current ratio to tt {ratio:.3g}")
        failures += sum("MISS" in note for note in notes)
        print(f"{point.label}: " + ", ".join(notes))

    # report the start-up from the ramps
    print()
    for point, value in results.values():
        error_fast = (value["vref_fast"] / value["vref"] - 1) * 100
        ok_fast = abs(error_fast) <= BUDGET_SETTLE
        settled = (value["vref_settled"] / value["vref"] - 1) * 100
        line = (f"{point.label}: 10 us ramp, vref at 1.5 ms {value['vref_fast']:.4f} V "
                f"({error_fast:+.2f} %){flag(ok_fast)}, at 25 ms {settled:+.3f} %")
        failures += not ok_fast
        if point.process in args.settle:
            print(f"running 1 ms ramp at {point.label}", flush=True)
            slow = slow_ramp(point)
            error_slow = (slow / value["vref"] - 1) * 100
            ok_slow = abs(error_slow) <= BUDGET_SETTLE
            failures += not ok_slow
            line += f"; 1 ms ramp, vref at 15 ms {slow:.4f} V ({error_slow:+.2f} %){flag(ok_slow)}"
        print(line)

    print()
    print(f"{failures} budget misses")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        sys.exit(1)
