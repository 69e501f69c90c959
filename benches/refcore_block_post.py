"""M1 source-bulk current from the reference core bench"""

import os
import sys
from pathlib import Path

folder = Path(os.environ.get("SIGNOFF_DIR", "."))

# find M1 in the core netlist: the PMOS with its gate on vin and its bulk on vbody
inside = False
device = junction = None
for line in (folder / "cells.spice").read_text().splitlines():
    words = line.split()
    if not words:
        continue
    if words[0].lower() == ".subckt":
        inside = words[1] == "yarlo_refcore"
    elif words[0].lower() == ".ends":
        inside = False
    elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5] == "sg13_hv_pmos":
        drain, gate, source, bulk = words[1:5]
        if gate == "vin" and bulk == "vbody":
            device = words[0].lower()
            # an extracted device may list its terminals the other way round
            junction = "isb" if source == "vin" else "idb"
if device is None:
    sys.exit("M1 (gate on vin, bulk on vbody) not found in cells.spice")

# read its junction current from the show table in the log
prefix = f"n.xcore.{device}."
names = []
value = None
for line in (folder / "run.log").read_text().splitlines():
    words = line.split()
    if words[:1] == ["device"]:
        names = words[1:]
    elif words[:1] == [junction] and names:
        for name, number in zip(names, words[1:]):
            if name.startswith(prefix):
                value = float(number)
if value is None:
    sys.exit(f"no {junction} of {device} in run.log")

print(f"isb_m1_na = {-value * 1e9:.5g}")
