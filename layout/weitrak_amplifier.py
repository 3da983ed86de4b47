import os
import sys

kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("weitrak_amplifier")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def via2(x, y):
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect("Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def hbus(y, x1, x2, metal="Metal2"):
    rect(metal, x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)


def vbus(x, y1, y2, metal="Metal3"):
    rect(metal, x - 0.15, y1 - 0.15, x + 0.15, y2 + 0.15)


def label(net, x, y, metal="Metal2", port=False):
    spec = PIN[metal] if port else TEXT[metal]
    index = layout.layer(*spec)
    if port:
        top.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(index).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# devices
class Device:
    def __init__(self, pcell, model, w, l, ng, x, y, up=True):
        params = {"model": model, "w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
        cell = layout.create_cell(pcell, "SG13_dev", params)
        height = w / ng
        if up:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
            self.gate_edge, self.sd_edge, self.dir = y + height, y, 1
        else:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, y))))
            self.gate_edge, self.sd_edge, self.dir = y - height, y, -1
        # the PCell spaces gates by l plus a 0.38 um contact column, source and drain strips between them
        pitch = l + 0.38
        self.l = l
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
        self.left, self.right = x, x + ng * pitch + 0.3

    def at_gate(self, offset):
        return self.gate_edge + self.dir * offset

    def gate_strap(self):
        rect("GatPoly", self.gates[0] - self.l / 2, self.at_gate(0.10),
             self.gates[-1] + self.l / 2, self.at_gate(0.46))
        for x in self.gates:
            rect("Cont", x - 0.08, self.at_gate(0.22), x + 0.08, self.at_gate(0.38))
            rect("Metal1", x - 0.16, self.at_gate(0.185), x + 0.16, self.at_gate(0.475))

    def gate_bar(self):
        """Gates onto a Metal2 bar over the strap; returns its y."""
        self.gate_strap()
        y = self.at_gate(0.33)
        for x in self.gates:
            via1(x, y)
        hbus(y, self.gates[0], self.gates[-1])
        return y

    def tie(self):
        """Dummy: gates and every strip on one Metal1 comb."""
        self.gate_strap()
        for x in self.strips:
            rect("Metal1", x - 0.08, self.gate_edge, x + 0.08, self.at_gate(0.475))
        rect("Metal1", self.strips[0] - 0.08, self.at_gate(0.185), self.strips[-1] + 0.08, self.at_gate(0.475))

    def strip_to(self, index, y, via=True):
        x = self.strips[index]
        edge = self.sd_edge if (y - self.sd_edge) * self.dir < 0 else self.gate_edge
        rect("Metal1", x - 0.08, edge, x + 0.08, y)
        if via:
            via1(x, y)

    def strips_to(self, indexes, y, via=True):
        for index in indexes:
            self.strip_to(index, y, via)


def tap(pcell, x, y, width, height):
    cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{width}u", "l": f"{height}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def lv_nmos(x, y, up):
    return Device("nmos", "sg13_lv_nmos", 20, 2, 2, x, y, up)


def hv_pmos(w, l, ng, x, y, up):
    return Device("pmosHV", "sg13_hv_pmos", w, l, ng, x, y, up)


# vertical channels
SINK_OUT_X, SINK_MIRROR_X, DRAIN_FB_X, DRAIN_REF_X, GATE_X = 1.0, 1.8, 2.6, 3.4, 4.2
LEFT = 6.0
UNIT = 5.6
RIGHT = LEFT + 12 * UNIT
MIRROR_X, CASCODE_BIAS_X, COMMON_SOURCE_X, GND_X, VIN_X = (RIGHT + 1.0 + 0.8 * i for i in range(5))

