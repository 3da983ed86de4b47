import os
import sys

kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("weitrak_zero")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cut, below, above, x, y):
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if below == "Metal1":
        rect(below, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    else:
        rect(below, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    rect(above, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def via1(x, y):
    via("Via1", "Metal1", "Metal2", x, y)


def via2(x, y):
    via("Via2", "Metal2", "Metal3", x, y)


def stack(x, y, low="Metal1", high="Metal5"):
    steps = [("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"),
             ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")]
    names = [step[1] for step in steps] + ["Metal5"]
    for cut, below, above in steps[names.index(low):names.index(high)]:
        via(cut, below, above, x, y)


def top_vias(x1, y1, x2, y2):
    """TopVia1 array from Metal5 to TopMetal1 inside the box."""
    x = x1
    while x + 0.42 <= x2:
        y = y1
        while y + 0.42 <= y2:
            rect("TopVia1", x, y, x + 0.42, y + 0.42)
            y += 0.84
        x += 0.84


def hbus(y, x1, x2, metal="Metal2"):
    rect(metal, x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)


def vbus(x, y1, y2, metal="Metal2"):
    rect(metal, x - 0.15, y1 - 0.15, x + 0.15, y2 + 0.15)


def label(net, x, y, metal="Metal2", port=False):
    if port:
        top.shapes(layout.layer(*PIN[metal])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(*TEXT[metal])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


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
        pitch = l + 0.38
        self.l = l
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]

    def at_gate(self, offset):
        return self.gate_edge + self.dir * offset

    def gate_bar(self):
        """Gates strapped in poly and brought onto a Metal2 bar; returns its y."""
        rect("GatPoly", self.gates[0] - self.l / 2, self.at_gate(0.10),
             self.gates[-1] + self.l / 2, self.at_gate(0.46))
        y = self.at_gate(0.33)
        for x in self.gates:
            rect("Cont", x - 0.08, self.at_gate(0.22), x + 0.08, self.at_gate(0.38))
            rect("Metal1", x - 0.16, self.at_gate(0.185), x + 0.16, self.at_gate(0.475))
            via1(x, y)
        hbus(y, self.gates[0], self.gates[-1])
        return y

    def strip_to(self, index, y, via=True):
        x = self.strips[index]
        edge = self.sd_edge if (y - self.sd_edge) * self.dir < 0 else self.gate_edge
        rect("Metal1", x - 0.08, edge, x + 0.08, y)
        if via:
            via1(x, y)


# substrate ties and the sense mirror
place("ptap1", {"w": "80u", "l": "0.78u"}, 0.0, 0.0)
TAP_Y = 0.39
sense_diode = Device("nmosHV", "sg13_hv_nmos", 20, 1, 2, 4.0, 3.0)
sink = Device("nmosHV", "sg13_hv_nmos", 20, 1, 2, 10.0, 3.0)
for device in (sense_diode, sink):
    device.strip_to(0, TAP_Y, via=False)
    device.strip_to(2, TAP_Y, via=False)
rect("ThickGateOx", 3.0, 2.2, 14.0, 14.2)
SENSE_Y = sense_diode.gate_bar()
sink.gate_bar()
sense_diode.strip_to(1, SENSE_Y)
hbus(SENSE_Y, 3.03, sink.gates[-1])
SINK_DRAIN_Y = 15.0
sink.strip_to(1, SINK_DRAIN_Y)

# VIN well: Msense, the chain diode and Mz face down onto their gate bars
msense = Device("pmosHV", "sg13_hv_pmos", 4, 0.5, 1, 2.0, 31.0, up=False)
chain = Device("pmosHV", "sg13_hv_pmos", 20, 2, 2, 8.0, 31.0, up=False)
mzero = Device("pmosHV", "sg13_hv_pmos", 7, 5, 1, 16.0, 31.0, up=False)
rect("ThickGateOx", 1.0, 19.6, 23.0, 31.62)
place("ntap1", {"w": "24u", "l": "1u"}, 1.0, 32.0)
VIN_Y = 32.5
for device, strips in ((msense, [0]), (chain, [0, 2]), (mzero, [0])):
    for index in strips:
        device.strip_to(index, VIN_Y, via=False)

GATE_Y = msense.gate_bar()
CHAIN_Y = chain.gate_bar()
ZERO_GATE_Y = mzero.gate_bar()
chain.strip_to(1, CHAIN_Y)

# sense: Msense drain down to the mirror
msense.strip_to(1, 18.0)
via2(3.03, 18.0)
vbus(3.03, SENSE_Y, 18.0, "Metal3")
via2(3.03, SENSE_Y)
label("sense", 8.0, SENSE_Y)

# chain_gate: the sink's drain and Rb's far end
vbus(sink.strips[1], SINK_DRAIN_Y, CHAIN_Y)

# Rb over the VIN well: rhigh from zero_gate, rppd on to chain_gate, terminals at the bottom
RB_Y = 36.0
place("rhigh", {"w": "0.5u", "l": "116u", "b": "3", "ps": "0.18u"}, 1.0, RB_Y)
place("rppd", {"w": "0.5u", "l": "129.5u", "b": "47", "ps": "0.18u"}, 5.0, RB_Y)
TERMINAL_Y = RB_Y - 0.3
rect("Metal1", 3.06, TERMINAL_Y - 0.13, 5.48, TERMINAL_Y + 0.13)
label("bias_middle", 4.2, TERMINAL_Y, "Metal1")
CHAIN_X = 37.21
via1(CHAIN_X, TERMINAL_Y)
vbus(CHAIN_X, CHAIN_Y, TERMINAL_Y)
hbus(CHAIN_Y, chain.gates[0], CHAIN_X)
label("chain_gate", 30.0, CHAIN_Y)

# zero_gate: Mz's gate, the rhigh end and, further up, Cf's top plate
ZERO_GATE_X = 1.25
via1(ZERO_GATE_X, TERMINAL_Y)
vbus(ZERO_GATE_X, ZERO_GATE_Y, TERMINAL_Y)
hbus(ZERO_GATE_Y, ZERO_GATE_X, mzero.gates[0])
label("zero_gate", 12.0, ZERO_GATE_Y)

# VIN: well taps, Rf's upper end and the port
VIN_X = 44.0
hbus(VIN_Y, 24.0, VIN_X, "Metal1")
via1(VIN_X, VIN_Y)
RF_X, RF_Y = 45.0, 4.5
RF_VIN_X, RF_ZERO_X, RF_TERMINAL_Y = RF_X + 0.5, RF_X + 27.64, RF_Y - 0.28
WELL_TAP_Y = 56.5
place("ntap1", {"w": "28u", "l": "1u"}, VIN_X - 0.5, WELL_TAP_Y - 0.5)
via1(VIN_X, WELL_TAP_Y)
vbus(VIN_X, RF_TERMINAL_Y, WELL_TAP_Y)
hbus(RF_TERMINAL_Y, VIN_X, RF_VIN_X)
via1(RF_VIN_X, RF_TERMINAL_Y)
label("VIN", 12.0, VIN_Y, "Metal1", port=True)

# Rf over the well, from VIN to zero
place("rppd", {"w": "1u", "l": "47u", "b": "23", "ps": "0.18u"}, RF_X, RF_Y)
label("GND", 40.0, TAP_Y, "Metal1", port=True)

# Cc: sixteen units, bottom plates (zero) strapped to their neighbours under one TopMetal1
# sheet (gate). Straps, not one Metal5 sheet: over a single Metal5 region this large Magic
# loses the well under it and reads 0.5 pF from zero to ground.
UNIT, PITCH = 64.5, 67.0
ARRAY_X, ARRAY_Y = 84.0, 1.0
for column in range(4):
    for row in range(4):
        x, y = ARRAY_X + column * PITCH, ARRAY_Y + row * PITCH
        place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x, y)
        if column < 3:
            rect("Metal5", x + UNIT, y + 30.0, x + PITCH, y + 34.0)
        if row < 3:
            rect("Metal5", x + 30.0, y + UNIT, x + 34.0, y + PITCH)
array_right = ARRAY_X + 3 * PITCH + UNIT
array_top = ARRAY_Y + 3 * PITCH + UNIT
rect("TopMetal1", ARRAY_X, ARRAY_Y, array_right, array_top)

# zero: Mz's drain east on Metal3 to Rf and down onto the Metal5 sheet
ZERO_Y = 22.5
mzero.strip_to(1, ZERO_Y)
via2(mzero.strips[1], ZERO_Y)
hbus(ZERO_Y, mzero.strips[1], ARRAY_X - 2.0, "Metal3")
stack(ARRAY_X - 2.0, ZERO_Y, "Metal3", "Metal5")
rect("Metal5", ARRAY_X - 2.5, ZERO_Y - 2.0, ARRAY_X, ZERO_Y + 2.0)
via1(RF_ZERO_X, RF_TERMINAL_Y)
via2(RF_ZERO_X, RF_TERMINAL_Y)
vbus(RF_ZERO_X, RF_TERMINAL_Y, ZERO_Y, "Metal3")
label("zero", 60.0, ZERO_Y, "Metal3")

# gate: Msense's gate east on Metal3, up to a Metal5 island under the TopMetal1 sheet
GATE_ISLAND_X = 76.0
via2(msense.gates[0], GATE_Y)
hbus(GATE_Y, msense.gates[0], GATE_ISLAND_X, "Metal3")
stack(GATE_ISLAND_X, GATE_Y, "Metal3", "Metal5")
rect("Metal5", GATE_ISLAND_X - 2.0, GATE_Y - 3.0, GATE_ISLAND_X + 2.0, GATE_Y + 3.0)
rect("TopMetal1", GATE_ISLAND_X - 2.0, GATE_Y - 3.0, ARRAY_X, GATE_Y + 3.0)
top_vias(GATE_ISLAND_X - 1.4, GATE_Y + 0.6, GATE_ISLAND_X + 1.6, GATE_Y + 2.5)
label("gate", 40.0, GATE_Y, "Metal3", port=True)

# Cf above Rb: top plate zero_gate, bottom plate on the gate through a tab under the Cc sheet
CF_SIDE = 63.0
CF_X, CF_Y = 4.0, 174.0
place("cmim", {"w": f"{CF_SIDE}u", "l": f"{CF_SIDE}u"}, CF_X, CF_Y)
TAB_Y = CF_Y + 30.0
rect("Metal5", CF_X + CF_SIDE, TAB_Y - 3.0, 76.0, TAB_Y + 3.0)
rect("TopMetal1", 71.0, TAB_Y - 3.0, ARRAY_X, TAB_Y + 3.0)
top_vias(71.9, TAB_Y - 2.4, 75.4, TAB_Y + 2.4)

ISLAND_Y = CF_Y + 10.0
vbus(ZERO_GATE_X, TERMINAL_Y, ISLAND_Y, "Metal3")
via2(ZERO_GATE_X, TERMINAL_Y)
stack(ZERO_GATE_X, ISLAND_Y, "Metal3", "Metal5")
rect("Metal5", -1.5, ISLAND_Y - 2.0, 2.6, ISLAND_Y + 6.0)
rect("TopMetal1", -1.5, ISLAND_Y + 1.0, CF_X, ISLAND_Y + 6.0)
top_vias(-0.9, ISLAND_Y + 1.5, 1.9, ISLAND_Y + 5.5)

# one VIN well under everything but the sense mirror, so that the plates, Rb, Rf and
# the routes of zero, gate and zero_gate load VIN instead of the substrate
rect("NWell", -2.5, 19.0, array_right + 2.0, array_top + 3.0)
rect("NWell", VIN_X - 1.0, 2.5, array_right + 2.0, 19.0)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/weitrak_zero.gds")
