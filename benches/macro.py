"""Yarlo macro benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from yarlo.bench import Macro, parameter, show  # noqa: E402
from yarlo.spice import SimulationError  # noqa: E402

TARGET_V = 1.2
REGULATION_LIMIT_PCT = 6.0

# Pins at code 16 and a resistive load, since an ideal current sink defeats the operating point
CODE16 = "xdut vin 0 vout 0 0 0 0 vin yarlo\n"
LOAD = "rload vout 0 {1.2 / max(load_a, 1e-12)}\n"


def powered(body, parameters, **changes):
    """Power the macro up, apply the analysis settings, and show its operating point."""
    macro = Macro(body, parameters)
    macro.power_up()
    if changes:
        macro.change(**changes)
    vout = macro.operating_point(near=macro.powered_vout)["v(vout)"]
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
    macro.command_checked("ac dec 20 100 10k")
    macro.session.command("let rejection = -db(v(vout) / v(vin))")
    macro.session.command("meas ac psrr_db find rejection at=1k")
    show("psrr_db", macro.session.value("psrr_db"))
    return macro


def loop_gain(macro, forward, returned, source):
    """Combine voltage and current injection into the loop gain, positive for negative feedback."""
    run = macro.session.command
    macro.change(inject_v=1, inject_i=0)
    macro.command_checked("ac dec 40 10 100meg")
    run("set voltage_run = $curplot")
    run(f"let ratio_v = -v({returned}) / v({forward})")
    macro.change(inject_v=0, inject_i=1)
    macro.command_checked("ac dec 40 10 100meg")
    run(f"let into_forward = -i({source})")
    run("let ratio_i = -(1 - into_forward) / into_forward")
    run("let loop = ({$voltage_run}.ratio_v * ratio_i - 1) / ({$voltage_run}.ratio_v + ratio_i + 2)")
    run("let loop_db = db(loop)")
    run("let loop_phase = 180 / pi * cph(loop)")
    run("let sign_10hz = real(loop[0]) / abs(real(loop[0]))")
    run("let gain_10hz_db = loop_db[0]")
    run("meas ac ugf_hz when loop_db=0 fall=1")
    run("meas ac phase_at_ugf find loop_phase at=ugf_hz")
    # Wrap the phase, since a low-frequency pole of the sense path can lift it by 360 degrees
    run("let pm_deg = (phase_at_ugf + 180) - 360 * floor((phase_at_ugf + 180) / 360)")
    for name in ("sign_10hz", "gain_10hz_db", "ugf_hz", "pm_deg"):
        show(name, macro.session.value(name))


def loop():
    # Regulation loop opened for AC only at the amplifier input
    body = ("xdut vin 0 vout 0 0 0 0 vin fb_divider fb_amplifier rb rb yarlo_open\n"
            "vinject fb_amplifier fb_divider dc 0 ac {inject_v}\n"
            "iinject 0 fb_divider dc 0 ac {inject_i}\n" + LOAD)
    macro, _ = powered(body, {"supply_v": parameter("vdd"), "supply_ac": 0, "load_a": parameter("iload"),
                              "inject_v": 0, "inject_i": 0})
    loop_gain(macro, "fb_amplifier", "fb_divider", "vinject")
    return macro


def bias_loop():
    # Bias loop opened for AC only at the OTA feedback input, 1 mA load
    body = ("xdut vin 0 vout 0 0 0 0 vin fb fb rb rb_sense yarlo_open\n"
            "vinject rb_sense rb dc 0 ac {inject_v}\n"
            "iinject 0 rb dc 0 ac {inject_i}\n" + LOAD)
    macro, _ = powered(body, {"supply_v": parameter("vdd"), "supply_ac": 0, "load_a": 1e-3,
                              "inject_v": 0, "inject_i": 0})
    loop_gain(macro, "rb_sense", "rb", "vinject")
    return macro


def noise():
    macro, _ = powered(CODE16 + LOAD, {"supply_v": parameter("vdd"), "supply_ac": 0, "load_a": 10e-3},
                       supply_ac=1)
    macro.command_checked("noise v(vout) vsupply dec 20 10 100k")
    # Read the integrated noise, which ngspice leaves in the newest plot
    macro.session.command("let vn_uvrms = onoise_total * 1e6")
    show("vn_uvrms", macro.session.value("vn_uvrms"))
    return macro


def settle(macro, ramp, stop_s, step_s):
    """Start the macro from zero with a supply ramp and return vout at the end of the run."""
    macro.start_from_zero(ramp)
    macro.command_checked(f"tran {step_s / 5:g} {stop_s:g} 0 {step_s:g}")
    time = macro.array("time")
    if time[-1] < 0.999 * stop_s:
        raise SimulationError(f"the start-up transient stopped at {time[-1] * 1e3:.3f} ms")
    return macro.array("vout")[-1]


def judge_start(macro, final, settled):
    show("final_v", final)
    show("settled_v", settled)
    # Print no figure when the operating point does not regulate, so that the row cannot pass
    if abs(final - TARGET_V) / TARGET_V * 100 > REGULATION_LIMIT_PCT:
        print(f"# final value {final:.4f} V is off regulation, start-up not judged", flush=True)
        return
    show("settle_pct", abs(settled - final) / final * 100)


def startup():
    # Final value from the regulated operating point, then a 10 us ramp to 3.3 V from zero
    rload = parameter("rload")
    body = CODE16 + "rload vout 0 {rload_ohm}\n"
    macro, final = powered(body, {"supply_v": 3.3, "supply_ac": 0, "rload_ohm": rload})
    settled = settle(macro, "pwl(0 0 10u {supply_v})", 2e-3, 0.5e-6)
    judge_start(macro, final, settled)
    return macro


def startup_slow():
    # Final value from the regulated operating point, then a 1 ms ramp from zero, no load
    body = CODE16 + "rload vout 0 1e9\n"
    macro, final = powered(body, {"supply_v": parameter("vdd"), "supply_ac": 0})
    settled = settle(macro, "pwl(0 0 1m {supply_v})", 20e-3, 1e-6)
    judge_start(macro, final, settled)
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
    if abs(vout_end - TARGET_V) / TARGET_V * 100 > REGULATION_LIMIT_PCT:
        print(f"# output {vout_end:.4f} V is off regulation, current not judged", flush=True)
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


BENCHES = {function.__name__: function for function in
           (regulation, untrimmed, psrr, loop, bias_loop, noise, startup, startup_slow, iq, load_step)}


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
