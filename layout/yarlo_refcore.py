# Yarlo reference core layout

import pya

LIBRARY = "SG13_dev"
CELL = "yarlo_refcore"
output = globals().get("output") or "yarlo_refcore.gds"

# Drive of M4: width and length in um, and the fingers drawn
DRIVE = {
    "mb1": (16, 8, 1),
    "msk": (40, 8, 1),
    "mskb": (3.2, 25.6, 1),
    "mb2": (40, 0.5, 2),
    "msk2": (0.3, 80, 1),
    "m3": (0.5, 135, 1),
    "m4": (54, 1.5, 2),
    "m4c": (8, 0.5, 1),
}

# R2 from vgm to vg: width, length and series segments, in rhigh
R2 = (0.5, 125, 5)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal1.text": (8, 25), "Metal2.text": (10, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def place(pcell, params, x, y, rotate=False):
    """Place a PCell with the lower left corner of its Activ at (x, y)."""
    cell = layout.create_cell(pcell, LIBRARY, params)
    if rotate:
        width = float(params["w"].rstrip("u")) / params.get("ng", 1)
        trans = pya.Trans(1, False, um(x + width), um(y))
    else:
        trans = pya.Trans(0, False, um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))


def contacts(x1, y1, x2, y2):
    """Fill a region with 0.16 um contacts at a 0.34 um pitch, centred."""
    columns = max(1, int((x2 - x1 - 0.16) / 0.34 + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 0.16) / 0.34 + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((columns - 1) * 0.34 + 0.16) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * 0.34 + 0.16) / 2
    for column in range(columns):
        for row in range(rows):
            cx, cy = x0 + column * 0.34, y0 + row * 0.34
            rect("Cont", cx, cy, cx + 0.16, cy + 0.16)


def gate_pad(x1, x2, edge, side):
    """Contact a gate beyond an Activ edge at y = edge, above (side 1) or below (side -1)."""
    rect("GatPoly", x1, edge, x2, edge + side * 0.53)
    low, high = sorted((edge + side * 0.30, edge + side * 0.46))
    contacts(x1 + 0.07, low, x2 - 0.07, high)
    columns = max(1, int((x2 - x1 - 0.30) / 0.34 + 1e-6) + 1)
    span = (columns - 1) * 0.34 + 0.16
    middle = (x1 + x2) / 2
    rect("Metal1", middle - span / 2 - 0.05, low - 0.05, middle + span / 2 + 0.05, high + 0.05)


def gate_pad_side(y1, y2, edge, side):
    """Contact a horizontal gate beyond an Activ edge at x = edge, right (side 1) or left (side -1)."""
    rect("GatPoly", edge, y1, edge + side * 0.53, y2)
    low, high = sorted((edge + side * 0.30, edge + side * 0.46))
    contacts(low, y1 + 0.07, high, y2 - 0.07)
    rows = max(1, int((y2 - y1 - 0.30) / 0.34 + 1e-6) + 1)
    span = (rows - 1) * 0.34 + 0.16
    middle = (y1 + y2) / 2
    rect("Metal1", low - 0.05, middle - span / 2 - 0.05, high + 0.05, middle + span / 2 + 0.05)


def via1(x, y):
    """Via from Metal1 to Metal2 with its lower left pad corner at (x, y)."""
    rect("Metal1", x, y, x + 0.29, y + 0.29)
    rect("Metal2", x, y, x + 0.29, y + 0.29)
    rect("Via1", x + 0.05, y + 0.05, x + 0.24, y + 0.24)


def via2(x, y):
    """Via from Metal2 to Metal3 with its lower left pad corner at (x, y)."""
    rect("Metal2", x, y, x + 0.29, y + 0.29)
    rect("Metal3", x, y, x + 0.29, y + 0.29)
    rect("Via2", x + 0.05, y + 0.05, x + 0.24, y + 0.24)


