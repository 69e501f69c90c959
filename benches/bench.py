"""Macro testbenches that start from a powered-up state."""

import ctypes
import os
from pathlib import Path

from session import Session
from spice import ROOT, SimulationError

# Power-ups tried in turn: ramp, step through the ramp, largest step after it, integration
# method and settling time. ngspice stops with a too small timestep in the first microseconds of
# a ramp unless the step is held short there, so the ramp is written point by point, and each
# point is a breakpoint that holds the step. After the ramp the step may grow to 10 us, which
# makes a long settling time cheap. The attempts with the short step throughout are for a ramp
# that stalls. An output that still moves is given longer, never another ramp of the same
# length, since the reference settles in milliseconds when cold.
POWER_UP_ATTEMPTS = [
    (100e-6, 0.5e-6, 300e-6, 10e-6, "gear", 4e-3),
    (100e-6, 0.5e-6, 0, 0.5e-6, "trap", 3e-3),
    (10e-6, 0.5e-6, 0, 0.5e-6, "trap", 3e-3),
    (1e-3, 0.5e-6, 0, 0.5e-6, "gear", 4e-3),
    (30e-6, 0.1e-6, 0, 0.1e-6, "trap", 3e-3),
    (100e-6, 0.5e-6, 300e-6, 10e-6, "gear", 12e-3),
    (100e-6, 0.5e-6, 300e-6, 10e-6, "gear", 25e-3),
]
SETTLE_WINDOW = 0.8
SETTLED_V = 0.5e-3
NODESETS_PER_LINE = 8


class StillMoving(SimulationError):
    pass


def ramp_pairs(ramp_s, step_s, hold_s):
    """Return the time and value pairs of a ramp from zero to supply_v, a point every step until hold_s."""
    moments = [step_s * index for index in range(round(max(hold_s, ramp_s) / step_s) + 1)]
    return " ".join(f"{moment:.6g} {{supply_v * {min(moment / ramp_s, 1.0):.6g}}}" for moment in moments)


def ramp_points(ramp_s, step_s, hold_s):
    """Return a PWL ramp from zero to supply_v with a point every step until hold_s."""
    return f"pwl({ramp_pairs(ramp_s, step_s, hold_s)})"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def parameter(name, default=None):
    """Return a row parameter that signoff passes as SIGNOFF_<NAME>, or the default."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(value)


class Macro:
    """One macro in a testbench, driven through one ngspice session.

    The kit's models and the self-biased reference leave several stable DC states, and Newton
    iteration from zero lands in any of them or none. So every operating point starts from the
    node voltages of a real power-up transient, and a result that left that state is refused.
    """

    def __init__(self, body, parameters):
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.body = body
        self.parameters = dict(parameters)
        self.session = Session(self.folder)
        self.nodesets = ""
        self.method = POWER_UP_ATTEMPTS[0][3]
        self.tolerance_v = 2e-3

    @staticmethod
    def corner_temp():
        return float(environment("SIGNOFF_TEMP"))

    def deck(self, supply):
        values = " ".join(f"{name}={value:.12g}" for name, value in self.parameters.items())
        return f"""* Yarlo testbench
.include {self.header}
.include {self.netlist}
.include {ROOT}/spice/yarlo.spice
.options method={self.method} reltol=1e-4
.param {values}

