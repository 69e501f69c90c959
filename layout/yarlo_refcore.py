# Yarlo reference core layout

import pya

LIBRARY = "SG13_dev"
CELL = "yarlo_refcore"
output = globals().get("output") or "yarlo_refcore.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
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


def strips(x, length, fingers=1):
    """x positions of the source and drain Metal1 strips of a device at Activ x."""
    if fingers == 1:
        return [x + 0.07, x + length + 0.45]
    return [x + 0.07 + k * (length + 0.38) for k in range(fingers + 1)]


def mos(w, l, ng=1):
    return {"w": f"{w}u", "l": f"{l}u", "ng": ng}

# Ring the sinks with substrate ties, open on the right where vgc rises
place("ptap1", {"w": "84.1u", "l": "0.78u"}, 0.0, 0.5)
place("ptap1", {"w": "81u", "l": "0.78u"}, 0.0, 13.4)
place("ptap1", {"w": "0.78u", "l": "12.12u"}, 0.0, 1.28)
place("ptap1", {"w": "0.78u", "l": "12.12u"}, 83.3, 1.28)
rect("Metal1", 0.14, 1.0, 0.64, 13.6)
rect("Metal1", 83.44, 1.0, 83.94, 2.0)
label("Metal1.text", "vss", 10.0, 0.9)

# Place MSK2, the second sink, along the bottom
x_msk2, y_msk2 = 2.0, 2.4
place("nmosHV", mos(0.3, 80), x_msk2, y_msk2)
left, right = strips(x_msk2, 80)
rect("Metal1", left, 1.0, left + 0.16, y_msk2 + 0.3)
rect("Metal1", right, y_msk2, right + 0.16, 16.2)
via1(right - 0.065, 15.9)
gate_pad(3.0, 3.5, y_msk2 + 0.3, 1)

# Turn MSK, the sink cascode, so that its 40 um run lies along x
x_msk, y_msk = 2.0, 4.0
place("nmosHV", mos(40, 8), x_msk, y_msk, rotate=True)
gate_pad_side(y_msk + 0.34, y_msk + 8.34, x_msk, -1)
via1(36.0, y_msk + 8.45)
rect("Metal2", 36.0, y_msk + 8.45, 36.29, 15.3)

# Place MSKB, the bias sink, beside MSK
x_mskb, y_mskb = 44.0, 4.0
place("nmosHV", mos(3.2, 25.6), x_mskb, y_mskb)
left, right = strips(x_mskb, 25.6)
rect("Metal1", x_msk + 40, y_msk + 0.07, left + 0.16, y_msk + 0.23)
rect("Metal1", right, 1.0, right + 0.16, 13.6)
gate_pad(50.0, 50.5, y_mskb, -1)

# Run vbn along the gates of the three sinks
rect("Metal1", 1.49, 2.95, 50.5, 3.21)
rect("Metal1", 1.49, 2.95, 1.75, y_msk + 2.0)
rect("Metal1", 50.0, 2.95, 50.5, 3.75)
label("Metal1.text", "vbn", 20.0, 3.08)

# Carry vg and vgc across the channel
rect("Metal2", 35.36, 15.0, 60.29, 15.3)
rect("Metal2", 52.14, 15.9, 82.7, 16.2)

# Place MB1, the bias diode, in the vin well
x_mb1, y_mb1 = 2.5, 20.5
place("pmosHV", mos(8, 32.51), x_mb1, y_mb1)
left, right = strips(x_mb1, 32.51)
gate_pad(34.0, 34.85, y_mb1 + 8, 1)
rect("Metal1", 34.05, 28.75, right + 0.16, 29.01)
rect("Metal1", right, 15.0, right + 0.16, 29.01)
via1(right - 0.065, 15.0)
rect("Metal1", left, y_mb1 + 8, left + 0.16, 30.0)