def stack(bottom, top_layer, x, y, columns=2, rows=2):
    """Place the kit's via stack centred at (x, y)."""
    cell = layout.create_cell("via_stack", LIBRARY, {"b_layer": bottom, "t_layer": top_layer,
                                                      "vn_columns": columns, "vn_rows": rows})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, False, um(x), um(y))))


def strips(x, length, fingers=1):
    """x positions of the source and drain Metal1 strips of a device at Activ x."""
    if fingers == 1:
        return [x + 0.07, x + length + 0.45]
    return [x + 0.07 + k * (length + 0.38) for k in range(fingers + 1)]


def mos(w, l, ng=1):
    return {"w": f"{w}u", "l": f"{l}u", "ng": ng}


def extent(length, fingers=1):
    """Activ length of a device along its channel, over every finger."""
    return fingers * (length + 0.38) + 0.30

# Size each drive device (width, length, fingers) and place it from its own size
w_msk2, l_msk2, _ = DRIVE["msk2"]
w_msk, l_msk, _ = DRIVE["msk"]
w_mskb, l_mskb, _ = DRIVE["mskb"]
w_mb1, l_mb1, _ = DRIVE["mb1"]
w_m3, l_m3, _ = DRIVE["m3"]
w_m4, l_m4, fingers_m4 = DRIVE["m4"]
w_m4c, l_m4c, _ = DRIVE["m4c"]
w_mb2, l_mb2, fingers_mb2 = DRIVE["mb2"]
x_msk2, y_msk2 = 2.0, 2.4
y_vbn = y_msk2 + w_msk2 + 0.25
x_msk, y_msk = 2.0, y_vbn + 1.05
x_mskb, y_mskb = x_msk + w_msk + 2.0, y_msk
x_ring = max(x_msk2 + extent(l_msk2), x_mskb + extent(l_mskb)) + 0.62
y_ring = max(y_msk + extent(l_msk), y_mskb + w_mskb) + 0.72
y_rail = y_ring + 0.2
y_vg = y_ring + 1.6
y_vgc = y_vg + 0.9

# Ring the sinks with substrate ties, open on the right where vgc rises
place("ptap1", {"w": f"{x_ring + 0.8:g}u", "l": "0.78u"}, 0.0, 0.5)
place("ptap1", {"w": f"{x_ring - 2.3:g}u", "l": "0.78u"}, 0.0, y_ring)
place("ptap1", {"w": "0.78u", "l": f"{y_ring - 1.28:g}u"}, 0.0, 1.28)
place("ptap1", {"w": "0.78u", "l": f"{y_ring - 1.28:g}u"}, x_ring, 1.28)
rect("Metal1", 0.14, 1.0, 0.64, y_rail)
rect("Metal1", x_ring + 0.14, 1.0, x_ring + 0.64, 2.0)
label("Metal1.text", "vss", 10.0, 0.9)

# Place MSK2, the second sink, along the bottom
place("nmosHV", mos(w_msk2, l_msk2), x_msk2, y_msk2)
left, right = strips(x_msk2, l_msk2)
rect("Metal1", left, 1.0, left + 0.16, y_msk2 + w_msk2)
rect("Metal1", right, y_msk2, right + 0.16, y_vgc + 0.3)
via1(right - 0.065, y_vgc)
x_vgc = right - 0.065
gate_pad(x_msk2 + 1.0, x_msk2 + 1.5, y_msk2 + w_msk2, 1)

# Turn MSK, the sink cascode, so that its run lies along x
x_vg = 36.0
place("nmosHV", mos(w_msk, l_msk), x_msk, y_msk, rotate=True)
gate_pad_side(y_msk + 0.34, y_msk + 0.34 + l_msk, x_msk, -1)
via1(x_vg, y_msk + l_msk + 0.45)
rect("Metal2", x_vg, y_msk + l_msk + 0.45, x_vg + 0.29, y_vg + 0.3)

