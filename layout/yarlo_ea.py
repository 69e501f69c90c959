# Yarlo error amplifier layout

import pya

output = globals().get("output", "yarlo_ea.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("yarlo_ea")
kit = pya.Library.library_by_name("SG13_dev")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

VIA = 0.19
BUS = 0.30
TRUNK = 0.30


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, x, y, **parameters):
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


class Mos:
    """One PCell transistor with its finger geometry."""

    def __init__(self, kind, x, y, finger_w, length, fingers):
        self.x, self.y = x, y
        self.finger_w, self.length, self.fingers = finger_w, length, fingers
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.30
        place(kind, x, y, w=finger_w * fingers * 1e-6, l=length * 1e-6, ng=fingers)

    def stripe(self, index):
        return self.x + 0.15 + index * self.pitch

    def sources(self):
        return [self.stripe(index) for index in range(0, self.fingers + 1, 2)]

    def drains(self):
        return [self.stripe(index) for index in range(1, self.fingers + 1, 2)]

    def poly(self, index):
        start = self.x + 0.34 + index * self.pitch
        return start, start + self.length

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.finger_w

    def gate(self, side):
        """Join the fingers with a poly bar and a Metal1 strap, and return the strap's centre height."""
        first, last = self.poly(0)[0], self.poly(self.fingers - 1)[1]
        sign, edge = (1, self.top) if side == "top" else (-1, self.y)
        box("GatPoly", first, edge + sign * 0.15, last, edge + sign * 0.62)
        for index in range(self.fingers):
            start, end = self.poly(index)
            square("Cont", (start + end) / 2, edge + sign * 0.40, 0.16)
        box("Metal1", first, edge + sign * 0.27, last, edge + sign * 0.53)
        return edge + sign * 0.40


def strap(x1, x2, y):
    box("Metal1", x1, y - 0.13, x2, y + 0.13)


def bus(x1, x2, y, stripes):
    """Metal2 bus at height y with a Via1 on each listed Metal1 stripe."""
    box("Metal2", x1, y - BUS / 2, x2, y + BUS / 2)
    for x in stripes:
        box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        square("Via1", x, y, VIA)


def trunk(x, y1, y2, buses=(), straps=()):
    """Metal3 trunk from y1 to y2, with Via2 onto Metal2 buses and a stacked via onto Metal1 straps."""
    box("Metal3", x - TRUNK / 2, min(y1, y2), x + TRUNK / 2, max(y1, y2))
    for y in buses:
        square("Via2", x, y, VIA)
    for y in straps:
        box("Metal2", x - 0.18, y - 0.25, x + 0.18, y + 0.25)
        square("Via1", x, y, VIA)
        square("Via2", x, y, VIA)


def label(name, x, y):
    box("Metal3.pin", x - TRUNK / 2, y - 0.5, x + TRUNK / 2, y + 0.5)
    top.shapes(layer["Metal3.text"]).insert(pya.DText(name, pya.DTrans(x, y)))


def ntap(x1, y1, x2, y2):
    place("ntap1", x1, y1, w=(x2 - x1) * 1e-6, l=(y2 - y1) * 1e-6)
    return (x1 + x2) / 2, (y1 + y2) / 2


def ptap(x1, y1, x2, y2):
    place("ptap1", x1, y1, w=(x2 - x1) * 1e-6, l=(y2 - y1) * 1e-6)
    return (x1 + x2) / 2, (y1 + y2) / 2


def pair_row(kind, y, finger_w, length, fingers, gap=3.0):
    """Two matched devices side by side about x = 0."""
    width = fingers * (length + 0.38) + 0.30
    left = Mos(kind, -gap / 2 - width, y, finger_w, length, fingers)
    right = Mos(kind, gap / 2, y, finger_w, length, fingers)
    return left, right


# Top mirror MP1, MP2 in the vin well
y_a = 0.0
mp1, mp2 = pair_row("pmosHV", y_a, 10, 8, 8)
y_mirror_gate = mp1.gate("bottom")
mp2.gate("bottom")
strap(mp1.poly(0)[0], mp2.poly(7)[1], y_mirror_gate)
y_mirror_vin = y_a + 1.0
y_mirror_out = y_a + 9.0
bus(mp1.left, mp2.right, y_mirror_vin, mp1.sources() + mp2.sources())
bus(mp1.left, mp1.right, y_mirror_out, mp1.drains())
bus(mp2.left, mp2.right, y_mirror_out, mp2.drains())