# Stack MC1, M1's cascode, on MB1's gate
x_mc1, y_mc1 = 33.66, 29.9
place("pmosHV", mos(2, 0.5), x_mc1, y_mc1)
source, drain = strips(x_mc1, 0.5)
gate_pad(34.0, 34.5, y_mc1, -1)
rect("Metal1", 34.12, 28.75, 34.38, 29.65)
rect("Metal1", source, y_mc1 + 2, source + 0.16, 32.99)
via1(source - 0.065, 32.7)
rect("Metal1", drain, y_mc1 + 2, drain + 0.16, 36.49)
via1(drain - 0.065, 36.2)

# Place M3, the diode from vin to vbody
x_m3, y_m3 = 2.5, 30.0
place("pmosHV", mos(0.5, 20), x_m3, y_m3)
left, right = strips(x_m3, 20)
gate_pad(21.8, 22.6, y_m3 + 0.5, 1)
rect("Metal1", 21.85, 30.75, right + 0.16, 31.01)
rect("Metal1", right, y_m3 + 0.5, right + 0.16, 34.59)
via1(right - 0.065, 34.3)
rect("Metal1", left, y_m3 + 0.5, left + 0.16, 31.6)

# Tie the vin well at each end of MB1
place("ntap1", {"w": "1u", "l": "0.78u"}, 2.5, 31.4)
rect("Metal1", 2.6, 32.0, 2.89, 33.69)
via1(2.6, 33.4)
place("ntap1", {"w": "1u", "l": "0.78u"}, 27.0, 30.3)
rect("Metal1", 27.35, 30.8, 27.64, 33.69)
via1(27.35, 33.4)

# Draw the vin well wide enough that each tie's buried layer lies inside the one the deck derives
rect("NWell", 1.26, 19.88, 36.31, 33.42)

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

# Place M4, the left-branch device, beside M1 in the vbody well
x_m4, y_m4 = 46.44, 21.3
place("pmosHV", mos(2.98, 1.5), x_m4, y_m4)
left, right = strips(x_m4, 1.5)
gate_pad(x_m4 + 0.34, x_m4 + 1.84, y_m4, -1)
rect("Metal1", 47.4, 15.0, 47.66, 21.0)
via1(47.385, 15.0)
place("ntap1", {"w": "1u", "l": "0.78u"}, 47.0, 25.1)
rect("NWell", 45.76, 23.86, 49.24, 27.12)
rect("Metal1", left, y_m4 + 2.98, left + 0.16, 25.79)
rect("Metal1", left, 25.19, 47.92, 25.79)
rect("Metal1", 47.3, 25.79, 47.59, 34.59)
via1(47.3, 34.3)
rect("Metal1", right, 22.0, 51.93, 22.26)

# Place M4C, the cascode on M4, in the nd4 well
x_m4c, y_m4c = 51.7, 21.3
place("pmosHV", mos(2, 0.5), x_m4c, y_m4c)
left, right = strips(x_m4c, 0.5)
gate_pad(x_m4c + 0.34, x_m4c + 0.84, y_m4c, -1)
rect("Metal1", 52.16, 15.9, 52.42, 21.0)
via1(52.145, 15.9)
place("ntap1", {"w": "1u", "l": "0.78u"}, 51.7, 24.2)
rect("NWell", 51.08, 23.58, 53.32, 25.6)
rect("Metal1", left, y_m4c + 2, left + 0.16, 24.89)
rect("Metal1", right, 20.2, right + 0.16, y_m4c)
rect("Metal1", right, 20.2, 53.86, 20.46)
rect("Metal1", 53.6, 13.6, 53.86, 20.46)

# Turn MB2, the second diode, in the vg well
x_mb2, y_mb2 = 56.02, 21.3
place("pmosHV", mos(40, 0.5, 2), x_mb2, y_mb2, rotate=True)
outer_low, middle, outer_high = [y_mb2 + offset for offset in (0.07, 0.95, 1.83)]
for y_gate in (y_mb2 + 0.34, y_mb2 + 1.22):
    gate_pad_side(y_gate, y_gate + 0.5, x_mb2 + 20, 1)