# Place MSKB, the bias sink, beside MSK
place("nmosHV", mos(w_mskb, l_mskb), x_mskb, y_mskb)
left, right = strips(x_mskb, l_mskb)
rect("Metal1", x_msk + w_msk, y_msk + 0.07, left + 0.16, y_msk + 0.23)
rect("Metal1", right, 1.0, right + 0.16, y_rail)
x_gate = x_mskb + 6.0
gate_pad(x_gate, x_gate + 0.5, y_mskb, -1)

# Run vbn along the gates of the three sinks
rect("Metal1", 1.49, y_vbn, x_gate + 0.5, y_vbn + 0.26)
rect("Metal1", 1.49, y_vbn, 1.75, y_msk + 2.0)
rect("Metal1", x_gate, y_vbn, x_gate + 0.5, y_mskb - 0.25)
label("Metal1.text", "vbn", 20.0, y_vbn + 0.13)

# Fold M4, the left-branch device, into fingers beside M1 in the vbody well, its gates on the
# right end. LVS merges the fingers into the schematic's single device.
x_m4, y_m4 = 9.0, 21.8
run_m4 = w_m4 / fingers_m4
place("pmosHV", mos(w_m4, l_m4, fingers_m4), x_m4, y_m4, rotate=True)
m4_low, m4_middle, m4_high = strips(y_m4, l_m4, fingers_m4)
gates_m4 = [y_m4 + 0.34 + k * (l_m4 + 0.38) for k in range(fingers_m4)]
for y_gate in gates_m4:
    gate_pad_side(y_gate, y_gate + l_m4, x_m4 + run_m4, 1)
x_m4_gate = x_m4 + run_m4 + 0.25
rect("Metal1", x_m4_gate, y_vg, x_m4_gate + 0.26, gates_m4[-1] + l_m4 - 0.1)
via1(x_m4_gate - 0.015, y_vg)
for y_strip in (m4_low, m4_high):
    rect("Metal1", x_m4 - 0.52, y_strip, x_m4 + 0.1, y_strip + 0.16)
rect("Metal1", x_m4 - 0.52, m4_low, x_m4 - 0.26, m4_high + 0.16)

# Tie M4's well at its left end, with 1.24 um of well around the tie
x_tap, y_tap = x_m4 - 3.4, m4_middle - 0.31
place("ntap1", {"w": "1u", "l": "0.78u"}, x_tap, y_tap)
rect("NWell", x_tap - 1.24, y_tap - 1.24, x_m4, y_tap + 2.02)
rect("Metal1", x_tap + 0.08, y_tap + 0.09, x_m4 - 0.26, y_tap + 0.35)
x_m4_tie, y_m4_tie = x_tap, y_tap

# Tie M4's well again above its middle, clear of the layer the deck derives under M4
place("ntap1", {"w": "1u", "l": "0.78u"}, 20.0, 27.3)
rect("NWell", 19.38, y_m4 + extent(l_m4, fingers_m4), 21.62, 28.7)
rect("Metal1", 20.35, m4_high, 20.65, 27.7)

# Join M4's well to M1's
rect("NWell", x_m4 + run_m4, y_m4 - 0.62, 38.5, y_m4 + extent(l_m4, fingers_m4) + 0.62)

# Place M4C, the cascode on M4, below it in the nd4 well
x_m4c, y_m4c = 11.0, 17.5
place("pmosHV", mos(w_m4c, l_m4c), x_m4c, y_m4c, rotate=True)
m4c_drain, m4c_source = strips(y_m4c, l_m4c)
gate_pad_side(y_m4c + 0.34, y_m4c + 0.34 + l_m4c, x_m4c + w_m4c, 1)
via1(x_m4c + w_m4c + 0.235, y_m4c + 0.45)
rect("Metal1", x_m4c + w_m4c + 0.2, y_m4c + 0.42, x_m4c + w_m4c + 0.53, y_m4c + 0.76)
rect("Metal2", x_m4c + w_m4c + 0.235, y_vgc, x_m4c + w_m4c + 0.525, y_m4c + 0.74)
rect("Metal1", x_m4c + w_m4c - 0.1, m4c_drain, x_m4c + w_m4c + 1.01, m4c_drain + 0.16)
rect("Metal1", x_m4c + w_m4c + 0.75, y_rail, x_m4c + w_m4c + 1.01, m4c_drain + 0.16)
place("ntap1", {"w": "1u", "l": "0.78u"}, x_m4c - 1.9, y_m4c + 0.2)
rect("NWell", x_m4c - 2.52, y_m4c - 0.42, x_m4c, y_m4c + 1.6)
rect("Metal1", x_m4 + 0.3, m4c_source - 0.15, x_m4c + 0.1, m4c_source + 0.16)
via1(x_m4 + 0.3, m4c_source - 0.065)
via1(x_m4 + 0.3, m4_middle - 0.065)
rect("Metal2", x_m4 + 0.3, m4c_source - 0.065, x_m4 + 0.59, m4_middle + 0.225)