{supply}
{self.body}
{self.nodesets}
.end
"""

    def array(self, vector):
        info = self.session.library.ngGet_Vec_Info(vector.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"vector {vector} has no real values")
        length = info.contents.length
        return [info.contents.real[index] for index in range(length)]

    def complex_array(self, vector):
        info = self.session.library.ngGet_Vec_Info(vector.encode())
        if not info or not info.contents.complex:
            raise SimulationError(f"vector {vector} has no complex values")
        pairs = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
        return [complex(pairs[2 * index], pairs[2 * index + 1]) for index in range(info.contents.length)]

    def array_of(self, expression):
        """Return the real values of an expression over the current plot."""
        self.session.command(f"let bench_result = {expression}")
        return self.array("bench_result")

    def power_up(self, first=0):
        """Ramp the supply, let the macro settle, and keep its node voltages as nodesets."""
        failures = []
        moving_after_s = 0.0
        for number, (ramp_s, ramp_step_s, hold_s, max_step_s, method, settle_s) in enumerate(POWER_UP_ATTEMPTS):
            if number < first or settle_s <= moving_after_s:
                continue
            self.attempt = number
            self.method = method
            try:
                final = self._power_up_once(settle_s, ramp_s, ramp_step_s, hold_s, max_step_s)
            except StillMoving as error:
                moving_after_s = settle_s
                failures.append(f"ramp {ramp_s * 1e6:g} us: {error}")
                print(f"# power-up with a {ramp_s * 1e6:g} us ramp failed: {error}", flush=True)
                continue
            except SimulationError as error:
                failures.append(f"ramp {ramp_s * 1e6:g} us: {error}")
                print(f"# power-up with a {ramp_s * 1e6:g} us ramp failed: {error}", flush=True)
                continue
            self.session.load(self.deck("vsupply supply 0 dc {supply_v} ac {supply_ac}\nrsupply supply vin 1"))
            self.session.command(f"option temp={self.temp:g}")
            return final
        self.session.write_log()
        raise SimulationError("no power-up settled: " + "; ".join(failures))

    def _power_up_once(self, settle_s, ramp_s, ramp_step_s, hold_s, max_step_s):
        self.nodesets = ""
        ramp = (ramp_points(ramp_s, ramp_step_s, hold_s) if max_step_s > ramp_step_s
                else f"pwl(0 0 {ramp_s:g} {{supply_v}})")
        self.session.load(self.deck(f"vsupply supply 0 dc 0 {ramp}\nrsupply supply vin 1"))
        self.session.command(f"option temp={self.temp:g}")
        self.session.command(f"tran {ramp_step_s / 5:g} {settle_s:g} 0 {max_step_s:g}")

        # Refuse a transient that stopped early, or an output that still moves at its end
        time = self.array("time")
        if time[-1] < 0.999 * settle_s:
            self.session.write_log()
            raise SimulationError(f"the transient stopped at {time[-1] * 1e3:.3f} ms")
        vout = self.array("vout")
        earlier = next(index for index, value in enumerate(time) if value >= SETTLE_WINDOW * settle_s)
        drift = abs(vout[-1] - vout[earlier])
        if drift > SETTLED_V:
            raise StillMoving(f"vout still moves by {drift * 1e3:.2f} mV at the end")

        self.nodesets = self._nodesets()
        self.powered_vout = vout[-1]
        self.tolerance_v = 2e-3
        return self.nodesets

    def _nodesets(self):
        """Return every node voltage at the end of the transient as nodeset lines."""
        names = [name for name in self.session.vectors() if "#" not in name and name != "time"]
        final = {name: self.array(name)[-1] for name in names}
        entries = [f"v({name})={value:.9g}" for name, value in sorted(final.items())]
        lines = [".nodeset " + " ".join(entries[start:start + NODESETS_PER_LINE])
                 for start in range(0, len(entries), NODESETS_PER_LINE)]
        return "\n".join(lines)

    def operating_point(self, vectors=("v(vout)",), near=None):
        """Run an operating point and refuse one that fell back to a transient or left the state."""
        mark = len(self.session.log)
        self.session.command("op")
        if self.session.fell_back(mark):
            raise SimulationError("the operating point fell back to a transient one")
        values = {name: self.session.value(name) for name in vectors}
        if near is not None and abs(values["v(vout)"] - near) > self.tolerance_v:
            raise SimulationError(f"the operating point left the powered-up state: vout "
                                  f"{values['v(vout)']:.4f} V against {near:.4f} V")
        return values

    def command_checked(self, text):
        """Run an analysis and refuse it when its operating point fell back to a transient."""
        mark = len(self.session.log)
        self.session.command(text)
        if self.session.fell_back(mark):
            raise SimulationError(f"the operating point of '{text}' fell back to a transient one")

    def start_from_zero(self, ramp):
        """Load the macro with every node at zero and a supply ramp through the source resistance."""
        nodesets, self.nodesets = self.nodesets, ""
        self.session.load(self.deck(f"vsupply supply 0 dc 0 {ramp}\nrsupply supply vin 1"))
        self.nodesets = nodesets
        self.session.command(f"option temp={self.temp:g}")

    def drive_supply(self, source):
        """Load the macro in its powered-up state with another supply source through the source resistance."""
        self.session.load(self.deck(f"vsupply supply 0 dc {{supply_v}} {source}\nrsupply supply vin 1"))
        self.session.command(f"option temp={self.temp:g}")

    def change(self, temp=None, **parameters):
        """Set parameters (and the temperature) for the next analysis."""
        for name, value in parameters.items():
            self.parameters[name] = value
            self.session.command(f"alterparam {name}={value:.12g}")
        if parameters:
            self.session.command("reset")
        if temp is not None:
            self.temp = temp
        self.session.command(f"option temp={self.temp:g}")

    def finish(self):
        self.session.write_log()


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def farthest(reference, values):
    """Return the value that lies farthest from the reference."""
    if not values:
        raise SimulationError("no value to judge")
    return max(values, key=lambda value: abs(value - reference))


def time_below(time, values, level, after_s):
    """Return the time after after_s that the values spend below level, judged on each interval's mean."""
    return sum(time[index] - time[index - 1] for index in range(1, len(time))
               if time[index] > after_s and values[index - 1] + values[index] < 2 * level)


