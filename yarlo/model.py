"""Yarlo error model."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15
SILICON_GAP = 1.12
JUNCTION_XTI = 3.0
MID_CODE = 16


class ModelError(ValueError):
    pass


def kelvin(temp):
    return temp + ZERO_CELSIUS


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * kelvin(temp)


@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float
    ng: int = 1
    source_area: float = 0.0
    drain_area: float = 0.0
    source_perimeter: float = 0.0
    drain_perimeter: float = 0.0

    @property
    def squares(self):
        return self.w / self.l


# Core devices as drawn in xschem/yarlo_refcore.sch, typed here so that a slip in the drawn
# core moves the transistors and leaves the model where it is
DESIGN = {
    "mb1": Size("pmos", 16e-6, 8e-6),
    "msk": Size("nmos", 40e-6, 8e-6),
    "mskb": Size("nmos", 3.2e-6, 25.6e-6),
    "mb2": Size("pmos", 40e-6, 0.5e-6, ng=2),
    "msk2": Size("nmos", 0.3e-6, 80e-6),
    "m3": Size("pmos", 0.5e-6, 135e-6),
    "m4": Size("pmos", 54e-6, 1.5e-6),
    "m4c": Size("pmos", 8e-6, 0.5e-6),
    "m1": Size("pmos", 10.5e-6, 1.09e-6, source_area=60e-12, drain_area=3.57e-12,
               source_perimeter=32.43e-6, drain_perimeter=21.68e-6),
    "mc1": Size("pmos", 2e-6, 0.5e-6),
    "d1": Size("pmos", 2.8e-6, 6e-6, ng=2),
    "d2": Size("pmos", 1.4e-6, 1.65e-6),
}

# R2 below MB1 against R_B, both rhigh 0.5 um wide
R2_LENGTH = 125e-6
RB_LENGTH = 154e-6
R2_OVER_RB = R2_LENGTH / RB_LENGTH

# Diode-connected PMOS of the output stack from vss up, each with its bulk on its source, and
# how many of them lie under the vcore tap
OUTPUT_STACK = ("d1", "d2")
VCORE_TAP = 1

# PMOS laws the core needs, each fitted on its own sweeps
MOS_DEVICES = ("mb1", "mb2", "m3", "m4", "m4c", "m1", "mc1") + OUTPUT_STACK


# Device laws

def ekv_branch(x):
    """Normalised EKV current of one channel end, ln^2(1 + exp(x/2))."""
    return np.logaddexp(0.0, np.asarray(x, dtype=float) / 2.0) ** 2


@dataclass
class MosLaw:
    """EKV law of a PMOS with its voltages taken from the bulk, as for a mirrored NMOS.

    A device drawn W by L has (W - dw)/(L - dl) squares of specific current ispec, a threshold
    vt0 + eta_length/L + eta_length2/L^2 + eta_width/W at zero source-bulk bias, a slope factor
    n + nu/L + nu2/L^2, and a threshold lowering of sigma + sigma_length/L^2 per volt of
    source-drain voltage. Laws with the geometry terms at zero scale by W/L alone.
    """

    ispec: float
    vt0: float
    n: float
    sigma: float = 0.0
    temp: float = 27.0
    dl: float = 0.0
    dw: float = 0.0
    eta_length: float = 0.0
    eta_width: float = 0.0
    nu: float = 0.0
    sigma_length: float = 0.0
    eta_length2: float = 0.0
    nu2: float = 0.0

    def squares(self, size):
        return (size.w - self.dw) / (size.l - self.dl)

    def threshold(self, size):
        return self.vt0 + self.eta_length / size.l + self.eta_length2 / size.l ** 2 + self.eta_width / size.w

    def slope(self, size):
        return self.n + self.nu / size.l + self.nu2 / size.l ** 2

    def lowering(self, size):
        return self.sigma + self.sigma_length / size.l ** 2

    def current(self, size, gate, source, drain, bulk, temp=None):
        thermal = thermal_voltage(self.temp if temp is None else temp)
        gate_bulk = bulk - gate
        source_bulk = bulk - source
        drain_bulk = bulk - drain
        pinch = (gate_bulk - self.threshold(size) + self.lowering(size) * (drain_bulk - source_bulk)) / self.slope(size)
        forward = ekv_branch((pinch - source_bulk) / thermal)
        reverse = ekv_branch((pinch - drain_bulk) / thermal)
        return self.squares(size) * self.ispec * (forward - reverse)


@dataclass
class JunctionLaw:
    """Ideal diode of a p+ to n-well junction, scaled by its area and perimeter."""

    area_density: float
    perimeter_density: float
    n: float
    temp: float = 27.0

    def saturation(self, area, perimeter, temp=None):
        temp = self.temp if temp is None else temp
        ratio = kelvin(temp) / kelvin(self.temp)
        # Standard diode temperature law, gap and XTI taken as silicon's
        scale = ratio ** (JUNCTION_XTI / self.n) * math.exp(
            SILICON_GAP / (self.n * BOLTZMANN_OVER_Q) * (1 / kelvin(self.temp) - 1 / kelvin(temp)))
        return (self.area_density * area + self.perimeter_density * perimeter) * scale

    def current(self, area, perimeter, forward, temp=None):
        thermal = thermal_voltage(self.temp if temp is None else temp)
        return self.saturation(area, perimeter, temp) * (np.exp(forward / (self.n * thermal)) - 1.0)


@dataclass
class Parameters:
    """Everything the model needs at one corner."""

    vin: float
    temp: float
    laws: dict
    junction: JunctionLaw
    bias_per_volt: float
    sink_ratio: float
    sink2_ratio: float
    buffer_offset: float
    amplifier_offset: float
    gain: float
    design: dict = field(default_factory=lambda: dict(DESIGN))
    stack: tuple = OUTPUT_STACK
    tap: int = VCORE_TAP


# Solvers

def newton(residual, guess, low, high, tolerance=1e-10, iterations=100):
    """Newton-Raphson on a scalar residual that rises through zero, kept inside a bracket."""
    f_low, f_high = residual(low), residual(high)
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or f_low * f_high > 0:
        raise ModelError(f"no root between {low:.4g} and {high:.4g}")
    if f_low > 0:
        raise ModelError("residual falls through zero")
    x = min(max(guess, low), high)
    for _ in range(iterations):
        value = residual(x)
        if abs(value) < tolerance:
            return x
        if value > 0:
            high = x
        else:
            low = x
        delta = 1e-7
        slope = (residual(x + delta) - value) / delta
        step = -value / slope if slope > 0 and np.isfinite(slope) else None
        candidate = x + step if step is not None else None
        # Bisect whenever the Newton step leaves the bracket
        if candidate is None or not low < candidate < high:
            candidate = 0.5 * (low + high)
        if abs(candidate - x) < 1e-13:
            return candidate
        x = candidate
    raise ModelError("Newton-Raphson did not converge")


def log_gap(current, target):
    if not target > 0:
        raise ModelError(f"a branch asks for a current of {target:g} A")
    return math.log(max(current, 1e-300)) - math.log(target)


def diode_vsg(law, size, current, source, temp=None):
    """Source-gate voltage of a diode-connected PMOS with its bulk on its source."""
    return newton(lambda vsg: log_gap(law.current(size, source - vsg, source, source - vsg, source, temp),
                                      current), 0.5, 0.0, 2.5)


def left_branch(p, vg, vgc, drain_m1, temp=None):
    """Solve KCL at vbody: M3 and M1's source-bulk junction feed it, M4 takes it to vss."""
    design, laws = p.design, p.laws
    m1 = design["m1"]

    def feed(vbody):
        forward = p.vin - vbody
        diode = laws["m3"].current(design["m3"], vbody, p.vin, vbody, p.vin, temp)
        junction = (p.junction.current(m1.source_area, m1.source_perimeter, forward, temp)
                    + p.junction.current(m1.drain_area, m1.drain_perimeter, drain_m1 - vbody, temp))
        return diode + junction

    def sink(vbody):
        # M4's drain nd4 sits where M4 and its cascode M4C carry the same current
        def balance(drain):
            into_cascode = laws["m4c"].current(design["m4c"], vgc, drain, 0.0, drain, temp)
            through_m4 = laws["m4"].current(design["m4"], vg, vbody, drain, vbody, temp)
            return math.log(max(into_cascode, 1e-300)) - math.log(max(through_m4, 1e-300))

        drain = newton(balance, vbody - 0.3, 1e-7, vbody - 1e-7)
        return laws["m4"].current(design["m4"], vg, vbody, drain, vbody, temp), drain

    def residual(vbody):
        return math.log(max(sink(vbody)[0], 1e-300)) - math.log(max(feed(vbody), 1e-300))

    vbody = newton(residual, p.vin - 0.45, vg + 1e-3, p.vin - 0.05)
    current, drain = sink(vbody)
    return vbody, current, drain