# Stack MC1, M1's cascode, in a vin well of its own, its gate on M4's
x_mc1, y_mc1 = 33.66, 29.9
place("pmosHV", mos(2, 0.5), x_mc1, y_mc1)
source, drain = strips(x_mc1, 0.5)
gate_pad(x_mc1 + 0.34, x_mc1 + 0.84, y_mc1, -1)
via1(x_mc1 + 0.445, y_mc1 - 0.54)
rect("Metal1", x_mc1 + 0.4, y_mc1 - 0.6, x_mc1 + 0.78, y_mc1 - 0.25)
rect("Metal2", x_mc1 + 0.445, 27.2, x_mc1 + 0.735, y_mc1 - 0.25)
rect("Metal2", x_mc1 + 0.445, 27.2, x_m4_gate + 0.275, 27.49)
rect("Metal2", x_m4_gate - 0.015, gates_m4[-1] + 0.6, x_m4_gate + 0.275, 27.49)
via1(x_m4_gate - 0.015, gates_m4[-1] + 0.6)
rect("Metal1", source, y_mc1 + 2, source + 0.16, 32.99)
via1(source - 0.065, 32.7)
rect("Metal1", drain, y_mc1 + 2, drain + 0.16, 36.49)
via1(drain - 0.065, 36.2)
x_tap, y_tap = x_mc1 - 2.04, y_mc1 + 0.6
place("ntap1", {"w": "1u", "l": "0.78u"}, x_tap, y_tap)
rect("NWell", x_tap - 0.62, y_tap - 0.62, x_mc1, y_tap + 1.4)
rect("Metal1", x_tap + 0.28, y_tap + 0.6, x_tap + 0.57, 33.69)
via1(x_tap + 0.28, 33.4)

# Lengthen the source diffusion of M1 to 5.71 um, in the vbody well
x_m1, y_m1 = 44.37, 20.5
source_length = 5.71
x_source = x_m1 + 0.34 - source_length
place("pmosHV", mos(10.5, 1.09), x_m1, y_m1)
rect("Activ", x_source, y_m1, x_m1, y_m1 + 10.5)
rect("pSD", x_source - 0.18, y_m1 - 0.4, x_m1, y_m1 + 10.9)
rect("NWell", x_source - 0.62, y_m1 - 0.62, x_m1, y_m1 + 11.12)
contacts(x_source + 0.07, y_m1 + 0.07, x_source + 0.23, y_m1 + 10.43)
rect("Metal1", x_source + 0.02, y_m1, x_source + 0.28, y_m1 + 10.5)
source, drain = strips(x_m1, 1.09)
gate_pad(x_m1 + 0.34, x_m1 + 1.13, y_m1 + 10.5, 1)
rect("Metal1", x_source + 0.02, 31.25, 45.41, 31.51)
rect("Metal1", source, y_m1 + 10.5, source + 0.16, 31.51)
rect("Metal1", x_source + 0.02, y_m1 + 10.5, x_source + 0.28, 33.69)
via1(x_source + 0.005, 33.4)
rect("Metal1", drain, y_m1 + 10.5, drain + 0.16, 32.99)
via1(drain - 0.065, 32.7)