# loads and sinks, two rows of twelve lv NMOS units; K sink, L load, d dummy
rows = [("dKKLKKkklkkd", 4.5, True), ("dkklkkKKLKKd", 28.3, False)]
tap("ptap1", LEFT, 0.5, RIGHT - LEFT, 0.78)
tap("ptap1", LEFT, 30.8, RIGHT - LEFT, 0.78)
DRAIN_FB_Y, DRAIN_REF_Y = 15.8, 16.6
for pattern, y, up in rows:
    tap_y = 0.9 if up else 31.2
    sink_out_y = 3.2 if up else 29.6
    sink_mirror_y = 2.4 if up else 30.4
    bars = {}
    for index, kind in enumerate(pattern):
        unit = lv_nmos(LEFT + index * UNIT, y, up)
        unit.strips_to([0, 2], tap_y, via=False)
        if kind == "d":
            unit.tie()
            continue
        side = "fb" if kind in "KL" else "ref"
        bar_y = unit.gate_bar()
        bars.setdefault(side, []).append(unit)
        if kind in "Ll":
            unit.strip_to(1, bar_y)
        else:
            unit.strip_to(1, sink_out_y if side == "fb" else sink_mirror_y)
    for side, units in bars.items():
        bar_y = units[0].at_gate(0.33)
        hbus(bar_y, units[0].gates[0], units[-1].gates[-1])
        x = (units[0].gates[0] + units[-1].gates[-1]) / 2 + (0 if up else 1.2)
        target = DRAIN_FB_Y if side == "fb" else DRAIN_REF_Y
        via2(x, bar_y)
        vbus(x, bar_y, target)
        via2(x, target)
    hbus(sink_out_y, SINK_OUT_X, RIGHT - 0.5)
    hbus(sink_mirror_y, SINK_MIRROR_X, RIGHT - 0.5)
    via2(SINK_OUT_X, sink_out_y)
    via2(SINK_MIRROR_X, sink_mirror_y)
hbus(DRAIN_FB_Y, DRAIN_FB_X, RIGHT - 0.5)
hbus(DRAIN_REF_Y, DRAIN_REF_X, RIGHT - 0.5)
via2(DRAIN_FB_X, DRAIN_FB_Y)
via2(DRAIN_REF_X, DRAIN_REF_Y)
label("drain_fb", RIGHT - 1.0, DRAIN_FB_Y)
label("drain_ref", RIGHT - 1.0, DRAIN_REF_Y)
label("sink_mirror", RIGHT - 1.0, 2.4)

# substrate ties onto the GND channel
for y in (0.89, 31.19):
    via1(GND_X, y)
    via2(GND_X, y)
    rect("Metal1", RIGHT - 1.0, y - 0.25, GND_X, y + 0.25)
vbus(GND_X, 0.89, 31.19)
label("GND", GND_X, 0.89, "Metal2", port=True)

# cascodes, the replica diode and its rppd foot
CASCODE_Y = 34.6
SINK_OUT_C, SINK_MIRROR_C, GATE_Y, MIRROR_Y = 33.0, 33.8, 49.8, 50.6
cascode_out = Device("nmosHV", "sg13_hv_nmos", 112, 1, 8, LEFT + 0.5, CASCODE_Y)
cascode_mirror = Device("nmosHV", "sg13_hv_nmos", 112, 1, 8, LEFT + 13.0, CASCODE_Y)
cascode_diode = Device("nmosHV", "sg13_hv_nmos", 8, 1, 1, LEFT + 25.5, CASCODE_Y)
cascode_out.strips_to(range(0, 9, 2), SINK_OUT_C)
cascode_mirror.strips_to(range(0, 9, 2), SINK_MIRROR_C)
cascode_out.strips_to(range(1, 9, 2), GATE_Y)
cascode_mirror.strips_to(range(1, 9, 2), MIRROR_Y)
cascode_bias_y = cascode_out.gate_bar()
cascode_mirror.gate_bar()
diode_y = cascode_diode.gate_bar()
cascode_diode.strip_to(1, diode_y)
hbus(diode_y, cascode_diode.gates[0], cascode_diode.strips[1])
cascode_diode.strip_to(1, cascode_bias_y)
hbus(cascode_bias_y, cascode_out.gates[0], CASCODE_BIAS_X)
via2(CASCODE_BIAS_X, cascode_bias_y)
label("cascode_bias", cascode_diode.gates[0] + 2.0, cascode_bias_y)
hbus(SINK_OUT_C, SINK_OUT_X, cascode_out.strips[-1])
hbus(SINK_MIRROR_C, SINK_MIRROR_X, cascode_mirror.strips[-1])
via2(SINK_OUT_X, SINK_OUT_C)
via2(SINK_MIRROR_X, SINK_MIRROR_C)
vbus(SINK_OUT_X, 3.2, SINK_OUT_C)
vbus(SINK_MIRROR_X, 2.4, SINK_MIRROR_C)
label("sink_out", cascode_out.strips[-1], SINK_OUT_C)
hbus(GATE_Y, GATE_X, cascode_out.strips[-1])
hbus(MIRROR_Y, cascode_mirror.strips[1], MIRROR_X)
via2(GATE_X, GATE_Y)
via2(MIRROR_X, MIRROR_Y)
rect("ThickGateOx", cascode_out.left - 0.6, CASCODE_Y - 0.8, cascode_diode.right + 0.6, cascode_bias_y + 0.6)

