#!/usr/bin/env python3
"""Regulation loop block bench"""

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

CELLS = ["yarlo_bias", "yarlo_ea", "yarlo_pass"]
LOADS = [1e-5, 1e-4, 1e-3, 1e-2]
SUPPLIES = [1.8, 3.3]
HERE = Path(__file__).resolve().parent
FRAGMENT = HERE / "loop_block_inject.sp"
CF = "1p"
VREF = 0.5


def parse_args():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--passives", default="")
    parser.add_argument("--vdd", type=float, nargs="*", default=SUPPLIES)
    parser.add_argument("--cf", default="1p", help="filter capacitor of the reference on vref")
    parser.add_argument("--vref", type=float, default=0.5)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples for the offset")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "work" / "loop" / "bench"))
    return parser.parse_args()


def header(point, title):
    return "\n".join([
        f"* {title}",
        spice.model_lines(point),
        ".options method=gear reltol=1e-4",
        f".temp {point.temp:g}",
        *[f".include {cell}.spice" for cell in CELLS],
    ])


def rppd_length(ohms, width=1.0):
    """Return the rppd length in um for a resistance, from the kit's sheet and contact terms."""
    return (ohms - 70e-6 / (width * 1e-6)) * (width + 0.006) / 260.0


def loop_core(bias_extra="og og"):
    """Return the closed loop: stand-in divider, filtered vref, output capacitor, load."""
    return f"""
vs vsup 0 dc {{vdd}} ac 0
rs vsup vin 1
vbm vin vinb dc 0
vr vrs 0 dc {VREF}
rr vrs vref 10meg
cf vref 0 {CF}
xb vinb 0 vref vbp vbpc vbnc vbn {bias_extra} yarlo_bias
xe vin 0 inp vref gate vbp vbpc vbnc vbn yarlo_ea
xp vin gate vout vin yarlo_pass
xrt vout fbd 0 rppd w=1u l={rppd_length(60e3 * (1 - VREF / 1.2)):.2f}u m=1 b=0
xrb fbd 0 0 rppd w=1u l={rppd_length(60e3 * VREF / 1.2):.2f}u m=1 b=0
xco vout 0 cap_cmim w=258.2u l=258.2u m=1
* Resistive load, since a bare current source on vout defeats the operating point at 1.8 V.
rload vout 0 {{1.2/max(iload, 1e-12)}}
.include {FRAGMENT.name}
"""