def time_to_band(time, values, centre, band_pct, after_s):
    """Return the time from after_s until the values stay within band_pct of centre.

    Zero if they never leave it, and None if they are still outside at the last sample.
    """
    outside = [moment for moment, value in zip(time, values)
               if moment > after_s and abs(value - centre) / centre * 100 > band_pct]
    if not outside:
        return 0.0
    return None if outside[-1] == time[-1] else outside[-1] - after_s


def keep_curve(macro, name, columns):
    """Write a swept result into the run's folder, where the datasheet plots read it."""
    names = list(columns)
    lines = [",".join(names)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in zip(*columns.values())]
    (macro.folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


def integration_attempts(macro, step_s, largest_s):
    """Return the method, step and largest step of each try at a transient.

    The other integration method, then a short step throughout, are tried when a run stops on a
    too small timestep.
    """
    other = "trap" if macro.method == "gear" else "gear"
    return [(macro.method, step_s, largest_s), (other, step_s, largest_s),
            ("trap", step_s / 5, step_s / 5), ("gear", step_s / 5, step_s / 5)]


def settle(macro, ramp_s, stop_s, step_s, hold_s, curve="startup_curve"):
    """Start the macro from zero with a supply ramp and return vout at the end and its peak.

    The ramp is written point by point until hold_s, which holds the step short through the ramp
    and the start-up's peak, and the step may then grow to a hundredth of hold_s.
    """
    stops = []
    for method, step, largest in integration_attempts(macro, step_s, hold_s / 100):
        macro.method = method
        ramp = (ramp_points(ramp_s, step, hold_s) if largest > step
                else f"pwl(0 0 {ramp_s:g} {{supply_v}})")
        macro.start_from_zero(ramp)
        macro.command_checked(f"tran {step / 5:g} {stop_s:g} 0 {largest:g}")
        time = macro.array("time")
        if time[-1] >= 0.999 * stop_s:
            vout = macro.array("vout")
            keep_curve(macro, curve, {"time_s": time, "vin_v": macro.array("vin"), "vout_v": vout})
            return vout[-1], max(vout)
        stops.append(f"{method} with {step * 1e6:g} us steps stopped at {time[-1] * 1e3:.3f} ms")
    macro.session.write_log()
    raise SimulationError("the start-up transient did not finish: " + "; ".join(stops))
