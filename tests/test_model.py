"""Error model tests"""

import math
from dataclasses import replace

import numpy as np
import pytest

from yarlo import model

# Laws fitted at tt, 27 C, 3.3 V, rounded, on the third cut's core with its single output diode
TYPICAL_LAWS = {
    "mb1": model.MosLaw(7.954e-08, 0.6402, 1.558),
    "mb2": model.MosLaw(6.475e-05, 0.8761, 1.512),
    "m3": model.MosLaw(1.227e-07, 0.6516, 1.454),
    "m4": model.MosLaw(1.639e-07, 0.6733, 1.512, 0.000362),
    "m4c": model.MosLaw(1.376e-07, 0.6178, 1.493),
    "m1": model.MosLaw(0.06254, 1.647, 2.073, 0.00118),
    "mc1": model.MosLaw(6.504e-07, 0.6541, 1.432, -0.00727),
    "d1": model.MosLaw(1.056e-07, 0.6607, 1.49),
}


def typical(**changes):
    values = dict(vin=3.295, temp=27.0, laws=dict(TYPICAL_LAWS),
                  junction=model.JunctionLaw(8.657e-08, 1.044e-14, 1.0059),
                  bias_per_volt=1.9945e-06, sink_ratio=0.23593, sink2_ratio=0.0049689,
                  buffer_offset=2.141e-3, amplifier_offset=-1.9e-7, gain=2.626459,
                  design=dict(model.DESIGN, d1=model.Size("pmos", 2.8e-6, 3.3e-6)), stack=("d1",), tap=1)
    values.update(changes)
    return model.Parameters(**values)


def resized(p, name, **changes):
    design = dict(p.design)
    design[name] = replace(design[name], **changes)
    return replace(p, design=design)


def sweep_table(points=8):
    vg = np.linspace(2.5, 2.8, points)
    return {"group": [0] * points, "sweep": list(vg), "vg": list(vg), "vs": [3.3] * points,
            "vd": list(vg), "vb": [3.3] * points, "id": list(1e-9 * np.exp((2.8 - vg) / 0.04)),
            "ib": [0.0] * points}


# Known answer, solved by hand in weak inversion
def test_left_branch_by_hand():
    print("left branch against the hand solution", flush=True)
    thermal = model.thermal_voltage(27.0)
    assert thermal == pytest.approx(0.0258649, abs=1e-7)

    # One-square M4 in weak inversion and saturated, a 1e-17 A junction, no M3
    square = model.Size("pmos", 1e-6, 1e-6)
    design = dict(model.DESIGN, m3=square, m4=square, m4c=square,
                  m1=model.Size("pmos", 1e-6, 1e-6, source_area=1e-12))
    laws = dict(TYPICAL_LAWS, m3=model.MosLaw(1e-30, 0.7, 1.5), m4=model.MosLaw(1e-7, 1.3, 1.5),
                m4c=model.MosLaw(1e-7, 0.3, 1.5))
    p = typical(vin=3.0, laws=laws, design=design, junction=model.JunctionLaw(1e-5, 0.0, 1.0))
    vbody, current, _ = model.left_branch(p, vg=2.0, vgc=1.0, drain_m1=3.0)

    # Is exp(vf/VT) = I_spec exp((1 - vf - Vt0)/(n VT)), so
    # vf = VT (ln(1e-7/1e-17) + (1 - 1.3)/(1.5 VT)) / (1 + 1/1.5) = 0.23734 V
    forward = thermal * (math.log(1e10) + (1.0 - 1.3) / (1.5 * thermal)) / (1 + 1 / 1.5)
    assert forward == pytest.approx(0.23734, abs=2e-5)
    assert 3.0 - vbody == pytest.approx(forward, abs=1e-4)
    assert current == pytest.approx(1e-17 * math.exp(forward / thermal), rel=5e-3)


def test_typical_solution():
    print("typical solution", flush=True)
    solution = model.solve(typical())
    assert 0.47 < solution["forward"] < 0.49
    assert 0.44 < solution["vcore"] < 0.47
    assert solution["vref"] == pytest.approx(solution["vcore"] + 2.141e-3)
    assert solution["vout"] == pytest.approx(solution["fb"] * 2.626459)
    assert solution["junction"] > 0.9 * (solution["left"] - solution["junction"])


