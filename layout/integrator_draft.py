# Stico integrator layout

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path.insert(0, os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.insert(0, os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LIBRARY = "SG13_dev"
STDCELL_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cell frame
WIDTH = 182.0
VSS_RAIL = (1.5, 4.0)
VDD_RAIL = (62.0, 64.5)
AXIS = 130.0


def layer_index(layout, name):
    return layout.layer(*LAYERS[name])


def draw_box(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer_index(cell.layout(), name)).insert(box)


def draw_wire(cell, name, x1, y1, x2, y2, width):
    half = width / 2
    draw_box(cell, name, min(x1, x2) - half, min(y1, y2) - half,
             max(x1, x2) + half, max(y1, y2) + half)


def add_pin(cell, name, text, x1, y1, x2, y2):
    draw_box(cell, name, x1, y1, x2, y2)
    draw_box(cell, name + ".pin", x1, y1, x2, y2)
    label = db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    cell.shapes(layer_index(cell.layout(), name + ".pin")).insert(label)


def place_pcell(cell, name, x, y, **params):
    pcell = cell.layout().create_cell(name, LIBRARY, params)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))
    return pcell


def place_cell(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def draw_via(cell, x, y, bottom, top, columns=1, rows=1):
    params = dict(b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    if top == "TopMetal1":
        params.update(vt1_columns=columns, vt1_rows=rows)
    place_pcell(cell, "via_stack", x, y, **params)

    # pad the inner metals so that a lone landing meets minimum area
    for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        half = max(0.2, 0.21 * columns)
        draw_box(cell, name, x - half, y - max(0.2, 0.21 * rows), x + half, y + max(0.2, 0.21 * rows))


def merged_boxes(pcell, name):
    layout = pcell.layout()
    region = db.Region(pcell.begin_shapes_rec(layer_index(layout, name))).merged()
    return sorted((poly.bbox().to_dtype(layout.dbu) for poly in region.each()), key=lambda b: b.left)


class Transistor:
    """A kit MOS PCell with its source/drain strips and gate fingers in cell coordinates."""

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        self.cell = cell
        pcell = place_pcell(cell, kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        shift = db.DVector(x, y)
        self.strips = [b.moved(shift) for b in merged_boxes(pcell, "Metal1")]
        self.gates = [b.moved(shift) for b in merged_boxes(pcell, "GatPoly")]
        self.bottom = min(b.bottom for b in self.strips)
        self.top = max(b.top for b in self.strips)
        self.gate_y = None

    def x(self, index):
        return self.strips[index].center().x

    def left(self):
        return self.gates[0].left

    def right(self):
        return self.gates[-1].right

    def connect_gates(self, side):
        # draw a poly bar past the gate ends, one contact per finger and Metal1 over it
        if side == "top":
            y1 = max(g.top for g in self.gates)
            y2 = y1 + 0.36
        else:
            y2 = min(g.bottom for g in self.gates)
            y1 = y2 - 0.36
        self.gate_y = (y1 + y2) / 2
        draw_box(self.cell, "GatPoly", self.left(), y1, self.right(), y2)
        for gate in self.gates:
            cx = gate.center().x
            draw_box(self.cell, "Cont", cx - 0.08, self.gate_y - 0.08, cx + 0.08, self.gate_y + 0.08)
        draw_box(self.cell, "Metal1", self.left(), self.gate_y - 0.13, self.right(), self.gate_y + 0.13)
        return self.gate_y

    def extend(self, indices, y):
        for index in indices:
            strip = self.strips[index]
            draw_box(self.cell, "Metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))

    def strap(self, indices, side, distance=0.4):
        # join strips with a Metal1 bar on the side away from the gates
        if side == "top":
            y = self.top + distance + 0.15
        else:
            y = self.bottom - distance - 0.15
        self.extend(indices, y)
        x1 = min(self.strips[i].left for i in indices)
        x2 = max(self.strips[i].right for i in indices)
        draw_box(self.cell, "Metal1", min(x1, self.x(indices[0]) - 0.15), y - 0.15,
                 max(x2, self.x(indices[-1]) + 0.15), y + 0.15)
        return y

    def tie_to_gate(self, index):
        # tie the strip to the gate bar on Metal1 for a diode
        strip = self.strips[index]
        self.extend([index], self.gate_y)
        x1 = min(strip.left, self.left())
        x2 = max(strip.right, self.right())
        draw_box(self.cell, "Metal1", x1, self.gate_y - 0.13, x2, self.gate_y + 0.13)

    def via_strips(self, indices, y):
        for index in indices:
            draw_via(self.cell, self.x(index), y, "Metal1", "Metal2")


def draw_integrator(layout):
    cell = layout.create_cell("stico_integrator")
    c = AXIS

    # draw the supply rails over their substrate and well taps
    for name in ("Metal1", "Metal2"):
        draw_box(cell, name, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
        draw_box(cell, name, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    place_pcell(cell, "ptap1", 0.5, 2.36, w=f"{WIDTH - 1}u", l="0.78u")
    place_pcell(cell, "ntap1", 0.5, 62.75, w=f"{WIDTH - 1}u", l="1u")
    x = 4.0
    while x < WIDTH - 2:
        draw_via(cell, x, sum(VSS_RAIL) / 2, "Metal1", "Metal2", 4, 4)
        draw_via(cell, x, sum(VDD_RAIL) / 2, "Metal1", "Metal2", 4, 4)
        x += 8.0

    # place C_INT as a 2x2 array, XC1 and XC2 on one diagonal, XC3 and XC4 on the other
    pitch = 25.76 + 2.4
    for i, j in [(0, 0), (1, 1), (1, 0), (0, 1)]:
        place_pcell(cell, "cmim", 7.6 + i * pitch, 6.6 + j * pitch, w="25.76u", l="25.76u")
    draw_box(cell, "Metal5", 7.0, 6.0, 7.6 + pitch + 26.36, 6.6 + pitch + 26.36)
    # Cover the whole array with one TopMetal1 sheet. A cross of bars in the gaps
    # leaves TopMetal1 edges facing the MIM corners closer than MIM.e allows.
    draw_box(cell, "TopMetal1", 6.9, 5.9, 7.6 + pitch + 26.46, 6.6 + pitch + 26.46)
    sum_y = 6.6 + 25.76 + 1.2

    # take SUM out of the gap centre to the left edge on Metal3
    draw_via(cell, 3.5, sum_y, "Metal5", "TopMetal1", 2, 2)
    draw_via(cell, 3.5, sum_y, "Metal3", "Metal5", 2, 2)
    draw_box(cell, "TopMetal1", 2.45, sum_y - 1.0, 8.5, sum_y + 1.0)
    draw_wire(cell, "Metal3", 0.5, sum_y, 78.0, sum_y, 1.0)
    add_pin(cell, "Metal3", "SUM", 0.0, sum_y - 0.5, 1.0, sum_y + 0.5)

    # take VINT off the bottom plates on the right
    draw_box(cell, "Metal5", 61.0, 9.2, 65.0, 10.8)
    draw_via(cell, 64.0, 10.0, "Metal3", "Metal5", 2, 2)

    # place the reset inverters on the VSS rail and feed their VDD
    stdcells = db.Layout()
    stdcells.read(STDCELL_GDS)
    inverter = layout.create_cell("sg13g2_inv_1")
    inverter.copy_tree(stdcells.cell("sg13g2_inv_1"))
    place_cell(cell, inverter, 66.0, 4.0)
    place_cell(cell, inverter, 67.44, 4.0)
    draw_box(cell, "Metal1", 67.0, 5.52, 67.8, 5.85)
    draw_box(cell, "Metal1", 64.7, 7.56, 66.2, 8.0)
    draw_via(cell, 65.0, 7.78, "Metal1", "Metal2")
    draw_wire(cell, "Metal2", 65.0, 7.78, 65.0, 63.0, 0.5)

    # place the reset switch beside C_INT, its PMOS in the inverter well
    draw_box(cell, "NWell", 68.8, 5.75, 74.6, 8.17)
    m20 = Transistor(cell, "pmos", 72.0, 6.5, 0.5, 0.5)
    m20.connect_gates("bottom")
    m19 = Transistor(cell, "nmos", 72.0, 9.5, 0.5, 0.5)
    m19.connect_gates("top")
    for index in (0, 1):
        draw_box(cell, "Metal1", m20.strips[index].left, m20.top, m20.strips[index].right, m19.bottom)
    draw_wire(cell, "Metal1", 64.0, 8.6, m20.x(0), 8.6, 0.3)
    draw_via(cell, 64.0, 8.6, "Metal1", "Metal3")
    draw_wire(cell, "Metal1", m20.x(1), 9.0, 78.0, 9.0, 0.3)
    draw_via(cell, 78.0, 9.0, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", 78.0, 9.0, 78.0, sum_y, 0.5)

    # drive the switch gates with rst and rst_b
    draw_via(cell, 66.97, 7.0, "Metal1", "Metal2")
    draw_wire(cell, "Metal2", 66.97, 7.0, 66.97, m19.gate_y, 0.4)
    draw_wire(cell, "Metal2", 66.97, m19.gate_y, m19.x(0) + 0.44, m19.gate_y, 0.4)
    draw_via(cell, m19.x(0) + 0.44, m19.gate_y, "Metal1", "Metal2")
    draw_via(cell, 68.41, m20.gate_y, "Metal1", "Metal2")
    draw_wire(cell, "Metal2", 68.41, m20.gate_y, m20.x(0) + 0.44, m20.gate_y, 0.4)
    draw_via(cell, m20.x(0) + 0.44, m20.gate_y, "Metal1", "Metal2")

    # bring RST_N and VINT down to their pins
    draw_via(cell, 66.47, 5.685, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", 66.47, 0.5, 66.47, 5.685, 1.0)
    add_pin(cell, "Metal3", "RST_N", 65.97, 0.0, 66.97, 1.0)
    draw_wire(cell, "Metal3", 64.0, 0.5, 64.0, 10.0, 1.0)
    add_pin(cell, "Metal3", "VINT", 63.5, 0.0, 64.5, 1.0)

    # place the fold sinks with their sources in the VSS rail
    m17 = Transistor(cell, "nmos", c - 1 - 47.9, 5.6, 20, 2, 20)  # 20 unit sinks, 1600 nA
    m18 = Transistor(cell, "nmos", c + 1, 5.6, 20, 2, 20)
    for device in (m17, m18):
        device.connect_gates("top")
        device.extend(range(0, 21, 2), VSS_RAIL[1] - 0.1)
        device.via_strips(range(1, 21, 2), 6.1)
    draw_wire(cell, "Metal1", m17.right(), m17.gate_y, m18.left(), m18.gate_y, 0.26)
    draw_wire(cell, "Metal2", m17.x(1), 6.1, c - 1.7, 6.1, 0.4)
    draw_wire(cell, "Metal2", c + 1.7, 6.1, m18.x(19), 6.1, 0.4)

    # place the NMOS cascodes above the sinks
    m15 = Transistor(cell, "nmos", c - 1 - 9.82, 9.2, 16, 2, 4)  # 16u/2u for gain at the fast corner
    m16 = Transistor(cell, "nmos", c + 1, 9.2, 16, 2, 4)
    for device in (m15, m16):
        device.connect_gates("top")
        fold_y = device.strap([0, 2, 4], "bottom")
        device.via_strips([1, 3], 11.2)
    draw_wire(cell, "Metal1", c - 13.6, m15.gate_y, m16.right(), m16.gate_y, 0.26)
    draw_wire(cell, "Metal2", c - 2.3, 11.2, m15.x(3), 11.2, 0.4)
    draw_wire(cell, "Metal2", m15.x(1), 11.2, m15.x(3), 11.2, 0.4)
    draw_wire(cell, "Metal2", m16.x(1), 11.2, c + 17.0, 11.2, 0.4)
    draw_wire(cell, "Metal2", c + 1.7, 11.2, m16.x(1), 11.2, 0.4)
    for side in (-1, 1):
        draw_via(cell, c + 2 * side, fold_y, "Metal1", "Metal2")
        draw_wire(cell, "Metal2", c + 2 * side, fold_y, c + 2 * side, 6.1, 0.4)

    # place the bias NMOS and tie their sources down to VSS
    m7 = Transistor(cell, "nmos", c - 28.0, 11.5, 1, 2)
    m3 = Transistor(cell, "nmos", c - 19.0, 11.5, 1, 2)
    m5 = Transistor(cell, "nmos", c - 23.5, 9.2, 0.25, 10)  # weak diode for the sink headroom
    for device in (m7, m3, m5):
        device.connect_gates("top")
        source_y = device.bottom - 0.55
        device.extend([0], source_y)
        draw_via(cell, device.x(0), source_y, "Metal1", "Metal3")
        draw_wire(cell, "Metal3", device.x(0), source_y, device.x(0), sum(VSS_RAIL) / 2, 0.5)
        draw_via(cell, device.x(0), sum(VSS_RAIL) / 2, "Metal2", "Metal3")
    m3.tie_to_gate(1)
    m5.tie_to_gate(1)
    draw_wire(cell, "Metal1", m7.right(), m7.gate_y, m3.left(), m3.gate_y, 0.26)

    # place the input pair as ABBA halves in a well at the tail
    draw_box(cell, "NWell", c - 8.3, 16.8, c + 8.3, 24.6)
    quad = [Transistor(cell, "pmos", c + offset, 18.5, 4, 1) for offset in (-5.16, -2.28, 0.60, 3.48)]  # 8u/1u each
    a1, b1, b2, a2 = quad
    for device in (a1, a2):
        device.connect_gates("top")
    for device in (b1, b2):
        device.connect_gates("bottom")
    draw_wire(cell, "Metal1", c - 9.5, a1.gate_y, a2.right(), a1.gate_y, 0.26)
    draw_wire(cell, "Metal1", c - 6.2, b1.gate_y, b2.right(), b1.gate_y, 0.26)
    tail_y, foldl_y, foldr_y = 19.3, 20.5, 21.7
    for device, source, drain in ((a1, 0, 1), (b1, 0, 1), (b2, 1, 0), (a2, 1, 0)):
        device.via_strips([source], tail_y)
        device.via_strips([drain], foldl_y if device in (a1, a2) else foldr_y)
    place_pcell(cell, "ntap1", c + 6.0, 18.5, w="1u", l="4u")
    draw_via(cell, c + 6.5, tail_y, "Metal1", "Metal2")
    draw_wire(cell, "Metal2", a1.x(0), tail_y, c + 13.0, tail_y, 0.4)
    draw_wire(cell, "Metal2", c - 7.0, foldl_y, a2.x(0), foldl_y, 0.4)
    draw_wire(cell, "Metal2", b1.x(1), foldr_y, c + 7.0, foldr_y, 0.4)

    # connect VSUM and SUM to the pair gates
    draw_via(cell, c - 9.5, a1.gate_y, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", c - 9.5, 0.5, c - 9.5, a1.gate_y, 0.5)
    draw_wire(cell, "Metal3", c - 9.5, 0.5, c - 9.5, 5.0, 1.0)
    add_pin(cell, "Metal3", "VSUM", c - 10.0, 0.0, c - 9.0, 1.0)
    draw_via(cell, c - 6.2, b1.gate_y, "Metal1", "Metal2")
    draw_via(cell, 78.0, b1.gate_y, "Metal2", "Metal3")
    draw_wire(cell, "Metal2", 78.0, b1.gate_y, c - 6.2, b1.gate_y, 0.4)

    # join the fold nodes to the pair drains
    draw_via(cell, c - 7.0, 6.1, "Metal2", "Metal3")
    draw_via(cell, c - 7.0, foldl_y, "Metal2", "Metal3")
    draw_wire(cell, "Metal3", c - 7.0, 6.1, c - 7.0, foldl_y, 0.5)
    draw_via(cell, c + 7.0, 6.1, "Metal2", "Metal3")
    draw_via(cell, c + 7.0, foldr_y, "Metal2", "Metal3")
    draw_wire(cell, "Metal3", c + 7.0, 6.1, c + 7.0, foldr_y, 0.5)

    # draw the well of the PMOS under the VDD rail
    draw_box(cell, "NWell", c - 35.5, 48.5, c + 12.0, 64.0)

    # place the PMOS cascodes
    m13 = Transistor(cell, "pmos", c - 4.06, 50.0, 8, 1, 2)
    m14 = Transistor(cell, "pmos", c + 1, 50.0, 8, 1, 2)
    for device in (m13, m14):
        device.connect_gates("bottom")
        cascode_y = device.strap([0, 2], "top")
        device.via_strips([1], 52.0)
    draw_wire(cell, "Metal1", m13.left(), m13.gate_y, m14.right(), m14.gate_y, 0.26)
    draw_wire(cell, "Metal2", c - 2.3, 52.0, m13.x(1), 52.0, 0.4)
    draw_wire(cell, "Metal2", m14.x(1), 52.0, c + 1.7, 52.0, 0.4)

    # place the wide-swing mirror under the VDD rail
    m11 = Transistor(cell, "pmos", c - 10.82, 58.0, 8, 2, 4)
    m12 = Transistor(cell, "pmos", c + 1, 58.0, 8, 2, 4)
    for device in (m11, m12):
        device.connect_gates("bottom")
        device.extend([0, 2, 4], VDD_RAIL[0] + 0.1)
        device.via_strips([1, 3], 59.0)
    draw_wire(cell, "Metal1", m11.left(), m11.gate_y, m12.right(), m12.gate_y, 0.26)
    draw_wire(cell, "Metal2", m11.x(1), 59.0, c - 3.3, 59.0, 0.4)
    draw_wire(cell, "Metal2", c + 3.3, 59.0, m12.x(3), 59.0, 0.4)

    # route srcl, srcr, mirror and INT_OUT between the rows
    for side in (-1, 1):
        draw_via(cell, c + 3.5 * side, cascode_y, "Metal1", "Metal3")
        draw_via(cell, c + 3.5 * side, 59.0, "Metal2", "Metal3")
        draw_wire(cell, "Metal3", c + 3.5 * side, cascode_y, c + 3.5 * side, 59.0, 0.5)
    draw_via(cell, c - 2.0, 11.2, "Metal2", "Metal3")
    draw_via(cell, c - 2.0, 52.0, "Metal2", "Metal3")
    draw_via(cell, c - 2.0, m11.gate_y, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", c - 2.0, 11.2, c - 2.0, m11.gate_y, 0.5)
    draw_via(cell, c + 2.0, 11.2, "Metal2", "Metal3")
    draw_via(cell, c + 2.0, 52.0, "Metal2", "Metal3")
    draw_wire(cell, "Metal3", c + 2.0, 11.2, c + 2.0, 52.0, 0.5)

    # place the tail source above the pair, in a column of the VDD well
    draw_box(cell, "NWell", c - 20.5, 26.5, c + 20.5, 48.6)
    m8 = Transistor(cell, "pmos", c - 19.19, 28.5, 16, 2, 16)  # 16 units, 1280 nA
    m8.connect_gates("bottom")
    tail_source_y = m8.strap(range(0, 17, 2), "top")
    place_pcell(cell, "ntap1", c - 19.19, 31.0, w="38.38u", l="1u")
    draw_box(cell, "Metal1", m8.x(0) - 0.15, tail_source_y - 0.15, m8.x(16) + 0.15, 31.5)
    m8.via_strips(range(1, 17, 2), 29.0)
    draw_wire(cell, "Metal2", m8.x(1), 29.0, m8.x(15), 29.0, 0.4)
    draw_via(cell, c + 13.0, tail_y, "Metal2", "Metal3")
    draw_via(cell, c + 13.0, 29.0, "Metal2", "Metal3")
    draw_wire(cell, "Metal3", c + 13.0, tail_y, c + 13.0, 29.0, 0.5)
    draw_via(cell, c + 18.5, 31.0, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", c + 18.5, 31.0, c + 18.5, sum(VDD_RAIL) / 2, 0.5)
    draw_via(cell, c + 18.5, sum(VDD_RAIL) / 2, "Metal2", "Metal3")

    # place the bias PMOS under the VDD rail
    m6 = Transistor(cell, "pmos", c - 34.0, 59.7, 0.3, 8)  # weak diode for the mirror headroom
    m1 = Transistor(cell, "pmos", c - 24.0, 59.0, 1, 2)
    m2 = Transistor(cell, "pmos", c - 20.0, 59.0, 1, 2)
    m4 = Transistor(cell, "pmos", c - 16.0, 59.0, 1, 2)
    for device in (m6, m1, m2, m4):
        device.connect_gates("bottom")
        device.extend([0], VDD_RAIL[0] + 0.1)
    m6.tie_to_gate(1)
    m1.tie_to_gate(1)
    draw_wire(cell, "Metal1", m1.left(), m1.gate_y, m4.right(), m4.gate_y, 0.26)

    # route IINTA to the PMOS gates and its pin
    draw_via(cell, m1.x(1), m1.gate_y, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", m1.x(1), 0.5, m1.x(1), m1.gate_y, 0.5)
    draw_wire(cell, "Metal3", m1.x(1), 0.5, m1.x(1), 5.0, 1.0)
    add_pin(cell, "Metal3", "IINTA", m1.x(1) - 0.5, 0.0, m1.x(1) + 0.5, 1.0)
    draw_wire(cell, "Metal1", m1.x(1), m8.gate_y, m8.left(), m8.gate_y, 0.26)
    draw_via(cell, m1.x(1), m8.gate_y, "Metal1", "Metal3")

    # route vbn from M2 to the sinks
    vbn_x = m2.x(1)
    for y in (m17.gate_y, m3.gate_y, 59.5):
        draw_via(cell, vbn_x, y, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", vbn_x, m17.gate_y, vbn_x, 59.5, 0.5)

    # route vcn from M4 to M5 and the NMOS cascodes
    vcn_x = m4.x(1)
    for y in (m5.gate_y, m15.gate_y, 59.5):
        draw_via(cell, vcn_x, y, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", vcn_x, m5.gate_y, vcn_x, 59.5, 0.5)

    # route vcp from M6 to M7 and the PMOS cascodes
    vcp_x = m6.x(1)
    draw_via(cell, vcp_x, m7.top - 0.5, "Metal1", "Metal3")
    draw_via(cell, vcp_x, m6.top - 0.15, "Metal1", "Metal3")
    draw_wire(cell, "Metal3", vcp_x, m7.top - 0.5, vcp_x, m6.top - 0.15, 0.5)
    draw_via(cell, vcp_x, m13.gate_y, "Metal2", "Metal3")
    draw_wire(cell, "Metal2", vcp_x, m13.gate_y, c - 3.6, m13.gate_y, 0.4)
    draw_via(cell, c - 3.6, m13.gate_y, "Metal1", "Metal2")

    # bring INT_OUT down to its pin
    draw_via(cell, c + 17.0, 11.2, "Metal2", "Metal3")
    draw_wire(cell, "Metal3", c + 17.0, 0.5, c + 17.0, 11.2, 0.5)
    draw_wire(cell, "Metal3", c + 17.0, 0.5, c + 17.0, 5.0, 1.0)
    add_pin(cell, "Metal3", "INT_OUT", c + 16.5, 0.0, c + 17.5, 1.0)

    # place CL beside C_INT, top plate on INT_OUT
    place_pcell(cell, "cmim", 81.0, 22.0, w="18.3u", l="18.3u")
    draw_box(cell, "TopMetal1", 98.0, 29.0, 103.05, 31.0)
    draw_via(cell, 102.0, 30.0, "Metal5", "TopMetal1", 2, 2)
    draw_via(cell, 102.0, 30.0, "Metal3", "Metal5", 2, 2)
    draw_wire(cell, "Metal3", 102.0, 30.0, 102.0, 44.0, 0.5)
    draw_via(cell, 102.0, 44.0, "Metal2", "Metal3")
    draw_wire(cell, "Metal2", 102.0, 44.0, c + 2.0, 44.0, 0.4)
    draw_via(cell, c + 2.0, 44.0, "Metal2", "Metal3")
    draw_box(cell, "Metal5", 88.0, 18.8, 90.5, 21.6)
    draw_via(cell, 89.25, 19.5, "Metal3", "Metal5", 2, 2)
    draw_wire(cell, "Metal3", 89.25, sum(VSS_RAIL) / 2, 89.25, 19.5, 0.6)
    draw_via(cell, 89.25, sum(VSS_RAIL) / 2, "Metal2", "Metal3", 2, 2)

    # close a substrate ring around the NMOS with the VSS rail tap
    ring_left, ring_right, ring_top = 79.4, c + 49.5, 14.6
    for x in (ring_left, ring_right):
        place_pcell(cell, "ptap1", x, VSS_RAIL[1], w="0.78u", l=f"{ring_top - VSS_RAIL[1]:.2f}u")
        draw_box(cell, "Metal1", x + 0.14, VSS_RAIL[1] - 0.1, x + 0.64, ring_top + 0.5)
    place_pcell(cell, "ptap1", ring_left, ring_top, w=f"{ring_right + 0.78 - ring_left:.2f}u", l="0.78u")

    # label the supply pins
    add_pin(cell, "Metal2", "VSS", 0.0, VSS_RAIL[0], 4.0, VSS_RAIL[1])
    add_pin(cell, "Metal2", "VDD", 0.0, VDD_RAIL[0], 4.0, VDD_RAIL[1])
    return cell


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/stico_integrator.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_integrator(layout)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"wrote {top.name} to {output}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