foot = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "30u", "b": "7", "ps": "0.18u"})
foot_place = db.DTrans(db.DTrans.R270, db.DVector(LEFT + 30.0, CASCODE_Y + 6.0))
top.insert(db.DCellInstArray(foot.cell_index(), foot_place))
pins = sorted((foot_place * box
               for box in (shape.dbox for shape in foot.shapes(layout.layer(8, 2)).each())),
              key=lambda box: box.center().y)
foot_gnd, foot_top = pins
foot_y = foot_top.center().y
via1(cascode_diode.strips[0], foot_y)
hbus(foot_y, cascode_diode.strips[0], foot_top.center().x)
via1(foot_top.center().x, foot_y)
rect("Metal1", foot_gnd.left, 31.2, foot_gnd.right, foot_gnd.top)
label("cascode_foot", foot_top.center().x, foot_y)

# input pair: F Mfb, R Mref, S Mss, d dummy, all lv PMOS units of 30/0.5 um
PAIR = "dFRSFRSSSRFSRFd"
PAIR_Y, PAIR_PITCH = 54.8, 2.8
PAIR_LEFT = LEFT + 12.0
COMMON_SOURCE_Y, PAIR_FB_Y, PAIR_REF_Y = 53.6, 52.8, 52.0
FB_Y, VREF_Y, SS_Y = 72.6, 73.4, 74.2
pair_gates = {"F": FB_Y, "R": VREF_Y, "S": SS_Y}
pair_units = []
for index, kind in enumerate(PAIR):
    unit = Device("pmos", "sg13_lv_pmos", 30, 0.5, 2, PAIR_LEFT + index * PAIR_PITCH, PAIR_Y)
    pair_units.append(unit)
    unit.strips_to([0, 2], COMMON_SOURCE_Y)
    if kind == "d":
        unit.tie()
        continue
    unit.strip_to(1, PAIR_FB_Y if kind == "F" else PAIR_REF_Y)
    unit.gate_strap()
    pad_y = unit.at_gate(0.63)
    rect("Metal1", unit.gates[0] - 0.16, unit.at_gate(0.185), unit.gates[1] + 0.16, pad_y + 0.155)
    x = (unit.gates[0] + unit.gates[1]) / 2
    via1(x, pad_y)
    via2(x, pad_y)
    vbus(x, pad_y, pair_gates[kind])
    via2(x, pair_gates[kind])
pair_left, pair_right = pair_units[0].left, pair_units[-1].right
WELL_TAP_Y = PAIR_Y + 16.1
rect("NWell", pair_left - 2.0, PAIR_Y - 0.5, pair_right + 0.7, WELL_TAP_Y + 1.7)
tap("ntap1", pair_left - 1.0, WELL_TAP_Y, pair_right - pair_left + 1.0, 1.0)
rect("Metal1", pair_left - 1.3, COMMON_SOURCE_Y, pair_left - 0.7, WELL_TAP_Y + 0.7)
hbus(COMMON_SOURCE_Y, pair_left - 1.0, COMMON_SOURCE_X)
via1(pair_left - 1.0, COMMON_SOURCE_Y)
hbus(PAIR_FB_Y, DRAIN_FB_X, pair_right)
hbus(PAIR_REF_Y, DRAIN_REF_X, pair_right)
via2(DRAIN_FB_X, PAIR_FB_Y)
via2(DRAIN_REF_X, PAIR_REF_Y)
vbus(DRAIN_FB_X, DRAIN_FB_Y, PAIR_FB_Y)
vbus(DRAIN_REF_X, DRAIN_REF_Y, PAIR_REF_Y)
via2(COMMON_SOURCE_X, COMMON_SOURCE_Y)
for net, y in (("fb", FB_Y), ("VREF", VREF_Y), ("ss", SS_Y)):
    hbus(y, pair_left, pair_right)
    label(net, pair_left, y, port=True)
label("common_source", COMMON_SOURCE_X, COMMON_SOURCE_Y)