# Cascodes MP3, MP4 and tail MT
y_b = y_a - 12.62
mp3 = Mos("pmosHV", -40.0, y_b, 10, 2, 8)
mp4 = Mos("pmosHV", 40.0 - 19.34, y_b, 10, 2, 8)
mt = Mos("pmosHV", -8.91, y_b, 8, 4, 4)
y_cascode_gate = mp3.gate("bottom")
mp4.gate("bottom")
strap(mp3.poly(0)[0], mp4.poly(7)[1], y_cascode_gate)
y_tail_gate = mt.gate("top")
y_cascode_source = y_b + 1.0
y_cascode_drain = y_b + 9.0
for device in (mp3, mp4):
    bus(device.left, device.right, y_cascode_source, device.sources())
    bus(device.left, device.right, y_cascode_drain, device.drains())
y_tail_vin = y_b + 1.0
y_tail_out = y_b + 7.0
bus(mt.left, mt.right, y_tail_vin, mt.sources())
bus(mt.left, mt.right, y_tail_out, mt.drains())

# Well ties of the vin well
vin_tap_top = ntap(mp1.left, mp1.top + 1.5, mp2.right, mp1.top + 2.5)
vin_tap_bottom = ntap(mp3.left, y_b - 2.5, mp4.right, y_b - 1.5)
vin_well = (mp1.left - 0.62, y_b - 2.5 - 0.62, mp2.right + 0.62, mp1.top + 2.5 + 0.62)
box("NWell", *vin_well)

# Input pair in common centroid, dummy A B B A dummy, in its own well on net1
y_c = vin_well[1] - 3.0 - 13.62
pair_w = 4 * 4.38 + 0.30
dummy_w = 4.68
gap = 1.0
pair_left = -(4 * pair_w + 2 * dummy_w + 5 * gap) / 2
x = pair_left
dummy_left = Mos("pmosHV", x, y_c, 10, 4, 1)
x += dummy_w + gap
m1_left = Mos("pmosHV", x, y_c, 10, 4, 4)
x += pair_w + gap
m2_left = Mos("pmosHV", x, y_c, 10, 4, 4)
x += pair_w + gap
m2_right = Mos("pmosHV", x, y_c, 10, 4, 4)
x += pair_w + gap
m1_right = Mos("pmosHV", x, y_c, 10, 4, 4)
x += pair_w + gap
dummy_right = Mos("pmosHV", x, y_c, 10, 4, 1)
pair_right = x + dummy_w

y_inp = m1_left.gate("top")
m1_right.gate("top")
strap(m1_left.poly(0)[0], m1_right.poly(3)[1], y_inp)
y_inn = m2_left.gate("bottom")
m2_right.gate("bottom")
strap(m2_left.poly(0)[0], m2_right.poly(3)[1], y_inn)

# Dummies off, every terminal on net1
for dummy in (dummy_left, dummy_right):
    y_dummy = dummy.gate("bottom")
    source = dummy.stripe(0)
    box("Metal1", source - 0.08, y_dummy - 0.13, dummy.poly(0)[0] + 0.2, dummy.y)

y_net1 = y_c + 1.0
y_net2 = y_c + 5.0
y_net3 = y_c + 9.0
pair_tap_x = (pair_left - 2.5, pair_right + 1.5)
tap_left = ntap(pair_tap_x[0], y_c - 1.52, pair_tap_x[0] + 1.0, y_c + 11.52)
tap_right = ntap(pair_tap_x[1], y_c - 1.52, pair_tap_x[1] + 1.0, y_c + 11.52)
tail_stripes = [tap_left[0], tap_right[0]]
for device in (dummy_left, dummy_right):
    tail_stripes += device.sources() + device.drains()
for device in (m1_left, m2_left, m2_right, m1_right):
    tail_stripes += device.sources()