# Tie the vbody well beside M1
place("ntap1", {"w": "1u", "l": "0.78u"}, 47.0, 25.1)
rect("NWell", 45.76, 23.86, 49.24, 27.12)

# Turn MB2, the second diode, in the vg well
x_mb2, y_mb2 = 98.0, 21.3
run = w_mb2 / fingers_mb2
place("pmosHV", mos(w_mb2, l_mb2, fingers_mb2), x_mb2, y_mb2, rotate=True)
outer_low, middle, outer_high = strips(y_mb2, l_mb2, fingers_mb2)
for y_gate in (y_mb2 + 0.34, y_mb2 + 0.72 + l_mb2):
    gate_pad_side(y_gate, y_gate + l_mb2, x_mb2 + run, 1)
rect("Metal1", x_mb2 + run, middle, x_mb2 + run + 0.51, middle + 0.16)
rect("Metal1", x_mb2 + run + 0.25, y_mb2 + 0.46, x_mb2 + run + 0.51, y_mb2 + 1.60)
rect("Metal1", x_mb2 + run + 0.25, y_vgc, x_mb2 + run + 0.51, y_mb2 + 0.6)
via1(x_mb2 + run + 0.235, y_vgc)
y_tap = y_mb2 + extent(l_mb2, fingers_mb2) + 1.44
place("ntap1", {"w": "1u", "l": "0.78u"}, x_mb2 + 0.08, y_tap)
rect("NWell", x_mb2 - 0.54, y_tap - 0.9, x_mb2 + 1.7, y_tap + 1.4)
place("ntap1", {"w": "1u", "l": "0.78u"}, x_mb2 + run - 1.52, y_tap)
rect("NWell", x_mb2 + run - 2.14, y_tap - 0.9, x_mb2 + run + 0.1, y_tap + 1.4)
rect("Metal1", x_mb2 + run - 1.22, outer_high, x_mb2 + run - 0.96, y_tap + 0.09)
rect("Metal1", x_mb2 - 0.52, outer_low, x_mb2 - 0.26, y_tap + 0.69)
rect("Metal1", x_mb2 - 0.52, y_tap + 0.09, x_mb2 + 0.16, y_tap + 0.69)
for y_strip in (outer_low, outer_high):
    rect("Metal1", x_mb2 - 0.52, y_strip, x_mb2 + 0.1, y_strip + 0.16)
rect("Metal1", x_mb2 + 3.98, y_vg, x_mb2 + 4.24, outer_low + 0.16)
via1(x_mb2 + 3.965, y_vg)

# Turn MB1, the bias diode, in a vin well
x_mb1, y_mb1 = 121.0, 21.0
place("pmosHV", mos(w_mb1, l_mb1), x_mb1, y_mb1, rotate=True)
gate_pad_side(y_mb1 + 0.34, y_mb1 + 0.34 + l_mb1, x_mb1, -1)
y_vgm = y_mb1 + l_mb1 + 0.45
rect("Metal1", x_mb1 - 0.51, y_mb1 + 4.0, x_mb1 - 0.25, y_vgm + 0.16)
rect("Metal1", x_mb1 - 0.51, y_vgm, x_mb1 + 0.5, y_vgm + 0.16)
x_vin = x_mb1 + w_mb1 + 0.7
rect("Metal1", x_mb1 + w_mb1 - 0.1, y_mb1 + 0.07, x_vin + 0.3, y_mb1 + 0.23)
x_tap = x_mb1 + w_mb1 - 8.6
place("ntap1", {"w": "1u", "l": "0.78u"}, x_tap, y_mb1 - 2.5)
rect("NWell", x_tap - 0.62, y_mb1 - 3.12, x_tap + 1.62, y_mb1)
rect("Metal1", x_tap + 0.35, y_mb1 - 1.9, x_tap + 0.65, y_mb1 + 0.23)