# VIN well: bias row facing down, output mirror in two rows facing each other
TAIL_Y = 81.0
VIN_TAP_Y = 83.0
BIAS_CS_Y, BIAS_CB_Y = 81.6, 82.3
tail = hv_pmos(28, 2, 7, LEFT + 10.0, TAIL_Y, False)
bias = hv_pmos(4, 2, 1, LEFT + 28.0, TAIL_Y, False)
cascode_source = hv_pmos(4, 2, 1, LEFT + 31.5, TAIL_Y, False)
disable = hv_pmos(1, 0.5, 1, LEFT + 1.0, TAIL_Y, False)
ibias_y = tail.gate_bar()
bias.gate_bar()
cascode_source.gate_bar()
jumper_x = disable.right + 1.0
hbus(ibias_y, jumper_x, cascode_source.gates[0])
bias.strip_to(1, ibias_y)
disable.strip_to(1, BIAS_CS_Y)
hbus(BIAS_CS_Y, disable.strips[1], jumper_x)
via2(jumper_x, BIAS_CS_Y)
vbus(jumper_x, ibias_y, BIAS_CS_Y)
via2(jumper_x, ibias_y)
disable.gate_strap()
EN_Y = ibias_y - 0.8
rect("Metal1", disable.gates[0] - 0.145, EN_Y, disable.gates[0] + 0.145, disable.at_gate(0.185))
via1(disable.gates[0], EN_Y)
hbus(EN_Y, disable.gates[0], disable.gates[0] + 3.0)
label("en_on", disable.gates[0] + 3.0, EN_Y, port=True)
label("ibias_amp", bias.gates[0], ibias_y, port=True)
tail.strips_to(range(0, 8, 2), VIN_TAP_Y + 0.5, via=False)
for device in (bias, cascode_source, disable):
    device.strip_to(0, VIN_TAP_Y + 0.5, via=False)
tail.strips_to(range(1, 8, 2), BIAS_CS_Y)
cascode_source.strip_to(1, BIAS_CB_Y)
hbus(BIAS_CS_Y, tail.strips[1], COMMON_SOURCE_X)
hbus(BIAS_CB_Y, cascode_source.strips[1], CASCODE_BIAS_X)
via2(COMMON_SOURCE_X, BIAS_CS_Y)
via2(CASCODE_BIAS_X, BIAS_CB_Y)
vbus(COMMON_SOURCE_X, COMMON_SOURCE_Y, BIAS_CS_Y)
vbus(CASCODE_BIAS_X, cascode_bias_y, BIAS_CB_Y)

# A Mmirror, B Msource_out, d dummy; hv PMOS units of 20/2 um
MIRROR_ROWS = [("dABBAABBAd", 86.4, True), ("dBAABBAABd", 107.8, False)]
MIRROR_UNIT = 5.9
OUT_GATE_Y = {True: 85.2, False: 108.6}
VIN_TAPS = {True: VIN_TAP_Y, False: 109.4}
tap("ntap1", LEFT, VIN_TAP_Y, 10 * MIRROR_UNIT, 1.0)
tap("ntap1", LEFT, VIN_TAPS[False], 10 * MIRROR_UNIT, 1.0)
for pattern, y, up in MIRROR_ROWS:
    vin_y = VIN_TAPS[up] + 0.5
    units = []
    for index, kind in enumerate(pattern):
        unit = hv_pmos(20, 2, 2, LEFT + index * MIRROR_UNIT, y, up)
        unit.strips_to([0, 2], vin_y, via=False)
        if kind == "d":
            unit.tie()
            continue
        mirror_bar = unit.gate_bar()
        units.append(unit)
        unit.strip_to(1, mirror_bar if kind == "A" else OUT_GATE_Y[up])
    hbus(mirror_bar, units[0].gates[0], MIRROR_X)
    hbus(OUT_GATE_Y[up], GATE_X, units[-1].strips[1])
    via2(GATE_X, OUT_GATE_Y[up])
    via2(MIRROR_X, mirror_bar)
vbus(GATE_X, GATE_Y, OUT_GATE_Y[False])
vbus(MIRROR_X, MIRROR_Y, mirror_bar)
label("gate", GATE_X, GATE_Y, "Metal3", port=True)
label("mirror", MIRROR_X, mirror_bar)

for y in (VIN_TAP_Y + 0.5, VIN_TAPS[False] + 0.5):
    rect("Metal1", LEFT + 10 * MIRROR_UNIT - 1.0, y - 0.3, VIN_X, y + 0.3)
    via1(VIN_X, y)
    via2(VIN_X, y)
vbus(VIN_X, VIN_TAP_Y + 0.5, VIN_TAPS[False] + 0.5)
label("VIN", VIN_X, VIN_TAPS[False] + 0.5, "Metal2", port=True)

well = (LEFT - 1.0, TAIL_Y - 4.8, LEFT + 10 * MIRROR_UNIT + 1.0, VIN_TAPS[False] + 2.0)
rect("NWell", *well)
rect("ThickGateOx", *well)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/weitrak_amplifier.gds")