bus(tap_left[0] - 0.3, tap_right[0] + 0.3, y_net1, tail_stripes)
bus(pair_left, pair_right, y_net2, m1_left.drains() + m1_right.drains())
bus(pair_left, pair_right, y_net3, m2_left.drains() + m2_right.drains())
pair_tap_top = ntap(pair_tap_x[0], y_c + 11.92, pair_tap_x[1] + 1.0, y_c + 12.92)
pair_tap_bottom = ntap(pair_tap_x[0], y_c - 2.92, pair_tap_x[1] + 1.0, y_c - 1.92)
pair_well = (pair_tap_x[0] - 0.7, y_c - 2.92 - 0.7, pair_tap_x[1] + 1.7, y_c + 12.92 + 0.7)
box("NWell", *pair_well)

# NMOS cascodes MC3, MC4 on vin
tie_edge = 71.0
y_tie = pair_well[1] - 2.0 - 0.78
ties = [ptap(-tie_edge + 1.1, y_tie, tie_edge - 1.1, y_tie + 0.78)]
y_d = y_tie - 1.0 - 8.62
mc3 = Mos("nmosHV", -35.0, y_d, 8, 2, 4)
mc4 = Mos("nmosHV", 35.0 - 9.82, y_d, 8, 2, 4)
y_second_gate = mc3.gate("top")
mc4.gate("top")
strap(mc3.poly(0)[0], mc4.poly(3)[1], y_second_gate)
y_second_source = y_d + 1.0
y_second_drain = y_d + 7.0
for device in (mc3, mc4):
    bus(device.left, device.right, y_second_source, device.sources())
    bus(device.left, device.right, y_second_drain, device.drains())
y_tie = y_d - 1.0 - 0.78
ties.append(ptap(-tie_edge + 1.1, y_tie, tie_edge - 1.1, y_tie + 0.78))

# NMOS cascodes MC1, MC2
y_e = y_tie - 1.0 - 4.0
mc1, mc2 = pair_row("nmosHV", y_e, 4, 8, 8)
y_cascode_n_gate = mc1.gate("bottom")
mc2.gate("bottom")
strap(mc1.poly(0)[0], mc2.poly(7)[1], y_cascode_n_gate)
y_fold_source = y_e + 1.0
y_fold_drain = y_e + 3.0
for device in (mc1, mc2):
    bus(device.left, device.right, y_fold_source, device.sources())
    bus(device.left, device.right, y_fold_drain, device.drains())
y_tie = y_e - 0.62 - 1.0 - 0.78
ties.append(ptap(-tie_edge + 1.1, y_tie, tie_edge - 1.1, y_tie + 0.78))

# Sinks MN1, MN2, each three parallel pieces, crossed row by row
sink_rows = []
for row in range(3):
    y_f = y_tie - 1.0 - 4.62
    left, right = pair_row("nmosHV", y_f, 4, 16, 4)
    y_gate = left.gate("top")
    right.gate("top")
    strap(left.poly(0)[0], right.poly(3)[1], y_gate)
    bus(left.left, right.right, y_f + 1.0, left.sources() + right.sources())
    bus(left.left, left.right, y_f + 3.0, left.drains())
    bus(right.left, right.right, y_f + 3.0, right.drains())
    sink_rows.append((y_gate, y_f + 1.0, y_f + 3.0, row != 1))
    y_tie = y_f - 1.0 - 0.78
    ties.append(ptap(-tie_edge + 1.1, y_tie, tie_edge - 1.1, y_tie + 0.78))

# Substrate ring sides, joined to each strip in Metal1
y_ring_bottom = ties[-1][1] - 0.39
y_ring_top = ties[0][1] + 0.39
for x_side in (-tie_edge - 0.78 + 0.8, tie_edge - 0.8):
    ptap(x_side, y_ring_bottom, x_side + 0.78, y_ring_top)
for _, y_strip in ties:
    box("pSD", -tie_edge - 0.8, y_strip - 0.42, -tie_edge + 1.2, y_strip + 0.42)
    box("pSD", tie_edge - 1.2, y_strip - 0.42, tie_edge + 0.8, y_strip + 0.42)
    box("Metal1", -tie_edge + 0.1, y_strip - 0.2, -tie_edge + 1.4, y_strip + 0.2)
    box("Metal1", tie_edge - 1.4, y_strip - 0.2, tie_edge - 0.1, y_strip + 0.2)

