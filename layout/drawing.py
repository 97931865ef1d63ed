# Stico layout primitives

import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [
    os.path.join(KIT, "libs.tech/klayout/python"),
    os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"),
]

import pya

# The kit's PCell library writes each preprocessed PCell module to a fixed
# name in the temporary folder, loads it and deletes it. Two scripts drawing
# at once (two layout faults built side by side) then delete each other's
# files and one stops. Each script loads the library in a folder of its own.
_shared_tmp = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="stico-pcells-")
try:
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _shared_tmp

STDCELL_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
    "PolyRes": (128, 0), "RES": (24, 0), "HeatRes": (52, 0), "EXTBlock": (111, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

CUT = 0.16
CUT_PITCH = 0.36
VIA = 0.19
PAD = 0.4


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def wire(self, layer, x1, y1, x2, y2, width):
        # run past both end points by half the width, as a square-ended path
        half = width / 2
        self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def cuts(self, x1, y1, x2, y2):
        # fill a box with contacts, centred, on the contact pitch
        columns = max(1, int((x2 - x1 - CUT) / CUT_PITCH + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - CUT) / CUT_PITCH + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * CUT_PITCH + CUT) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * CUT_PITCH + CUT) / 2
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * CUT_PITCH
                y = y0 + j * CUT_PITCH
                self.rect("Cont", x, y, x + CUT, y + CUT)

    def via(self, cut, x, y, below=PAD, above=PAD):
        lower, upper = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[cut]
        self.rect(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if below:
            self.rect(lower, x - below / 2, y - below / 2, x + below / 2, y + below / 2)
        if above:
            self.rect(upper, x - above / 2, y - above / 2, x + above / 2, y + above / 2)

    def stack(self, x, y):
        self.via("Via1", x, y)
        self.via("Via2", x, y)

    def via_stack(self, x, y, bottom, top, columns=1, rows=1):
        params = dict(b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        if top == "TopMetal1":
            params.update(vt1_columns=columns, vt1_rows=rows)
        self.pcell("via_stack", x, y, **params)

        # pad the inner metals so that a lone landing meets minimum area
        half_x = max(0.2, 0.21 * columns)
        half_y = max(0.2, 0.21 * rows)
        for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            self.rect(name, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, metal, x1, y1, x2, y2, text):
        self.rect(metal, x1, y1, x2, y2)
        self.rect(metal + ".pin", x1, y1, x2, y2)
        text = pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(self.layer(metal + ".pin")).insert(text)

    def pcell(self, name, x, y, turn=pya.DTrans.R0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(self.pcells[key].cell_index(), pya.DTrans(turn, x, y)))
        return self.pcells[key]

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))

    def boxes(self, child, layer, x, y):
        # list the merged shapes of a placed child, left to right, in this cell
        region = pya.Region(child.begin_shapes_rec(self.layer(layer))).merged()
        shift = pya.DVector(x, y)
        boxes = [polygon.bbox().to_dtype(self.layout.dbu).moved(shift) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)

    def pins(self, child, x, y):
        # map a placed child's port labels to their centres in this cell
        centres = {}
        for metal in ("Metal2", "Metal3"):
            for shape in child.shapes(self.layer(metal + ".pin")).each():
                if shape.is_text():
                    text = shape.dtext
                    centres[text.string] = (text.x + x, text.y + y)
        return centres

    def tap_bar(self, x1, y1, x2, y2, well_tap=False):
        self.rect("Activ", x1, y1, x2, y2)
        if not well_tap:
            self.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.cuts(x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15)
        self.rect("Metal1", x1, y1, x2, y2)

    def ring(self, x1, y1, x2, y2, width=1.0, well_tap=False):
        self.tap_bar(x1, y1, x2, y1 + width, well_tap)
        self.tap_bar(x1, y2 - width, x2, y2, well_tap)
        self.tap_bar(x1, y1 + width, x1 + width, y2 - width, well_tap)
        self.tap_bar(x2 - width, y1 + width, x2, y2 - width, well_tap)


class Transistor:
    """A kit MOS PCell with its source/drain strips and gate fingers in cell coordinates."""

    def __init__(self, sheet, kind, x, y, w, l, ng=1):
        self.sheet = sheet
        pcell = sheet.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        self.strips = sheet.boxes(pcell, "Metal1", x, y)
        self.gates = sheet.boxes(pcell, "GatPoly", x, y)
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
        self.sheet.rect("GatPoly", self.left(), y1, self.right(), y2)
        for gate in self.gates:
            cx = gate.center().x
            self.sheet.rect("Cont", cx - 0.08, self.gate_y - 0.08, cx + 0.08, self.gate_y + 0.08)
        self.sheet.rect("Metal1", self.left(), self.gate_y - 0.13, self.right(), self.gate_y + 0.13)
        return self.gate_y

    def extend(self, indices, y):
        for index in indices:
            strip = self.strips[index]
            self.sheet.rect("Metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))

    def strap(self, indices, side, distance=0.4):
        # join strips with a Metal1 bar on the side away from the gates
        if side == "top":
            y = self.top + distance + 0.15
        else:
            y = self.bottom - distance - 0.15
        self.extend(indices, y)
        x1 = min(self.strips[i].left for i in indices)
        x2 = max(self.strips[i].right for i in indices)
        self.sheet.rect("Metal1", min(x1, self.x(indices[0]) - 0.15), y - 0.15,
                        max(x2, self.x(indices[-1]) + 0.15), y + 0.15)
        return y

    def tie_to_gate(self, index):
        # tie the strip to the gate bar on Metal1 for a diode
        strip = self.strips[index]
        self.extend([index], self.gate_y)
        x1 = min(strip.left, self.left())
        x2 = max(strip.right, self.right())
        self.sheet.rect("Metal1", x1, self.gate_y - 0.13, x2, self.gate_y + 0.13)

    def via_strips(self, indices, y):
        for index in indices:
            self.sheet.via_stack(self.x(index), y, "Metal1", "Metal2")


def load_stdcells(layout, names):
    library = pya.Layout()
    library.read(STDCELL_GDS)
    cells = {}
    for name in names:
        cell = layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        cells[name] = cell
    return cells


def write(layout, cell, path):
    """Write the layout and report the top cell's size."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    size = cell.dbbox()
    print(f"wrote {path}: {cell.name} {size.width():.2f} x {size.height():.2f} um")