rect("Metal1", x_mb2 + 20, middle, 76.53, middle + 0.16)
rect("Metal1", 76.27, y_mb2 + 0.46, 76.53, y_mb2 + 1.60)
rect("Metal1", 76.27, 15.9, 76.53, y_mb2 + 0.6)
via1(76.255, 15.9)
place("ntap1", {"w": "1u", "l": "0.78u"}, 56.1, 24.8)
rect("NWell", 55.48, 23.9, 57.72, 26.2)
place("ntap1", {"w": "1u", "l": "0.78u"}, 74.5, 24.8)
rect("NWell", 73.88, 23.9, 76.12, 26.2)
rect("Metal1", 74.8, outer_high, 75.06, 24.89)
rect("Metal1", 55.5, outer_low, 55.76, 25.49)
rect("Metal1", 55.5, 24.89, 56.18, 25.49)
for y_strip in (outer_low, outer_high):
    rect("Metal1", 55.5, y_strip, x_mb2 + 0.1, y_strip + 0.16)
rect("Metal1", 60.0, 15.0, 60.26, outer_low + 0.16)
via1(59.985, 15.0)

# D1 as one 2.8 um finger between dummies of its size, each on its own Activ, in the vcore well.
# Two 1.4 um fingers would read 0.7 % low on vcore (narrow-width shift in PSP), and a dummy that
# shares D1's vss drain would have to sit wholly on vss, where Magic gives it the substrate's area.
x_d1, y_d1 = 56.1, 28.7
pitch = 3.98 + 0.3
for index in range(3):
    place("pmosHV", mos(2.8, 3.3), x_d1 + index * pitch, y_d1)
top_d1 = y_d1 + 2.8
dummy_left, dummy_right = strips(x_d1, 3.3)
drain, source = strips(x_d1 + pitch, 3.3)
dummy_far_left, dummy_far_right = strips(x_d1 + 2 * pitch, 3.3)

# Tie D1's gate and drain to vss above the device
gate_pad(x_d1 + pitch + 0.34, x_d1 + pitch + 3.64, top_d1, 1)
rect("Metal1", drain, top_d1 + 0.25, 79.76, top_d1 + 0.51)
rect("Metal1", drain, top_d1, drain + 0.16, top_d1 + 0.51)
rect("Metal1", 79.5, 13.6, 79.76, top_d1 + 0.51)

# Tie the dummies wholly to vcore below, so that LVS drops them as shorted
for index in (0, 2):
    gate_pad(x_d1 + index * pitch + 0.34, x_d1 + index * pitch + 3.64, y_d1, -1)
rect("Metal1", dummy_left, y_d1 - 0.51, 70.59, y_d1 - 0.25)
for x_strip in (dummy_left, dummy_right, source, dummy_far_left, dummy_far_right):
    rect("Metal1", x_strip, y_d1 - 0.51, x_strip + 0.16, y_d1)

# Tie the vcore well 1.5 um clear of the buried layer the deck derives under D1, and the riser
place("ntap1", {"w": "1u", "l": "0.78u"}, 70.1, y_d1)
rect("NWell", 68.9, y_d1 - 0.62, 71.72, y_d1 + 1.4)
rect("Metal1", 70.3, y_d1 - 0.51, 70.59, y_d1 + 0.2)
via1(70.3, y_d1 + 0.2)
rect("Metal2", 70.3, y_d1 + 0.2, 70.6, 36.5)

# Route the top tracks on Metal2, with vcore 1.6 um clear of vbody, which follows vin
rect("Metal2", 33.665, 32.7, 46.14, 33.0)
rect("Metal2", 2.6, 33.4, x_source + 0.3, 33.7)
rect("Metal2", 22.85, 34.3, 47.59, 34.6)
rect("Metal2", 34.5, 36.2, 70.6, 36.5)
label("Metal2.text", "vin", 10.0, 33.55)
label("Metal2.text", "vcore", 60.0, 36.35)

# Cover every device with thick gate oxide, kept off the substrate ties
rect("ThickGateOx", 1.05, 1.6, 82.95, 13.1)
rect("ThickGateOx", 0.5, 14.5, 84.3, 36.0)

layout.write(output)
print(f"wrote {output}")