# Sign of each term
def test_junction_area_raises_vbody_and_lowers_vcore():
    print("M1's junction area", flush=True)
    p = typical()
    base = model.solve(p)
    larger = model.solve(resized(p, "m1", source_area=2 * p.design["m1"].source_area))
    assert larger["vbody"] > base["vbody"]
    assert larger["vcore"] < base["vcore"]


def test_m4_width_lowers_vbody_and_raises_vcore():
    print("M4's width", flush=True)
    p = typical()
    base = model.solve(p)
    wider = model.solve(resized(p, "m4", w=1.5 * p.design["m4"].w))
    assert wider["vbody"] < base["vbody"]
    assert wider["vcore"] > base["vcore"]


def test_two_diode_stack_takes_vcore_from_its_tap():
    print("output stack of two diodes", flush=True)
    p = typical()
    single = model.solve(p)
    design = dict(p.design, d2=p.design["d1"])
    laws = dict(p.laws, d2=p.laws["d1"])
    stacked = model.solve(replace(p, design=design, laws=laws, stack=("d1", "d2"), tap=1))
    assert stacked["top"] == pytest.approx(2 * stacked["vcore"], rel=1e-9)
    assert stacked["vcore"] == pytest.approx(model.diode_vsg(laws["d1"], design["d1"], stacked["right"], 0.0),
                                             abs=1e-9)
    # MC1 shields M1 from the higher top of the stack
    assert stacked["vcore"] == pytest.approx(single["vcore"], abs=2e-3)


def test_bias_current_lowers_vg_and_raises_vcore():
    print("bias current", flush=True)
    base = model.solve(typical())
    more = model.solve(typical(bias_per_volt=1.2 * 1.9945e-06))
    assert more["bias"] > base["bias"]
    assert more["vg"] < base["vg"]
    assert more["vbody"] < base["vbody"]
    assert more["vcore"] > base["vcore"]


def test_temperature_raises_vbody():
    print("temperature", flush=True)
    p = typical()
    base = model.solve(p)
    hotter = model.solve(p, temp=37.0)
    assert p.junction.saturation(60e-12, 32e-6, 37.0) > p.junction.saturation(60e-12, 32e-6, 27.0)
    assert hotter["forward"] < base["forward"]
    assert hotter["vbody"] > base["vbody"]


def test_buffer_offset_raises_vref_and_vout():
    print("buffer offset", flush=True)
    base = model.solve(typical())
    shifted = model.solve(typical(buffer_offset=2.141e-3 + 1e-3))
    assert shifted["vref"] - base["vref"] > 1e-3
    assert shifted["vout"] - base["vout"] == pytest.approx(2.626459e-3, rel=0.2)


def test_amplifier_offset_moves_vout_by_the_gain():
    print("amplifier offset", flush=True)
    base = model.solve(typical())
    shifted = model.solve(typical(amplifier_offset=1e-3))
    assert shifted["vcore"] == pytest.approx(base["vcore"], abs=1e-12)
    assert shifted["vout"] - base["vout"] == pytest.approx(2.626459 * (1e-3 + 1.9e-7), rel=1e-6)


# Missing or garbled fit data
def test_good_sweep_is_read():
    arrays = model.check_sweep(sweep_table())
    assert arrays["id"].size == 8


@pytest.mark.parametrize("column", ["vg", "id", "group", "sweep"])
def test_missing_column(column):
    table = sweep_table()
    del table[column]
    with pytest.raises(model.ModelError, match="missing"):
        model.check_sweep(table)


@pytest.mark.parametrize("value", ["abc", "", None, "nan", "inf"])
def test_garbled_value(value):
    table = sweep_table()
    table["id"][3] = value
    with pytest.raises(model.ModelError):
        model.check_sweep(table)


def test_empty_and_short_sweeps():
    with pytest.raises(model.ModelError, match="fewer"):
        model.check_sweep(sweep_table(0))
    with pytest.raises(model.ModelError, match="fewer"):
        model.check_sweep(sweep_table(3))


def test_non_monotonic_sweep():
    table = sweep_table()
    table["sweep"][4], table["sweep"][5] = table["sweep"][5], table["sweep"][4]
    with pytest.raises(model.ModelError, match="monotonic"):
        model.check_sweep(table)


def test_columns_of_different_lengths():
    table = sweep_table()
    table["ib"] = table["ib"][:-1]
    with pytest.raises(model.ModelError, match="lengths"):
        model.check_sweep(table)


