"""Yarlo macro benches"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import (POWER_UP_ATTEMPTS, Macro, farthest, integration_attempts, keep_curve,  # noqa: E402
                   parameter, ramp_pairs, settle, show, time_below, time_to_band)
from spice import SimulationError  # noqa: E402

TARGET_V = 1.2
REGULATION_LIMIT_PCT = 6.0
DC_HZ = 1e-6
DC_PHASE_DEG = 10.0

# Supply dip from the regulated state and 3 ms after a power-up, with the largest step held
DIP_V = 1.0
DIP_SETTLED_AT_S = 20e-6
DIP_POWERED_AT_S = 3e-3
DIP_EDGE_S = 10e-6
DIP_LOW_S = 100e-6
DIP_STEP_S = 4e-6

# Supply step inside the input range from the regulated state, and the output's band after it
STEP_FROM_V = 1.8
STEP_TO_V = 3.3
STEP_AT_S = 20e-6
STEP_EDGES_S = (10e-6, 1e-6)
STEP_AFTER_S = 300e-6
STEP_STEP_S = 0.2e-6
STEP_BAND_PCT = 2.5

# Pins at code 16 and a resistive load, since an ideal current sink defeats the operating point
CODE16 = "xdut vin 0 vout 0 0 0 0 vin yarlo\n"
LOAD = "rload vout 0 {1.2 / max(load_a, 1e-12)}\n"


def powered(body, parameters, **changes):
    """Power the macro up, apply the analysis settings, and show its operating point."""
    macro = Macro(body, parameters)
    first = 0
    while True:
        macro.power_up(first)
        if changes:
            macro.change(**changes)

        # power up again from the next attempt when Newton fails from this state's nodesets
        try:
            vout = macro.operating_point(near=macro.powered_vout)["v(vout)"]
            break
        except SimulationError as error:
            first = macro.attempt + 1
            if first >= len(POWER_UP_ATTEMPTS):
                raise
            print(f"# operating point after power-up attempt {first} failed: {error}", flush=True)
    show("vout", vout)
    return macro, vout


def regulation():
    macro, vout = powered(CODE16 + LOAD, {"supply_v": parameter("vdd"), "supply_ac": 0,
                                          "load_a": parameter("iload")})
    show("error_pct", abs(vout - TARGET_V) / TARGET_V * 100)
    return macro


def untrimmed():
    # Tester point, 2.5 V and 5 mA at code 16
    macro, _ = powered(CODE16 + LOAD, {"supply_v": 2.5, "supply_ac": 0, "load_a": 5e-3})
    return macro


def psrr():
    macro, _ = powered(CODE16 + LOAD, {"supply_v": parameter("vdd"), "supply_ac": 0, "load_a": 10e-3},
                       supply_ac=1)
    macro.command_checked("ac dec 20 10 1meg")
    macro.session.command("let rejection = -db(v(vout) / v(vin))")
    macro.session.command("meas ac psrr_db find rejection at=1k")
    keep_curve(macro, "psrr_curve", {"frequency_hz": macro.array_of("real(frequency)"),
                                     "psrr_db": macro.array_of("rejection")})
    show("psrr_db", macro.session.value("psrr_db"))
    return macro


def combined_loop(macro, forward, returned, source, analysis):
    """Run an AC analysis with each injection and leave their combined loop gain in 'loop'."""
    run = macro.session.command
    macro.change(inject_v=1, inject_i=0)
    macro.command_checked(analysis)
    run("set voltage_run = $curplot")
    run(f"let ratio_v = -v({returned}) / v({forward})")
    macro.change(inject_v=0, inject_i=1)
    macro.command_checked(analysis)
    # Count both currents into their sides, away from the injection point, as the combination needs
    run(f"let into_forward = -i({source})")
    run("let ratio_i = (1 - into_forward) / into_forward")
    run("let loop = ({$voltage_run}.ratio_v * ratio_i - 1) / ({$voltage_run}.ratio_v + ratio_i + 2)")
    return macro.complex_array("loop")


def loop_gain(macro, forward, returned, source):
    """Combine voltage and current injection into the loop gain, positive for negative feedback."""
    # Take the DC sign at 1 uHz, since the dominant pole can lie below 1 Hz and turn the phase there
    dc_loop = combined_loop(macro, forward, returned, source, f"ac lin 1 {DC_HZ:g} {DC_HZ:g}")[0]
    dc_phase = math.degrees(math.atan2(dc_loop.imag, dc_loop.real))
    show("dc_gain_db", 20 * math.log10(abs(dc_loop)))
    show("dc_phase_deg", dc_phase)
    if min(abs(dc_phase), 180 - abs(dc_phase)) > DC_PHASE_DEG:
        print(f"# the loop gain at {DC_HZ:g} Hz is not real, so its sign and the margin are undecided",
              flush=True)
        return
    dc_sign = 1.0 if dc_loop.real > 0 else -1.0
    show("dc_sign", dc_sign)

    loop = combined_loop(macro, forward, returned, source, "ac dec 40 1 100meg")
    gain = [abs(value) for value in loop]
    phase = macro.array_of("180 / pi * cph(loop)")
    frequency = macro.array_of("real(frequency)")
    keep_curve(macro, "loop_curve", {"frequency_hz": frequency,
                                     "gain_db": [20 * math.log10(value) for value in gain],
                                     "phase_deg": phase})

    # Find every crossing of 0 dB
    crossings = [index for index in range(1, len(gain)) if (gain[index - 1] - 1) * (gain[index] - 1) <= 0]
    print(f"# {len(crossings)} crossing(s) of 0 dB from {frequency[0]:g} Hz", flush=True)
    if dc_sign < 0:
        print("# the DC loop gain is negative, so no margin is given", flush=True)
        return
    if len(crossings) != 1:
        print("# the loop gain does not cross 0 dB exactly once, so no margin is given", flush=True)
        return

    # Interpolate the unity-gain point in log frequency
    index = crossings[0]
    low, high = math.log10(gain[index - 1]), math.log10(gain[index])
    share = low / (low - high) if low != high else 0.0
    ugf = 10 ** (math.log10(frequency[index - 1]) + share * math.log10(frequency[index] / frequency[index - 1]))
    phase_at_ugf = phase[index - 1] + share * (phase[index] - phase[index - 1])
    show("ugf_hz", ugf)

    # Wrap the margin to +-180 degrees, so that a negative margin never reads as a large one
    margin = (phase_at_ugf + 180.0 + 180.0) % 360.0 - 180.0
    show("pm_deg", margin)


def loop():
    # Regulation loop opened for AC only at the amplifier input
    body = ("xdut vin 0 vout 0 0 0 0 vin fb_divider fb_amplifier og og yarlo_open\n"
            "vinject fb_amplifier fb_divider dc 0 ac {inject_v}\n"
            "iinject 0 fb_divider dc 0 ac {inject_i}\n" + LOAD)
    macro, _ = powered(body, {"supply_v": parameter("vdd"), "supply_ac": 0, "load_a": parameter("iload"),
                              "inject_v": 0, "inject_i": 0})
    loop_gain(macro, "fb_amplifier", "fb_divider", "vinject")
    return macro


def bias_loop():
    # Bias loop opened for AC only between the OTA output and the follower gate, 1 mA load
    body = ("xdut vin 0 vout 0 0 0 0 vin fb fb og og_sense yarlo_open\n"
            "vinject og_sense og dc 0 ac {inject_v}\n"
            "iinject 0 og dc 0 ac {inject_i}\n" + LOAD)
    macro, _ = powered(body, {"supply_v": parameter("vdd"), "supply_ac": 0, "load_a": 1e-3,
                              "inject_v": 0, "inject_i": 0})
    loop_gain(macro, "og_sense", "og", "vinject")
    return macro


def noise():
    macro, _ = powered(CODE16 + LOAD, {"supply_v": parameter("vdd"), "supply_ac": 0, "load_a": 10e-3},
                       supply_ac=1)
    macro.command_checked("noise v(vout) vsupply dec 20 10 100k")
    # Read the integrated noise, which ngspice leaves in the newest plot
    macro.session.command("let vn_uvrms = onoise_total * 1e6")
    show("vn_uvrms", macro.session.value("vn_uvrms"))
    return macro


def off_regulation(value, what):
    """Say so and return True when an output lies off regulation, so that its figures are not printed."""
    if abs(value - TARGET_V) / TARGET_V * 100 > REGULATION_LIMIT_PCT:
        print(f"# output {value:.4f} V is off regulation, {what} not judged", flush=True)
        return True
    return False


def judge_start(macro, final, settled, peak):
    show("final_v", final)
    show("settled_v", settled)
    # Print no figure when the operating point does not regulate, so that the row cannot pass
    if off_regulation(final, "start-up"):
        return
    show("settle_pct", abs(settled - final) / final * 100)
    show("peak_v", peak)


def startup():
    # Final value from the regulated operating point, then a 10 us ramp to 3.3 V from zero
    rload = parameter("rload")
    body = CODE16 + "rload vout 0 {rload_ohm}\n"
    macro, final = powered(body, {"supply_v": 3.3, "supply_ac": 0, "rload_ohm": rload})
    settled, peak = settle(macro, 10e-6, 2e-3, 0.5e-6, 0.5e-3)
    judge_start(macro, final, settled, peak)
    return macro


def startup_slow():
    # Final value from the regulated operating point, then a 1 ms ramp from zero, no load
    body = CODE16 + "rload vout 0 1e9\n"
    macro, final = powered(body, {"supply_v": parameter("vdd"), "supply_ac": 0})
    settled, peak = settle(macro, 1e-3, 20e-3, 1e-6, 1.5e-3)
    judge_start(macro, final, settled, peak)
    return macro


def startup_10ms():
    # Final value at 1.8 V and 10 mA, then a 10 ms ramp to 1.8 V from zero, judged 2 ms after it
    macro, final = powered(CODE16 + LOAD, {"supply_v": 1.8, "supply_ac": 0, "load_a": 10e-3})
    settled, peak = settle(macro, 10e-3, 12e-3, 10e-6, 10e-3)
    judge_start(macro, final, settled, peak)
    return macro


def supply_run(macro, final, source, stop_s, step_s, from_zero, curve):
    """Drive the supply with a PWL source until stop_s and return the time and vout arrays.

    From zero every node starts at zero; otherwise the run starts from the regulated operating
    point, whose output is final, and a run that did not start there is refused.
    """
    stops = []
    for method, step, largest in integration_attempts(macro, step_s, step_s):
        macro.method = method
        if from_zero:
            macro.start_from_zero(source)
        else:
            macro.drive_supply(source)
        macro.command_checked(f"tran {step / 5:g} {stop_s:g} 0 {largest:g}")
        time = macro.array("time")
        if time[-1] >= 0.999 * stop_s:
            break
        stops.append(f"{method} with {step * 1e6:g} us steps stopped at {time[-1] * 1e3:.3f} ms")
    else:
        macro.session.write_log()
        raise SimulationError("the supply transient did not finish: " + "; ".join(stops))

    # Refuse a run that did not start from the regulated state
    vout = macro.array("vout")
    if not from_zero and abs(vout[0] - final) > macro.tolerance_v:
        raise SimulationError(f"the supply run started at {vout[0]:.4f} V, not at the regulated {final:.4f} V")
    keep_curve(macro, curve, {"time_s": time, "vin_v": macro.array("vin"), "vout_v": vout})
    return time, vout


def dip_run(macro, final, dip_s, from_zero):
    """Dip the supply at dip_s and return vout 2 ms after its return and its peak from the dip on.

    From zero the macro first powers up in 10 us, so the dip finds the delay capacitor partly
    charged; otherwise the run starts from the regulated operating point.
    """
    fall_s = dip_s + DIP_EDGE_S
    rise_s = fall_s + DIP_LOW_S
    back_s = rise_s + DIP_EDGE_S
    before = ramp_pairs(10e-6, 0.5e-6, 0.5e-3) if from_zero else "0 {supply_v}"
    before += f" {dip_s:g} {{supply_v}}"
    dip = f"pwl({before} {fall_s:g} {DIP_V:g} {rise_s:g} {DIP_V:g} {back_s:g} {{supply_v}})"
    time, vout = supply_run(macro, final, dip, back_s + 2e-3, DIP_STEP_S, from_zero,
                            "dip_powered_curve" if from_zero else "dip_curve")
    peak = max(value for moment, value in zip(time, vout) if moment >= dip_s)
    return vout[-1], peak


def supply_dip():
    # Regulated at 3.3 V and 10 mA, then vin falls to 1.0 V in 10 us, stays 100 us and returns in 10 us
    macro, final = powered(CODE16 + LOAD, {"supply_v": 3.3, "supply_ac": 0, "load_a": 10e-3})
    settled, peak = dip_run(macro, final, DIP_SETTLED_AT_S, from_zero=False)
    early, early_peak = dip_run(macro, final, DIP_POWERED_AT_S, from_zero=True)
    show("early_v", early)
    show("early_peak_v", early_peak)
    judge_start(macro, final, farthest(final, [settled, early]), max(peak, early_peak))
    return macro


def step_run(macro, final, edge_s):
    """Step the supply in edge_s and return the time vout spends below half its regulated value, the
    time from the edge until it stays within the band, vout at the end and its peak."""
    source = f"pwl(0 {STEP_FROM_V:g} {STEP_AT_S:g} {STEP_FROM_V:g} {STEP_AT_S + edge_s:g} {STEP_TO_V:g})"
    time, vout = supply_run(macro, final, source, STEP_AT_S + edge_s + STEP_AFTER_S, STEP_STEP_S,
                            from_zero=False, curve=f"step_{edge_s * 1e6:g}us_curve")
    return (time_below(time, vout, final / 2, STEP_AT_S), time_to_band(time, vout, final, STEP_BAND_PCT, STEP_AT_S),
            vout[-1], max(vout))


def supply_step():
    # Regulated at 1.8 V and 10 mA, then vin rises to 3.3 V in 10 us and, in a second run, in 1 us
    macro, final = powered(CODE16 + LOAD, {"supply_v": STEP_FROM_V, "supply_ac": 0, "load_a": 10e-3})
    runs = [step_run(macro, final, edge_s) for edge_s in STEP_EDGES_S]
    for edge_s, (below_s, outside_s, end_v, peak_v) in zip(STEP_EDGES_S, runs):
        band = "still outside the band" if outside_s is None else f"{outside_s * 1e6:.2f} us outside the band"
        print(f"# {edge_s * 1e6:g} us edge: {below_s * 1e6:.2f} us below half, {band}, peak {peak_v:.4f} V, "
              f"{end_v:.4f} V at the end", flush=True)
    show("final_v", final)
    # Print no figure when the output does not regulate, so that the row cannot pass
    if off_regulation(final, "the step"):
        return macro
    show("end_v", farthest(final, [run[2] for run in runs]))
    show("below_half_us", max(run[0] for run in runs) * 1e6)
    show("peak_v", max(run[3] for run in runs))
    # Leave the settling undecided when a run ends outside the band, since its window ran out
    if any(run[1] is None for run in runs):
        print("# the output is still outside the band at the end of a run, settling not judged", flush=True)
        return macro
    show("outside_us", max(run[1] for run in runs) * 1e6)
    return macro


def iq():
    # Pins tied at code 16, where their pull devices carry no current, and no load
    macro, _ = powered(CODE16, {"supply_v": 3.3, "supply_ac": 0})
    macro.command_checked("tran 1u 1m 0 5u")
    macro.session.command("meas tran supply_current avg i(vsupply) from=0.5m to=1m")
    macro.session.command("meas tran vout_end find v(vout) at=1m")
    vout_end = macro.session.value("vout_end")
    show("vout_end", vout_end)
    # Print no figure unless the output regulates, so that a dead macro cannot pass
    if off_regulation(vout_end, "current"):
        return macro
    show("iq_ua", -macro.session.value("supply_current") * 1e6)
    return macro


def load_step():
    # Step from 0.1 mA to 5 mA in 1 us at step_s, kept far away during the power-up
    body = CODE16 + "iload vout 0 pwl(0 0.1m {step_s} 0.1m {step_s + 1u} 5m)\n"
    macro, _ = powered(body, {"supply_v": parameter("vdd"), "supply_ac": 0, "step_s": 1}, step_s=20e-6)
    macro.command_checked("tran 20n 80u 0 50n")
    macro.session.command("meas tran before find v(vout) at=19u")
    macro.session.command("meas tran lowest min v(vout) from=20u to=80u")
    show("undershoot_mv", (macro.session.value("before") - macro.session.value("lowest")) * 1000)
    return macro


def load_steps():
    # Step the load by a tenth (at least 10 uA) in 1 us and time the settling into a 1 mV band
    base = parameter("iload")
    step = max(0.1 * base, 10e-6)
    # Hold 50 ns steps for 20 us after the edge with a point every 50 ns, then let the step grow
    held = " ".join(f"{{step_s + {moment:.4g}}} {{step_a}}" for moment in
                    (1e-6 + 50e-9 * index for index in range(1, 400)))
    body = CODE16 + LOAD + f"istep vout 0 pwl(0 0 {{step_s}} 0 {{step_s + 1u}} {{step_a}} {held})\n"
    macro, _ = powered(body, {"supply_v": parameter("vdd"), "supply_ac": 0, "load_a": base,
                              "step_s": 1, "step_a": step}, step_s=20e-6)
    macro.command_checked("tran 20n 220u 0 0.25u")
    time = macro.array("time")
    vout = macro.array("vout")
    final = vout[-1]
    if off_regulation(final, "settling"):
        return macro
    outside = [moment for moment, value in zip(time, vout) if moment > 20e-6 and abs(value - final) > 1e-3]
    show("step_ua", step * 1e6)
    show("settle_us", ((outside[-1] if outside else 20e-6) - 20e-6) * 1e6)
    return macro


BENCHES = {function.__name__: function for function in
           (regulation, untrimmed, psrr, loop, bias_loop, noise, startup, startup_slow, startup_10ms, supply_dip,
            supply_step, iq, load_step, load_steps)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    macro = BENCHES[argv[1]]()
    macro.finish()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SimulationError as error:
        print(f"{sys.argv[1]} bench: {error}", file=sys.stderr)
        sys.exit(1)