# Thick gate oxide over the whole block
box("ThickGateOx", -tie_edge - 1.0, y_ring_bottom - 1.0, tie_edge + 1.0, vin_well[3] + 1.0)

# Trunks
y_pair_tap_top, y_pair_tap_bottom = pair_tap_top[1], pair_tap_bottom[1]
trunk(0.0, vin_tap_top[1] + 0.3, y_second_gate - 0.3,
      buses=[y_mirror_vin, y_tail_vin], straps=[vin_tap_top[1], vin_tap_bottom[1], y_second_gate])
for x_tail in (-4.0, 4.0):
    trunk(x_tail, y_tail_out + 0.3, y_pair_tap_bottom - 0.3,
          buses=[y_tail_out, y_net1], straps=[y_pair_tap_top, y_pair_tap_bottom])
trunk(-30.0, y_mirror_gate + 0.3, y_second_drain - 0.3,
      buses=[y_cascode_drain, y_second_drain], straps=[y_mirror_gate])
trunk(30.0, y_cascode_drain + 0.3, y_second_drain - 0.3, buses=[y_cascode_drain, y_second_drain])
trunk(-36.0, y_mirror_out + 0.3, y_cascode_source - 0.3, buses=[y_mirror_out, y_cascode_source])
trunk(36.0, y_mirror_out + 0.3, y_cascode_source - 0.3, buses=[y_mirror_out, y_cascode_source])
trunk(-33.0, y_second_source + 0.3, y_fold_drain - 0.3, buses=[y_second_source, y_fold_drain])
trunk(33.0, y_second_source + 0.3, y_fold_drain - 0.3, buses=[y_second_source, y_fold_drain])

y_sink_bottom = sink_rows[-1][2]
# MN1 sits on the left in the straight rows and on the right in the crossed row
straight = [drain for _, _, drain, plain in sink_rows if plain]
crossed = [drain for _, _, drain, plain in sink_rows if not plain]
trunk(-18.0, y_net2 + 0.3, y_sink_bottom - 0.3, buses=[y_net2, y_fold_source] + straight)
trunk(22.0, y_net2 + 0.3, y_sink_bottom - 0.3, buses=[y_net2] + crossed)
trunk(18.0, y_net3 + 0.3, y_sink_bottom - 0.3, buses=[y_net3, y_fold_source] + straight)
trunk(-22.0, y_net3 + 0.3, y_sink_bottom - 0.3, buses=[y_net3] + crossed)

trunk(27.0, sink_rows[0][0] + 0.3, sink_rows[-1][0] - 3.0, straps=[gate for gate, _, _, _ in sink_rows])
trunk(7.0, ties[0][1] + 0.3, ties[-1][1] - 0.3,
      buses=[source for _, source, _, _ in sink_rows], straps=[strip for _, strip in ties])

# Bias and input stubs
trunk(-7.0, y_tail_gate - 0.3, y_tail_gate + 2.5, straps=[y_tail_gate])
trunk(-24.0, y_cascode_gate + 0.3, y_cascode_gate - 3.0, straps=[y_cascode_gate])
trunk(-27.0, y_cascode_n_gate + 0.3, y_cascode_n_gate - 3.0, straps=[y_cascode_n_gate])
trunk(-12.0, y_inp - 0.3, y_inp + 3.0, straps=[y_inp])
trunk(12.0, y_inn + 0.3, y_inn - 3.0, straps=[y_inn])

# Port labels
label("vin", 0.0, vin_tap_top[1] - 1.0)
label("vss", 7.0, ties[-1][1] + 1.0)
label("inp", -12.0, y_inp + 2.0)
label("inn", 12.0, y_inn - 2.0)
label("out", 30.0, (y_cascode_drain + y_second_drain) / 2)
label("vbp", -7.0, y_tail_gate + 1.8)
label("vbpc", -24.0, y_cascode_gate - 2.2)
label("vbnc", -27.0, y_cascode_n_gate - 2.2)
label("vbn", 27.0, sink_rows[-1][0] - 2.2)

# Write the layout
print(f"yarlo_ea: {top.dbbox().width():.2f} um by {top.dbbox().height():.2f} um", flush=True)
layout.write(output)
print(f"yarlo_ea: wrote {output}", flush=True)