def test_sweep_files(tmp_path):
    print("sweep files", flush=True)
    good = tmp_path / "good.csv"
    model.write_sweep(good, sweep_table())
    assert model.read_sweep(good)["vg"].size == 8

    missing = tmp_path / "missing.csv"
    lines = good.read_text().splitlines()
    missing.write_text("\n".join(",".join(line.split(",")[:-1]) for line in lines) + "\n")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_sweep(missing)

    empty = tmp_path / "empty.csv"
    empty.write_text(",".join(model.SWEEP_COLUMNS) + "\n")
    with pytest.raises(model.ModelError, match="empty"):
        model.read_sweep(empty)

    with pytest.raises(model.ModelError, match="missing"):
        model.read_sweep(tmp_path / "absent.csv")


def test_fit_refuses_dead_currents():
    table = model.check_sweep(sweep_table())
    table["id"] = np.zeros_like(table["id"])
    size = model.DESIGN["mb1"]
    with pytest.raises(model.ModelError, match="fewer"):
        model.fit_mos({size: table}, size, 27.0, geometry=False, name="mb1")


def diode_sweep(law, size, points=60):
    vg = np.linspace(2.5, 3.1, points)
    current = law.current(size, vg, 3.3, vg, 3.3)
    return model.check_sweep({"group": np.zeros(points), "sweep": vg, "vg": vg, "vs": np.full(points, 3.3),
                              "vd": vg, "vb": np.full(points, 3.3), "id": current, "ib": np.zeros(points)})


def test_fit_recovers_a_law():
    print("fit of a known law at one size", flush=True)
    size = model.DESIGN["m3"]
    law = model.MosLaw(2e-7, 0.65, 1.45)
    sweep = diode_sweep(law, size)
    fitted = model.fit_mos({size: sweep}, size, 27.0, geometry=False)
    check = fitted.current(size, sweep["vg"], 3.3, sweep["vg"], 3.3)
    assert np.max(np.abs(np.log(check / sweep["id"]))) < 1e-3


# Law in W and L
GEOMETRY_LAW = model.MosLaw(1.2e-7, 0.68, 1.48, dl=0.1e-6, dw=0.05e-6, eta_length=-25e-9, eta_width=-12e-9,
                            nu=-20e-9)
D1 = model.Size("pmos", 2.8e-6, 3.3e-6)
FIT_SIZES = (D1, replace(D1, l=D1.l / 2), replace(D1, l=2 * D1.l), replace(D1, w=D1.w / 2))


def test_geometry_terms_by_hand():
    half = FIT_SIZES[1]
    assert GEOMETRY_LAW.squares(half) == pytest.approx((2.8 - 0.05) / (1.65 - 0.1))
    assert GEOMETRY_LAW.threshold(half) == pytest.approx(0.68 - 0.025 / 1.65 - 0.012 / 2.8)
    assert GEOMETRY_LAW.slope(half) == pytest.approx(1.48 - 0.02 / 1.65)
    assert model.MosLaw(1e-7, 0.65, 1.5).squares(half) == pytest.approx(half.squares)


def test_longer_device_loses_current_per_square():
    print("current per square against length", flush=True)
    law = model.MosLaw(1.2e-7, 0.68, 1.48, eta_length=-25e-9)
    per_square = [law.current(size, 2.85, 3.3, 2.85, 3.3) / size.squares for size in FIT_SIZES[:3]]
    assert per_square[2] < per_square[0] < per_square[1]


def test_fit_recovers_geometry():
    print("fit of a known law over four sizes", flush=True)
    sweeps = {size: diode_sweep(GEOMETRY_LAW, size) for size in FIT_SIZES}
    fitted = model.fit_mos(sweeps, D1, 27.0)
    assert fitted.ispec == pytest.approx(1.2e-7, rel=0.03)
    assert fitted.vt0 == pytest.approx(0.68, abs=3e-3)
    assert fitted.n == pytest.approx(1.48, abs=0.01)
    assert fitted.dl == pytest.approx(0.1e-6, abs=0.02e-6)
    assert fitted.dw == pytest.approx(0.05e-6, abs=0.02e-6)
    assert fitted.eta_width == pytest.approx(-12e-9, abs=2e-9)
    for size in FIT_SIZES + (replace(D1, l=2.2e-6), replace(D1, w=4e-6)):
        assert fitted.threshold(size) == pytest.approx(GEOMETRY_LAW.threshold(size), abs=2e-3)
        assert fitted.slope(size) == pytest.approx(GEOMETRY_LAW.slope(size), abs=0.01)
        vg = np.linspace(2.6, 3.0, 9)
        ratio = fitted.current(size, vg, 3.3, vg, 3.3) / GEOMETRY_LAW.current(size, vg, 3.3, vg, 3.3)
        assert np.max(np.abs(np.log(ratio))) < 2e-3