# Lay R2 as segments of rhigh across x above MB2 and MB1, which LVS merges in series
w_r2, l_r2, segments_r2 = R2
x_r2, y_r2 = 100.0, 32.0
length = l_r2 / segments_r2
for index in range(segments_r2):
    cell = layout.create_cell("rhigh", LIBRARY, {"w": f"{w_r2}u", "l": f"{length:g}u", "b": 0})
    trans = pya.Trans(1, False, um(x_r2 + length), um(y_r2 + 2.0 * index))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
for index in range(segments_r2 - 1):
    x_join = x_r2 + length + 0.15 if index % 2 == 0 else x_r2 - 0.41
    y_join = y_r2 + 2.0 * index
    rect("Metal1", x_join, y_join + 0.02, x_join + 0.26, y_join + 2.48)

# Join R2's first segment to MB2's source, and its last to MB1's drain
via1(x_r2 - 0.425, y_r2 + 0.1)
rect("Metal2", x_r2 - 0.425, 19.5, x_r2 - 0.135, y_r2 + 0.39)
rect("Metal2", x_r2 - 0.425, 19.5, x_mb2 + 4.255, 19.79)
via1(x_mb2 + 3.965, 19.5)
y_last = y_r2 + 2.0 * (segments_r2 - 1)
x_vgm = x_r2 + length + 0.6
rect("Metal1", x_r2 + length + 0.15, y_last + 0.02, x_vgm + 0.26, y_last + 0.48)
rect("Metal1", x_vgm, y_vgm, x_vgm + 0.26, y_last + 0.48)

# Carry vg and vgc across the channel
rect("Metal2", x_vg - 0.1, y_vg, x_mb2 + 4.27, y_vg + 0.3)
rect("Metal2", x_m4c + w_m4c + 0.235, y_vgc, x_mb2 + run + 0.525, y_vgc + 0.3)