def regulation_deck(point, vdd):
    lines = [header(point, "loop block regulation"), f".param vdd={vdd} iload=0",
             loop_core(), ".control", "op"]
    tag = f"{int(vdd * 10)}v"
    lines += [f'echo "vout_{tag}_0ma = $&v(vout)"',
              f'echo "gate_{tag}_0ma = $&v(gate)"',
              "let ib = -@n.xb.xmb.nsg13_hv_pmos[ids]*1e6",
              f'echo "ib_{tag}_ua = $&ib"',
              "let ibias = -i(vbm)*1e6",
              f'echo "ibias_total_{tag}_ua = $&ibias"',
              "let vsd = v(vin)-v(xe.t)",
              f'echo "tail_vsd_{tag} = $&vsd"',
              "let offset = (v(fbd)-v(vref))*1e3",
              f'echo "offset_{tag}_mv = $&offset"',
              "alter rload = 120", "op",
              f'echo "vout_{tag}_10ma = $&v(vout)"',
              f'echo "gate_{tag}_10ma = $&v(gate)"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(point, vdd):
    lines = [header(point, "loop block loop gain and supply rejection"),
             f".param vdd={vdd} iload={LOADS[0]}", loop_core(), ".control"]
    for index, load in enumerate(LOADS):
        lines += [f"alter rload = {1.2 / load:g}",
                  "alter @vinj[acmag] = 1", "alter @iinj[acmag] = 0",
                  "ac dec 40 0.1 100meg",
                  f"wrdata loop_v{index}.txt v(inp) v(fbd) v(gate) v(vref)",
                  "alter @vinj[acmag] = 0", "alter @iinj[acmag] = 1",
                  "ac dec 40 0.1 100meg",
                  f"wrdata loop_i{index}.txt i(vinj)",
                  f'echo "dc_gate_{index} = $&v(gate)"']
    lines += ["alter @iinj[acmag] = 0", "alter @vs[acmag] = 1", "ac lin 1 1k 1k",
              "let psrr = mag(v(vout))", 'echo "psrr_vout = $&psrr"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_loop_deck(point, vdd):
    core = loop_core("bxr bx").replace(f".include {FRAGMENT.name}", "")
    lines = [header(point, "bias loop gain"),
             f".param vdd={vdd} iload=1e-4", core,
             "vinj bx bxr dc 0 ac 1", "iinj 0 bx dc 0 ac 0",
             "vinjr inp fbd dc 0", ".control",
             "ac dec 40 10 1g", "wrdata bias_v.txt v(bx) v(bxr)",
             "alter @vinj[acmag] = 0", "alter @iinj[acmag] = 1",
             "ac dec 40 10 1g", "wrdata bias_i.txt i(vinj)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(point):
    lines = [header(point, "loop block start-up and quiescent current"),
             ".param vdd=3.3 iload=0", loop_core(), ".control",
             "save v(vout) i(vs) v(vbp) v(vbn) v(vin)",
             "tran 20n 400u",
             "wrdata startup.txt v(vout) v(vin) v(vbp) v(vbn)",
             "meas tran iq_avg avg i(vs) from=300u to=400u",
             "let iq = -iq_avg*1e6", 'echo "iq_ua = $&iq"',
             "meas tran vout_end find v(vout) at=400u",
             'echo "vout_end = $&vout_end"',
             ".endc", ".end"]
    deck = "\n".join(lines) + "\n"
    deck = deck.replace("vs vsup 0 dc {vdd} ac 0", "vs vsup 0 dc 0 ac 0 pwl(0 0 10u {vdd})")
    deck = deck.replace(f"vr vrs 0 dc {VREF}", f"vr vrs 0 dc 0 pwl(0 0 10u {VREF})")
    return deck


def offset_deck(point, seed):
    lines = ["* loop block offset sample", spice.model_lines(point, mismatch=True),
             f".options method=gear reltol=1e-4 seed={seed}", f".temp {point.temp:g}",
             *[f".include {cell}.spice" for cell in CELLS],
             ".param vdd=3.3 iload=0", loop_core(), ".control", "op",
             "let offset = (v(fbd)-v(vref))*1e3", 'echo "offset_mv = $&offset"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        values = [float(value) for value in line.split()]
        if values:
            rows.append(values)
    return rows


def complex_columns(rows, count):
    """wrdata writes frequency, real and imaginary parts for each vector."""
    frequency = [row[0] for row in rows]
    columns = [[complex(row[1 + 3 * k], row[2 + 3 * k]) for row in rows] for k in range(count)]
    return frequency, columns


def loop_gain(voltage_file, current_file):
    """Combine voltage and current injection into the loop gain, positive for negative feedback."""
    frequency, (forward, ret) = complex_columns(read_table(voltage_file), 2)
    _, (current,) = complex_columns(read_table(current_file), 1)
    gains = []
    for vx, vy, iv in zip(forward, ret, current):
        tv = -vy / vx
        ti = iv / (1 - iv)
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return frequency, gains


def margin(frequency, gains):
    """Return DC gain in dB, its sign, unity-gain frequency and phase margin."""
    phase = []
    previous = 0.0
    for gain in gains:
        value = math.degrees(cmath.phase(gain))
        while value - previous > 180:
            value -= 360
        while value - previous < -180:
            value += 360
        phase.append(value)
        previous = value
    magnitude = [abs(gain) for gain in gains]
    for k in range(1, len(gains)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            fraction = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
            ugf = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
            ph = phase[k - 1] + (phase[k] - phase[k - 1]) * fraction
            # Wrap the phase so that the margin is the distance from -180 degrees at the crossing.
            ph = (ph + 180) % 360 - 180
            return 20 * math.log10(magnitude[0]), math.copysign(1, gains[0].real), ugf, 180 + ph
    raise spice.SimulationError("loop gain never crosses unity")


def label(vdd):
    return f"{int(round(vdd * 10))}v"


def main():
    global CF, VREF
    args = parse_args()
    CF = args.cf
    VREF = args.vref
    point = spice.Point(args.process, args.temp, passives=args.passives)
    base = Path(args.folder) / point.label
    for cell in CELLS:
        spice.netlist(cell)
    base.mkdir(parents=True, exist_ok=True)
    (base / FRAGMENT.name).write_text(FRAGMENT.read_text())
    print(f"loop block at {args.process}, {args.temp:g} C, passives {args.passives or 'of the process corner'},"
          f" vref {VREF:g} V with {CF} on it", flush=True)

    def job(name, deck):
        folder = base / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / FRAGMENT.name).write_text(FRAGMENT.read_text())
        print(f"  running {name}", flush=True)
        result = spice.run(deck, folder)
        # Reject a silent fallback, since a transient op leaves self-biased loops wherever they were.
        if name != "startup" and "Transient op started" in (folder / "run.log").read_text():
            raise spice.SimulationError(f"operating point of {name} fell back to a transient op")
        print(f"  done {name}", flush=True)
        return folder, result

    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for vdd in args.vdd:
            jobs[f"regulation_{label(vdd)}"] = pool.submit(job, f"regulation_{label(vdd)}", regulation_deck(point, vdd))
            jobs[f"loop_{label(vdd)}"] = pool.submit(job, f"loop_{label(vdd)}", loop_deck(point, vdd))
            jobs[f"bias_{label(vdd)}"] = pool.submit(job, f"bias_{label(vdd)}", bias_loop_deck(point, vdd))
        jobs["startup"] = pool.submit(job, "startup", startup_deck(point))
        for seed in range(1, args.samples + 1):
            jobs[f"offset_{seed}"] = pool.submit(job, f"offset_{seed}", offset_deck(point, seed))
        results = {name: future.result() for name, future in jobs.items()}

    # Report regulation and bias
    print("regulation")
    for vdd in args.vdd:
        _, values = results[f"regulation_{label(vdd)}"]
        tag = label(vdd)
        for load in ("0ma", "10ma"):
            vout = values[f"vout_{tag}_{load}"]
            print(f"  vout at {vdd:g} V, {load[:-2]} mA = {vout:.5f} V ({(vout / 1.2 - 1) * 100:+.3f} %),"
                  f" gate {values[f'gate_{tag}_{load}']:.3f} V")
        print(f"  I_B = {abs(values[f'ib_{tag}_ua']):.3f} uA, bias generator {abs(values[f'ibias_total_{tag}_ua']):.3f} uA,"
              f" tail Vsd {values[f'tail_vsd_{tag}']:.3f} V,"
              f" systematic offset {values[f'offset_{tag}_mv']:.3f} mV")

    # Report loop gain and supply rejection
    print("loop, injected at the amplifier input inp (sign +1 is negative feedback)")
    for vdd in args.vdd:
        folder, values = results[f"loop_{label(vdd)}"]
        for index, load in enumerate(LOADS):
            frequency, gains = loop_gain(folder / f"loop_v{index}.txt", folder / f"loop_i{index}.txt")
            dc_db, sign, ugf, pm = margin(frequency, gains)
            rows = read_table(folder / f"loop_v{index}.txt")
            _, (forward, _, gate, vref) = complex_columns(rows[:1], 4)
            amplifier_db = 20 * math.log10(abs(gate[0] / (forward[0] - vref[0])))
            print(f"  {vdd:g} V, {load * 1e3:g} mA: loop gain at 0.1 Hz {dc_db:.1f} dB, sign {sign:+.0f},"
                  f" unity gain {ugf / 1e6:.3f} MHz, phase margin {pm:.1f} deg,"
                  f" amplifier gain at 0.1 Hz {amplifier_db:.1f} dB")
        print(f"  PSRR at 1 kHz, 10 mA, {vdd:g} V = {-20 * math.log10(values['psrr_vout']):.1f} dB")

    # Report bias loop
    print("bias loop, injected at the follower gate")
    for vdd in args.vdd:
        folder, _ = results[f"bias_{label(vdd)}"]
        frequency, gains = loop_gain(folder / "bias_v.txt", folder / "bias_i.txt")
        dc_db, sign, ugf, pm = margin(frequency, gains)
        print(f"  {vdd:g} V: loop gain at 10 Hz {dc_db:.1f} dB, sign {sign:+.0f}, unity gain {ugf / 1e6:.3f} MHz,"
              f" phase margin {pm:.1f} deg")

    # Report offset over mismatch
    if args.samples:
        offsets = [results[f"offset_{seed}"][1]["offset_mv"] for seed in range(1, args.samples + 1)]
        mean = sum(offsets) / len(offsets)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
        print(f"offset over {len(offsets)} mismatch samples at 3.3 V, no load: mean {mean:.3f} mV, sigma {sigma:.3f} mV")

    # Report start-up
    folder, values = results["startup"]
    rows = read_table(folder / "startup.txt")
    final = values["vout_end"]
    start = next((row[0] for row in rows if row[5] < row[3] - 0.3 and row[3] > 1.0), None)
    settle = next((row[0] for row in reversed(rows) if abs(row[1] / final - 1) > 0.01), 0.0)
    print("start-up, 0 to 3.3 V in 10 us, no load")
    print(f"  vout within 1 % of {final:.4f} V from {settle * 1e6:.1f} us")
    print(f"  input current at zero load, 3.3 V (transient, 300 to 400 us) = {values['iq_ua']:.2f} uA")
    if start is None:
        print("  bias never left its zero state")
        return 1
    print(f"  bias leaves its zero state (vbp 0.3 V under vin) at {start * 1e6:.2f} us")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError) as error:
        print(f"loop block failed: {error}", file=sys.stderr)
        sys.exit(1)