def test_refit_keeps_threshold_and_size():
    print("refit near an operating current", flush=True)
    sweeps = {size: diode_sweep(GEOMETRY_LAW, size) for size in FIT_SIZES}
    broad = model.fit_mos(sweeps, D1, 27.0)
    refit = model.fit_mos(sweeps, D1, 27.0, focus=1e-9, hold=broad)
    assert (refit.vt0, refit.dl, refit.dw) == (broad.vt0, broad.dl, broad.dw)
    vg = np.linspace(2.75, 2.85, 5)
    for size in FIT_SIZES:
        ratio = refit.current(size, vg, 3.3, vg, 3.3) / GEOMETRY_LAW.current(size, vg, 3.3, vg, 3.3)
        assert np.max(np.abs(np.log(ratio))) < 2e-3


def test_fit_needs_every_size():
    sweeps = {size: diode_sweep(GEOMETRY_LAW, size) for size in FIT_SIZES}
    for missing in FIT_SIZES[1:]:
        short = {size: sweep for size, sweep in sweeps.items() if size != missing}
        with pytest.raises(model.ModelError, match="lengths"):
            model.fit_mos(short, D1, 27.0)
    with pytest.raises(model.ModelError, match="designed size"):
        model.fit_mos({size: sweeps[size] for size in FIT_SIZES[1:]}, D1, 27.0, geometry=False)


def test_fit_refuses_a_garbled_size():
    sweeps = {size: diode_sweep(GEOMETRY_LAW, size) for size in FIT_SIZES}
    garbled = dict(sweeps[FIT_SIZES[2]])
    garbled["id"] = garbled["id"][::-1].copy()
    sweeps[FIT_SIZES[2]] = garbled
    with pytest.raises(model.ModelError, match="does not fit"):
        model.fit_mos(sweeps, D1, 27.0)


def test_junction_needs_two_geometries():
    table = model.check_sweep(sweep_table())
    with pytest.raises(model.ModelError, match="two geometries"):
        model.fit_junction({(60e-12, 32e-6): table}, 27.0)


def test_no_root_gives_no_figure():
    # A bias chain with no current leaves MB1 without a root, so no figure comes back
    with pytest.raises(model.ModelError):
        model.solve(typical(bias_per_volt=0.0))


# Error after trim
def flat_table(level=1.2, drift=0.0):
    table = {}
    for process in ("tt", "ss", "ff"):
        for temp in (-20.0, 27.0, 85.0):
            for vdd in (1.8, 2.5, 3.3):
                table[(process, temp, vdd)] = level * (1 + drift * (temp - 27.0))
    return table


def test_trim_of_a_perfect_part():
    print("trim of a part without spread", flush=True)
    errors, _, refused = model.trimmed_errors(flat_table(), model.Spread(0, 0, 0, 0), samples=20)
    assert refused == 0
    assert np.max(errors) < 1e-9


def test_trim_takes_out_a_level_error():
    print("trim of a 3 % high part", flush=True)
    errors, _, refused = model.trimmed_errors(flat_table(1.236), model.Spread(0, 0, 0, 0), samples=5)
    assert refused == 0
    assert np.max(errors) < 0.25


def test_trim_leaves_the_drift():
    print("drift after trim", flush=True)
    errors, conditions, _ = model.trimmed_errors(flat_table(drift=1e-4), model.Spread(0, 0, 0, 0), samples=5)
    assert len(conditions) == 9
    assert np.max(errors) == pytest.approx(100 * 58 * 1e-4, rel=1e-6)


def test_trim_is_seeded():
    spread = model.Spread(0.005, 1e-3, 2e-4, 1e-4)
    first, _, _ = model.trimmed_errors(flat_table(), spread, samples=50, seed=3)
    second, _, _ = model.trimmed_errors(flat_table(), spread, samples=50, seed=3)
    assert np.array_equal(first, second)


def test_trim_refuses_a_short_table():
    table = flat_table()
    del table[("ss", 85.0, 3.3)]
    with pytest.raises(model.ModelError, match="no ss point"):
        model.trimmed_errors(table, model.Spread(0, 0, 0, 0), samples=5)