# Place M3, the long diode from vin to vbody, along the top, with vin ties above it
x_m3, y_m3 = 2.5, 43.0
place("pmosHV", mos(w_m3, l_m3), x_m3, y_m3)
left, right = strips(x_m3, l_m3)
gate_pad(x_m3 + 0.5, x_m3 + 1.3, y_m3 + w_m3, 1)
rect("Metal1", left, y_m3 + w_m3 + 0.25, x_m3 + 0.7, y_m3 + w_m3 + 0.51)
rect("Metal1", left, y_m4_tie + 0.09, left + 0.16, y_m3 + w_m3 + 0.51)
rect("Metal1", left, y_m4_tie + 0.09, x_m4_tie + 0.3, y_m4_tie + 0.35)
y_line = y_m3 + w_m3 + 1.1
for x_tap in [x_m3 + 6.0 + 32.0 * k for k in range(int(l_m3 // 32) + 1)]:
    place("ntap1", {"w": "1u", "l": "0.78u"}, x_tap, y_m3 + w_m3 + 0.84)
    rect("NWell", x_tap - 0.62, y_m3 + w_m3 + 0.3, x_tap + 1.62, y_m3 + w_m3 + 2.24)
rect("Metal1", x_m3 + 6.0, y_line, right + 0.16, y_line + 0.26)
rect("Metal1", right, y_m3 + w_m3, right + 0.16, y_line + 0.26)
rect("Metal1", x_vin, y_mb1 + 0.07, x_vin + 0.3, y_line + 0.26)

# Draw the output stack as one row of five devices, each in a well of its own: a dummy, D1's
# first finger, D2, D1's second finger and a dummy. The dummies and their wells sit wholly on
# vss, so that Magic hands them none of the diffusion that vcore and vtop carry.
y_row = 31.2
well_gap = 3.06
l_d1, l_d2 = 6, 1.65
row = [("dummy", l_d1), ("d1", l_d1), ("d2", l_d2), ("d1", l_d1), ("dummy", l_d1)]
x_row = []
x_next = 48.3
for name, length in row:
    x_row.append(x_next)
    place("pmosHV", mos(1.4, length), x_next, y_row)
    x_next += length + 0.68 + well_gap
top_row = y_row + 1.4
y_tie = y_row - 1.6
y_vss = top_row + 0.9
y_vcore = y_row - 2.7

# Tie each well below its device, in a tongue too narrow for a derived buried layer
for (name, length), x in zip(row, x_row):
    x_tap = x + (length + 0.68) / 2 - 0.5
    place("ntap1", {"w": "1u", "l": "0.78u"}, x_tap, y_tie)
    rect("NWell", x_tap - 0.62, y_tie - 0.62, x_tap + 1.62, y_row - 0.3)

# Join each source to its well tie, and the dummies wholly to vss above
for index, ((name, length), x) in enumerate(zip(row, x_row)):
    left, right = strips(x, length)
    x_tap = x + (length + 0.68) / 2 - 0.5
    gate_pad(x + 0.34, x + 0.34 + length, top_row, 1)
    pad_top = top_row + 0.51
    if name == "dummy":
        rect("Metal1", left, y_tie + 0.16, left + 0.16, y_vss)
        rect("Metal1", right, y_row, right + 0.16, y_vss)
        rect("Metal1", left, y_tie + 0.16, x_tap + 0.5, y_tie + 0.42)
        rect("Metal1", x + 1.86, pad_top, x + 2.12, y_vss)
    elif name == "d1":
        drain, source = (left, right) if index < 2 else (right, left)
        rect("Metal1", drain, y_row, drain + 0.16, y_vss)
        rect("Metal1", x + 1.86, pad_top, x + 2.12, y_vss)
        rect("Metal1", source, y_vcore, source + 0.16, y_row)
        rect("Metal1", min(source, x_tap + 0.5), y_tie + 0.16, max(source + 0.16, x_tap + 0.5), y_tie + 0.42)
    else:
        source, drain = left, right
        rect("Metal1", source, y_tie + 0.16, source + 0.16, y_row)
        rect("Metal1", source, y_tie + 0.16, x_tap + 0.5, y_tie + 0.42)
        rect("Metal1", drain, y_vcore, drain + 0.16, pad_top)
        rect("Metal1", x + length + 0.15, top_row + 0.25, drain + 0.16, pad_top)
        via1(source - 0.065, top_row)
        x_vtop = source - 0.065

# Run vss above the row to the riser, and vcore below it between D1's sources
rect("Metal1", x_row[0] + 0.07, y_vss, x_row[4] + l_d1 + 0.61, y_vss + 0.26)
rect("Metal1", strips(x_row[1], l_d1)[1], y_vcore, strips(x_row[3], l_d1)[0] + 0.16, y_vcore + 0.26)

# Bring vss up from the ring between D1's second finger and the last dummy, over the vcore line on Metal2
x_riser = x_row[4] - 2.5
rect("Metal1", x_riser, y_rail, x_riser + 0.26, y_vcore - 0.6)
via1(x_riser - 0.015, y_vcore - 0.89)
rect("Metal2", x_riser - 0.015, y_vcore - 0.89, x_riser + 0.275, y_vss + 0.29)
via1(x_riser - 0.015, y_vss)
rect("Metal1", x_riser, y_vss, x_riser + 0.26, 40.26)

# Lift vcore on Metal2 between D1's first finger and D2, and bridge it over vtop on Metal3
x_lift = x_row[2] - 1.76
via1(x_lift, y_vcore - 0.015)
rect("Metal2", x_lift, y_vcore - 0.015, x_lift + 0.29, 35.69)
label("Metal2.text", "vcore", x_lift + 0.145, 30.0)
via2(x_lift, 35.4)
y_bridge = 37.2
rect("Metal3", x_lift, 35.4, x_lift + 0.29, y_bridge + 0.29)

# Place MS2, the follower, with its source on the vtop track
x_ms2, y_ms2 = 35.5, 38.0
place("nmosHV", mos(0.6, 1), x_ms2, y_ms2)
source, drain = strips(x_ms2, 1)
rect("Metal1", source, 36.2, source + 0.16, y_ms2)
via1(source - 0.065, 36.2)
gate_pad(x_ms2 + 0.34, x_ms2 + 1.34, y_ms2 + 0.6, 1)
via1(drain - 0.065, y_ms2 + 0.155)
y_vin = 39.5
rect("Metal2", drain - 0.065, y_ms2 + 0.155, drain + 0.225, y_vin + 0.3)

# Place MS1, the cut-off, with its gate on the vcore bridge and a substrate tie beside it
x_ms1, y_ms1 = 40.0, 38.0
place("nmosHV", mos(1, 2), x_ms1, y_ms1)
ks_drain, vss_source = strips(x_ms1, 2)
gate_pad(x_ms1 + 0.34, x_ms1 + 2.34, y_ms1, -1)
x_ms1_gate = x_ms1 + 1.2
via1(x_ms1_gate, y_ms1 - 0.54)
via2(x_ms1_gate, y_bridge)
rect("Metal2", x_ms1_gate, y_bridge, x_ms1_gate + 0.29, y_ms1 - 0.25)
rect("Metal3", x_ms1_gate, y_bridge, x_lift + 0.29, y_bridge + 0.29)
place("ptap1", {"w": "0.78u", "l": "2u"}, 44.0, 37.8)
rect("Metal1", vss_source, y_ms1 + 0.3, 44.3, y_ms1 + 0.56)
rect("Metal1", 44.08, 39.5, 44.7, 40.26)

# Return the tie to the vss riser above the stack
rect("Metal1", 44.08, 40.0, x_riser + 0.26, 40.26)

# Join ks from CS's lower plate to MS2's gate and MS1's drain
y_ks = 41.0
rect("Metal1", ks_drain, y_ms1 + 1, ks_drain + 0.16, y_ks + 0.26)
rect("Metal1", x_ms2 + 0.71, y_ms2 + 0.85, x_ms2 + 0.97, y_ks + 0.26)
rect("Metal1", 10.35, y_ks, ks_drain + 0.16, y_ks + 0.26)
rect("Metal1", 10.35, 40.0, 10.65, y_ks + 0.26)

# Place CS, the injecting capacitor, over the vin track, with vin on its upper plate
x_cs, y_cs = 2.5, 34.4
cell = layout.create_cell("cmim", LIBRARY, {"w": "6u", "l": "6u"})
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, False, um(x_cs), um(y_cs))))
stack("Metal1", "Metal5", 10.5, 40.0)
rect("Metal5", x_cs + 6.4, 39.69, 10.85, 40.31)
stack("Metal2", "TopMetal1", 11.0, 33.55)
rect("TopMetal1", x_cs + 0.48, 33.6, 11.82, 35.24)