def right_branch(p, vg, vbody, top, temp=None):
    """M1's channel current at zero Vsg through the cascode MC1 into the top of the stack, and M1's drain n1."""
    design, laws = p.design, p.laws

    def balance(drain):
        into_cascode = laws["mc1"].current(design["mc1"], vg, drain, top, p.vin, temp)
        through_m1 = laws["m1"].current(design["m1"], p.vin, p.vin, drain, vbody, temp)
        return math.log(max(into_cascode, 1e-300)) - math.log(max(through_m1, 1e-300))

    drain = newton(balance, p.vin - 0.3, max(top, vg - 0.5) + 1e-6, p.vin - 1e-7)
    return laws["m1"].current(design["m1"], p.vin, p.vin, drain, vbody, temp), drain


def bias_chain(p, vcore, temp=None):
    """Bias current I_B = g_B (vcore + V_buf), its sinks, and the gates vg and vgc they set.

    MB1 and R2 carry both sinks from vin to vg, and MB2 the second one from vg to vgc.
    """
    bias = p.bias_per_volt * (vcore + p.buffer_offset)
    sink, sink2 = p.sink_ratio * bias, p.sink2_ratio * bias
    # R2 carries MB1's current, so its drop is a ratio of vbuf
    drop = (p.sink_ratio + p.sink2_ratio) * (vcore + p.buffer_offset) * R2_OVER_RB
    vg = p.vin - diode_vsg(p.laws["mb1"], p.design["mb1"], sink + sink2, p.vin, temp) - drop
    vgc = vg - diode_vsg(p.laws["mb2"], p.design["mb2"], sink2, vg, temp)
    return {"bias": bias, "sink": sink, "sink2": sink2, "vg": vg, "vgc": vgc}


