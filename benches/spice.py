"""Block simulations in ngspice at a process and temperature point."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

OSDI_MODELS = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

PASSIVE_SIDE = {"tt": ("typ", "tt"), "ss": ("wcs", "ss"), "ff": ("bcs", "ff"),
                "sf": ("typ", "tt"), "fs": ("typ", "tt")}


class SimulationError(RuntimeError):
    pass


@dataclass
class Point:
    process: str = "tt"
    temp: float = 27.0
    vdd: float = 3.3
    passives: str = ""

    @property
    def label(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:g}V" + (f"_{self.passives}" if self.passives else "")


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT
    if not path.is_dir():
        raise SimulationError(f"kit {KIT} not found under {pdk_root}")
    return path


def model_lines(point, mismatch=False):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    passive, diode = PASSIVE_SIDE[point.process]
    if point.passives:
        passive = point.passives
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{point.process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{point.process}{suffix}",
        f".lib {models}/cornerRES.lib res_{passive}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passive}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{'typ' if passive == 'typ' else passive}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
    ])


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{ROOT / 'build' / 'netlists'}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def netlist(cell):
    path = ROOT / "build" / "netlists" / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing: run make netlists")
    return path


def run(deck, folder, timeout=1800):
    """Run one deck in batch mode and return its printed 'name = value' figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b", log, re.M):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return figures(log)


def figures(log):
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values