# Bring vin from CS's upper plate to MS2's drain and up to M3's ties
stack("Metal2", "TopMetal1", 12.0, 39.65)
rect("TopMetal1", x_cs + 0.48, 38.28, 12.82, 39.92)
rect("Metal2", 11.65, y_vin, drain + 0.225, y_vin + 0.3)
rect("Metal2", 30.0, y_vin, 30.29, y_line + 0.26)
via1(30.0, y_line - 0.03)

# Route the top tracks on Metal2, with vtop clear of vin
rect("Metal2", 33.665, 32.7, 46.14, 33.0)
rect("Metal2", 10.6, 33.4, x_source + 0.3, 33.7)
rect("Metal2", 34.5, 36.2, x_vtop + 0.29, 36.5)
rect("Metal2", x_vtop, top_row, x_vtop + 0.29, 36.5)
label("Metal2.text", "vin", 20.0, 33.55)

# Cover every device with thick gate oxide, kept off the substrate ties
rect("ThickGateOx", 1.05, 1.6, 82.95, 13.1)
rect("ThickGateOx", 0.5, 14.5, 91.0, 36.0)
rect("ThickGateOx", 96.5, 14.5, 138.8, 36.0)
rect("ThickGateOx", 1.5, y_m3 - 1.1, 138.8, y_m3 + 3.3)

layout.write(output)
print(f"wrote {output}")