def output_stack(p, current, temp=None):
    """Node voltages of the output stack from vss up, every diode carrying the right branch."""
    levels = [0.0]
    for name in p.stack:
        levels.append(levels[-1] + diode_vsg(p.laws[name], p.design[name], current, 0.0, temp))
    return levels


def solve(p, temp=None):
    """Solve the core, the buffer and the divider at one corner."""
    vcore = 0.45
    top = vcore * len(p.stack) / p.tap
    drain_m1 = p.vin - 0.3
    for _ in range(100):
        bias = bias_chain(p, vcore, temp)

        # Left branch, then M1 and the output stack
        vbody, left, drain_m4 = left_branch(p, bias["vg"], bias["vgc"], drain_m1, temp)
        right, drain_m1 = right_branch(p, bias["vg"], vbody, top, temp)
        levels = output_stack(p, right, temp)
        top = levels[-1]
        updated = levels[p.tap]
        if abs(updated - vcore) < 1e-10:
            vcore = updated
            break
        vcore = updated
    else:
        raise ModelError("the bias loop of the model did not converge")

    m1 = p.design["m1"]
    vref = vcore + p.buffer_offset
    return {
        **bias, "vbody": vbody, "forward": p.vin - vbody,
        "left": left, "junction": float(p.junction.current(m1.source_area, m1.source_perimeter,
                                                           p.vin - vbody, temp)),
        "right": right, "drain_m1": drain_m1, "drain_m4": drain_m4, "top": top,
        "vcore": vcore, "vref": vref, "fb": vref + p.amplifier_offset,
        "vout": (vref + p.amplifier_offset) * p.gain,
    }


def operating_currents(solution):
    """Current of each device at a solution, where its law is refitted."""
    left = solution["left"]
    return {"mb1": solution["sink"] + solution["sink2"], "mb2": solution["sink2"],
            "m3": max(left - solution["junction"], 1e-3 * left), "m4": left, "m4c": left,
            "m1": solution["right"], "mc1": solution["right"], "junction": solution["junction"],
            **{name: solution["right"] for name in OUTPUT_STACK}}


# Fit data

SWEEP_COLUMNS = ("group", "sweep", "vg", "vs", "vd", "vb", "id", "ib")
MINIMUM_POINTS = 5


