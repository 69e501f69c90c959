"""Datasheet plots"""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "fast_hot"]
LAYOUTS = ["yarlo_refcore", "yarlo_ea"]
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = (5.0, 3.0)
DPI = 110
LAYOUT_WIDTH = 800


class PlotError(Exception):
    pass


def read_curve(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing, rerun its bench")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: empty")
    try:
        return {name: [float(row[name]) for row in rows] for name in rows[0]}
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error


def printed(log, name):
    """Values that a command bench printed as 'name = number', in order."""
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    values = re.findall(rf"^{name} = (\S+)$", log.read_text(), flags=re.MULTILINE)
    if not values:
        raise PlotError(f"{log}: prints no {name}")
    return [float(value) for value in values]


def run_folder(run, bench, corner, **at):
    """One run's folder, named by signoff from the corner and the row's parameters."""
    pattern = "_".join([corner] + [f"{key}_{value}" for key, value in at.items()])
    folder = run / "spec" / bench / pattern
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run")
    return folder


def samples(run, bench, corner):
    folders = sorted((run / "spec" / bench).glob(f"{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{run}: no mismatch samples of {bench} at {corner}")
    return folders


def save(figure, name, out):
    figure.tight_layout()
    path = out / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def temperature_plot(temps, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = []
        for folder in (temps / "spec" / "regulation").glob(f"{corner}_*temp_*"):
            temp = float(re.search(r"temp_(-?[\d.]+)", folder.name).group(1))
            points.append((temp, printed(folder / "command.log", "vout")[-1]))
        if not points:
            raise PlotError(f"{temps}: no regulation runs at {corner}")
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=corner)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("vout at code 16 (V)")
    axis.set_title("Untrimmed output, 2.5 V, 5 mA", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "output_temperature.png", out)


def psrr_plot(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, vdd in [("tt", 3.3), ("slow_cold", 1.8), ("fast_hot", 3.3)]:
        curve = read_curve(run_folder(run, "psrr", corner, vdd=vdd) / "psrr_curve.csv")
        axis.semilogx(curve["frequency_hz"], curve["psrr_db"], label=f"{corner}, {vdd} V")
    axis.axhline(45, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection at 10 mA", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "psrr.png", out)


def loop_plot(run, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True)
    for iload in (1e-05, 0.01):
        folder = run_folder(run, "loop", "tt", iload=iload, vdd=3.3)
        curve = read_curve(folder / "loop_curve.csv")
        label = f"{iload * 1e3:g} mA"
        gain_axis.semilogx(curve["frequency_hz"], curve["gain_db"], label=label)
        phase_axis.semilogx(curve["frequency_hz"], curve["phase_deg"], label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    gain_axis.set_title("Regulation loop at tt, 3.3 V", fontsize=10)
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=8)
    save(figure, "loop.png", out)


def startup_plot(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = read_curve(run_folder(run, "startup", corner, rload=120) / "startup_curve.csv")
        time_us = [value * 1e6 for value in curve["time_s"]]
        axis.plot(time_us, curve["vout_v"], label=f"vout, {corner}")
    curve = read_curve(run_folder(run, "startup", "tt", rload=120) / "startup_curve.csv")
    axis.plot([value * 1e6 for value in curve["time_s"]], curve["vin_v"], color="grey",
              linewidth=0.8, label="vin")
    axis.set_xscale("log")
    axis.set_xlim(1, 2000)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_title("Start-up, 10 us ramp to 3.3 V, 120 Ohm", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "startup.png", out)


def histogram_plot(run, out):
    untrimmed = [printed(folder / "command.log", "vout")[-1] for folder in samples(run, "untrimmed", "tt")]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.0, 3.0))
    left.hist([(value / 1.2 - 1) * 100 for value in untrimmed], bins=12)
    left.set_xlabel("Untrimmed error (%)")
    left.set_ylabel("Samples")
    left.set_title("Code 16, tt, tester point", fontsize=9)
    for corner in CORNERS:
        worst = [max(printed(folder / "command.log", "error_pct")) for folder in samples(run, "trim", corner)]
        right.hist(worst, bins=12, alpha=0.6, label=corner)
    right.axvline(2.5, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("Worst trimmed error (%)")
    right.set_title("After trim, each sample", fontsize=9)
    right.legend(fontsize=7)
    save(figure, "histograms.png", out)


def layout_plot(cell, gds, out, kit):
    import klayout.lay as lay

    if not gds.is_file():
        raise PlotError(f"{gds}: missing, run make layouts")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit / LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect ratio to the cell's
    bounds = view.active_cellview().cell.bbox()
    height = max(1, int(LAYOUT_WIDTH * bounds.height() / bounds.width()) + 40)
    path = out / f"{cell}_layout.png"
    view.save_image(str(path), LAYOUT_WIDTH, height)
    print(f"wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "yarlo",
                        help="folder of a whole signoff run")
    parser.add_argument("--temps", type=Path, default=ROOT / "build" / "datasheet" / "temps",
                        help="folder of the temperature sweep")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--kit", type=Path, default=None, help="PDK_ROOT")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    kit = args.kit or Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    try:
        temperature_plot(args.temps, args.out)
        psrr_plot(args.run, args.out)
        loop_plot(args.run, args.out)
        startup_plot(args.run, args.out)
        histogram_plot(args.run, args.out)
        for cell in LAYOUTS:
            layout_plot(cell, args.gds / f"{cell}.gds", args.out, kit)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