def check_sweep(table, name="sweep", columns=SWEEP_COLUMNS):
    """Turn a sweep into float arrays, refusing missing, garbled, empty or non-monotonic data."""
    arrays = {}
    for column in columns:
        if column not in table:
            raise ModelError(f"{name}: column {column} is missing")
        try:
            values = np.array([float(value) for value in table[column]], dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"{name}: column {column} holds a value that is not a number") from error
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name}: column {column} holds a value that is not finite")
        arrays[column] = values
    lengths = {len(values) for values in arrays.values()}
    if len(lengths) != 1:
        raise ModelError(f"{name}: columns of different lengths")
    if lengths.pop() < MINIMUM_POINTS:
        raise ModelError(f"{name}: fewer than {MINIMUM_POINTS} points")

    # Each group must be one sweep that rises strictly
    for group in np.unique(arrays["group"]):
        steps = np.diff(arrays["sweep"][arrays["group"] == group])
        if steps.size and not np.all(steps > 0):
            raise ModelError(f"{name}: sweep of group {group:g} is not monotonic")
    return arrays


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"sweep {path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ModelError(f"sweep {path} is empty")
    table = {column: [row.get(column) for row in rows] for column in rows[0]}
    return check_sweep(table, path.name)


def write_sweep(path, table):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for row in zip(*(table[column] for column in SWEEP_COLUMNS)):
            writer.writerow([f"{value:.12g}" for value in row])


# Fits

def levenberg(residual, start, iterations=200):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    params = np.array(start, dtype=float)
    errors = residual(params)
    cost = float(errors @ errors)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((errors.size, params.size))
        for index in range(params.size):
            delta = 1e-6 * max(1.0, abs(params[index]))
            shifted = params.copy()
            shifted[index] += delta
            jacobian[:, index] = (residual(shifted) - errors) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        improved = False
        for _ in range(40):
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = params + step
            trial_errors = residual(trial)
            trial_cost = float(trial_errors @ trial_errors)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost > 1e-14 * max(cost, 1e-30)
                params, errors, cost = trial, trial_errors, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
        if not improved:
            break
    return params, cost


def focus_weights(current, focus, decades=0.15, reach=0.5):
    """Weight the points of a sweep near a current, so that a short law fits where it is used.

    Points more than `reach` decades away get no weight, because a law with a constant slope
    factor bends away from the device over a few decades.
    """
    if focus is None:
        return np.ones_like(current)
    spread = np.log10(current / focus)
    return np.where(np.abs(spread) <= reach, np.exp(-0.5 * (spread / decades) ** 2), 0.0)


TYPICAL_THRESHOLD = 0.65
THRESHOLD_PULL = 0.05
GEOMETRY_PULL = 0.05
LEAKAGE_MARGIN = 30.0

# Fitted terms of a PMOS law, and the unit each is fitted in
LAW_UNITS = {"ispec": 1.0, "vt0": 1.0, "n": 1.0, "sigma": 1.0, "dl": 1e-6, "dw": 1e-6,
             "eta_length": 1e-6, "eta_width": 1e-6, "nu": 1e-6, "sigma_length": 1e-12,
             "eta_length2": 1e-12, "nu2": 1e-12}
LENGTH_TERMS = ("eta_length", "nu", "dl")
CURVATURE_TERMS = ("eta_length2", "nu2")
WIDTH_TERMS = ("eta_width", "dw")


def law_terms(sizes, with_sigma, held):
    """Terms that a set of sizes can tell apart, and those a refit keeps.

    A refit near the operating current keeps vt0 and the effective size, because a short
    stretch of weak inversion cannot tell them from ispec and the threshold's geometry terms.
    """
    terms = ["ispec", "n"] + (["sigma"] if with_sigma else [])
    if len({size.l for size in sizes}) > 1:
        terms += list(LENGTH_TERMS) + (["sigma_length"] if with_sigma else [])
    if len({size.l for size in sizes}) > 2:
        terms += list(CURVATURE_TERMS)
    if len({size.w for size in sizes}) > 1:
        terms += list(WIDTH_TERMS)
    if not held:
        return terms + ["vt0"]
    return [term for term in terms if term not in ("dl", "dw")]


def fit_mos(sweeps, reference, temp, with_sigma=False, focus=None, hold=None, geometry=True, floor=1e-13,
            ceiling=1e-6, name="device"):
    """Fit a PMOS law to the drain current of sweeps at several sizes, in log current.

    sweeps maps each drawn Size to its sweep, and reference is the designed size. A held law
    gives the starting point and keeps its vt0 and effective size, as in the refit near the
    operating current. Without geometry, one size gives a law that scales by W/L alone.
    """
    if reference not in sweeps:
        raise ModelError(f"{name}: no sweep at the designed size")
    sizes, data = list(sweeps), []
    lengths, widths = len({size.l for size in sizes}), len({size.w for size in sizes})
    if geometry and (lengths < 3 or widths < 2):
        raise ModelError(f"{name}: sweeps at {lengths} lengths and {widths} widths, where the law needs "
                         f"three lengths and two widths")
    for size in sizes:
        current = sweeps[size]["id"]
        # Points near the leakage floor are dropped, since no channel law holds there
        low = floor
        if focus is not None:
            low = max(floor, 1e-3 * focus)
        elif current.size and np.min(current) > 0:
            low = max(floor, LEAKAGE_MARGIN * float(np.min(current)))
        used = (current > low) & (current < ceiling) & (focus_weights(current, focus) > 0)
        if np.count_nonzero(used) < MINIMUM_POINTS:
            raise ModelError(f"{name} at {size.w * 1e6:g}/{size.l * 1e6:g} um: fewer than {MINIMUM_POINTS} points "
                             f"between {low:g} A and {ceiling:g} A")
        voltages = tuple(sweeps[size][key][used] for key in ("vg", "vs", "vd", "vb"))
        data.append((size, voltages, np.log(current[used]), np.sqrt(focus_weights(current[used], focus))))
    weights = np.concatenate([entry[3] for entry in data])

    terms = law_terms(sizes, with_sigma, hold is not None)
    start = hold if hold is not None else MosLaw(1e-7, TYPICAL_THRESHOLD, 1.4, temp=temp)

    def law(params):
        values = {term: getattr(start, term) for term in LAW_UNITS}
        for term, value in zip(terms, params):
            values[term] = float(math.exp(value) if term == "ispec" else value * LAW_UNITS[term])
        return MosLaw(temp=temp, **values)

    # Without moderate inversion in the sweeps the threshold trades against the specific
    # current and the threshold's length term against dl, so pulls hold them near typical values
    def residual(params):
        trial = law(params)
        pulls = []
        if "vt0" in terms:
            pulls.append(THRESHOLD_PULL * (trial.threshold(reference) - TYPICAL_THRESHOLD))
        pulls += [GEOMETRY_PULL * getattr(trial, term) / LAW_UNITS[term] for term in ("dl", "dw") if term in terms]
        if any(trial.slope(size) < 0.5 or trial.squares(size) <= 0 for size in sizes):
            return np.full(weights.size + len(pulls), 1e3)
        errors = []
        with np.errstate(all="ignore"):
            for size, voltages, measured, weight in data:
                predicted = trial.current(size, *voltages)
                errors.append(weight * (np.log(np.maximum(predicted, 1e-300)) - measured))
        return np.concatenate(errors + [np.array(pulls)])

    params, _ = levenberg(residual, [math.log(start.ispec) if term == "ispec" else getattr(start, term) / LAW_UNITS[term]
                                     for term in terms])
    errors = residual(params)[:weights.size]
    spread = math.sqrt(float(errors @ errors) / max(float(np.sum(weights ** 2)), 1e-30))
    if not np.all(np.isfinite(params)) or spread > 0.2:
        raise ModelError(f"{name}: the law does not fit its sweeps (rms {spread:.3g} in log current)")
    return law(params)


def fit_junction(sweeps, temp, floor=1e-13, focus=None):
    """Fit area and perimeter densities of M1's source junction from sweeps of two geometries.

    sweeps maps (source area, source perimeter) to a sweep whose bulk current is the forward
    junction current at vs - vb.
    """
    if len(sweeps) < 2:
        raise ModelError("the junction needs sweeps of two geometries")
    # One slope shared by every geometry, and an intercept for each
    thermal = thermal_voltage(temp)
    geometries = list(sweeps)
    rows, targets, row_weights = [], [], []
    for index, geometry in enumerate(geometries):
        sweep = sweeps[geometry]
        forward = sweep["vs"] - sweep["vb"]
        current = sweep["ib"]
        used = (current > floor) & (focus_weights(np.maximum(current, floor), focus) > 0)
        if np.count_nonzero(used) < MINIMUM_POINTS:
            raise ModelError(f"junction {geometry[0]:g} m2: fewer than {MINIMUM_POINTS} points above {floor:g} A")
        for value, measured, weight in zip(forward[used], current[used],
                                           focus_weights(current[used], focus)):
            rows.append([value] + [1.0 if other == index else 0.0 for other in range(len(geometries))])
            targets.append(math.log(measured))
            row_weights.append(math.sqrt(weight))
    row_weights = np.array(row_weights)
    solution, *_ = np.linalg.lstsq(np.array(rows) * row_weights[:, None], np.array(targets) * row_weights,
                                   rcond=None)
    slope = solution[0]
    if slope <= 0:
        raise ModelError("junction current does not rise with forward bias")
    n = float(1 / (slope * thermal))
    saturations = [(area, perimeter, math.exp(intercept))
                   for (area, perimeter), intercept in zip(geometries, solution[1:])]
    matrix = np.array([[area, perimeter] for area, perimeter, _ in saturations])
    values = np.array([value for _, _, value in saturations])
    (area_density, perimeter_density), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    if area_density <= 0 or not np.isfinite(perimeter_density):
        raise ModelError("junction densities do not fit")
    return JunctionLaw(float(area_density), float(perimeter_density), n, temp)


# Error after trim

TESTER = (27.0, 2.5)
PROCESS_SIGMAS = 3.0


@dataclass
class Spread:
    """One-sigma spreads of a part, from mismatch runs and .noise."""

    reference: float
    amplifier: float
    divider: float
    noise: float


def drift_at(table, process_shift, temp, vdd):
    """Untrimmed model output at a process shift in sigmas, between tt and the slow or fast side.

    table maps (process, temp, vdd) to the model's vout, with process one of tt, ss and ff.
    """
    typical = table[("tt", temp, vdd)]
    side = table[("ss" if process_shift < 0 else "ff", temp, vdd)]
    return typical + (side - typical) * min(abs(process_shift) / PROCESS_SIGMAS, 1.0)


def trimmed_errors(table, spread, samples=1000, seed=1, relative=None, conditions=None):
    """Seeded Monte Carlo of the error after trim, in percent, for each part at each condition.

    Returns the errors (parts by conditions), the conditions as (temp, vdd), and the count of
    parts whose reading fell outside the trim window, which are refused and given no error.
    """
    from yarlo import divider, trim

    relative = trim.read_steps() if relative is None else relative
    gain = divider.design(divider.read_vref()).gain(MID_CODE)
    if conditions is None:
        conditions = sorted({(temp, vdd) for _, temp, vdd in table})
    for process in ("tt", "ss", "ff"):
        for temp, vdd in [TESTER] + list(conditions):
            if (process, temp, vdd) not in table:
                raise ModelError(f"the drift table has no {process} point at {temp:g} C, {vdd:g} V")

    generator = np.random.default_rng(seed)
    errors, refused = [], 0
    for _ in range(samples):
        process_shift, reference, offset, ratio, noise = generator.standard_normal(5)

        # Untrimmed part, its reading at the tester point and its code
        def untrimmed(temp, vdd):
            level = drift_at(table, process_shift, temp, vdd)
            return level * (1 + spread.reference * reference + spread.divider * ratio) + gain * spread.amplifier * offset

        reading = untrimmed(*TESTER) + spread.noise * noise
        try:
            code = trim.pick_code(round(reading, 4), relative)
        except trim.TrimError:
            refused += 1
            continue
        errors.append([abs(untrimmed(temp, vdd) * relative[code] - trim.TARGET_V) / trim.TARGET_V * 100
                       for temp, vdd in conditions])
    return np.array(errors).reshape(-1, len(conditions)), list(conditions), refused


# Step table of the trim procedure

STEP_TABLE = Path(__file__).resolve().parent / "steps.csv"


def steps_command(vref):
    return f"python3 -m yarlo.model --vref {vref:.4f} --write-steps"


def step_rows(vref, temp=27.0):
    """Gain of each code and its output relative to code 16, from the model's divider."""
    from yarlo import divider

    design = divider.design(vref)
    return [(code, design.gain(code, temp=temp), design.relative(code, temp=temp)) for code in divider.CODES]


def write_steps(vref, path=STEP_TABLE):
    lines = [f"# Generated by `{steps_command(vref)}` from the error model's divider, do not edit",
             "code,gain,relative"]
    lines += [f"{code},{gain:.9f},{relative:.9f}" for code, gain, relative in step_rows(vref)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yarlo error model")
    parser.add_argument("--vref", type=float, required=True, help="vref at tt, 27 C, in volts")
    parser.add_argument("--write-steps", action="store_true", help="write yarlo/steps.csv")
    arguments = parser.parse_args(argv)
    for code, gain, relative in step_rows(arguments.vref):
        print(f"{code:2d} {gain:.6f} {relative:.6f}")
    if arguments.write_steps:
        write_steps(arguments.vref)
        print(f"wrote {STEP_TABLE.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
