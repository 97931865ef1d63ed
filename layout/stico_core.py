# Stico core layout

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [
    os.path.join(KIT, "libs.tech/klayout/python"),
    os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"),
]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

STDCELL_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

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

    def label(self, metal, x1, y1, x2, y2, text):
        self.rect(metal, x1, y1, x2, y2)
        self.rect(metal + ".pin", x1, y1, x2, y2)
        self.cell.shapes(self.layer(metal + ".text")).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))

    def pcell(self, name, x, y, turn=pya.DTrans.R0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(self.pcells[key].cell_index(), pya.DTrans(turn, x, y)))

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))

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


def load_stdcells(layout, names):
    library = pya.Layout()
    library.read(STDCELL_GDS)
    cells = {}
    for name in names:
        cell = layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        cells[name] = cell
    return cells


# set the DAC floorplan (um)
WIDTH = 164.0
PITCH = 21.0
COLUMN0 = 5.5
RAIL = 2.5
RES_N_Y = 30.5          # mirrored N rhigh, contacts on top
MNR_Y = 35.0
MNRC_Y = 69.0
CN_Y = 78.7
ROW_Y = 82.0            # standard-cell row
CP_Y = 88.3
MPRC_Y = 90.5
MPR_Y = 100.0
RES_P_Y = 113.3         # P rhigh, contacts at the bottom
HEIGHT = 146.5
SWITCH_X = (151.0, 154.0)   # dump, sum
SUM_X = 157.0
DUMP_X = 158.0
STUB = 2.5


def column_x(index):
    return COLUMN0 + index * PITCH


def draw_dac(layout):
    dac = Sheet(layout, "stico_dac")

    # order columns: dummy, O1, O2, reference, O3, O4, dummy
    # Dummies have every terminal on their rail, so that LVS drops them.
    columns = range(7)
    dummy = (0, 6)
    reference = 3

    # draw supply rails and spines
    for metal in ("Metal1", "Metal2"):
        dac.rect(metal, 0, 0, WIDTH, RAIL)
        dac.rect(metal, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for i in range(int(WIDTH) - 1):
        x = 0.75 + i
        dac.via("Via1", x, 1.25, below=None, above=None)
        dac.via("Via1", x, HEIGHT - 1.25, below=None, above=None)
    dac.rect("Metal2", 0.5, 0, 2.5, 142.7)
    dac.rect("Metal2", 161.0, 95.0, 163.0, HEIGHT)

    # ring the N resistors and the NMOS with one shared side
    dac.tap_bar(3.0, 0.75, 160.0, 1.75)
    dac.tap_bar(3.0, 32.5, 160.0, 33.5)
    dac.tap_bar(3.0, 80.5, 160.0, 81.5)
    dac.rect("Metal1", 3.0, 80.5, 160.0, ROW_Y)
    dac.rect("pSD", 3.0, 81.5, 160.0, ROW_Y)
    for y1, y2 in ((1.75, 32.5), (33.5, 80.5)):
        dac.tap_bar(3.0, y1, 4.0, y2)
        dac.tap_bar(159.0, y1, 160.0, y2)

    # draw the n-well and its taps around the PMOS
    dac.rect("NWell", 2.5, 86.0, 160.5, 109.5)
    dac.rect("NWell", 5.3, ROW_Y + 1.75, 26.0, 86.5)
    dac.ring(3.0, 86.28, 160.0, 109.0, well_tap=True)
    dac.rect("Metal1", 3.0, ROW_Y + 3.78, 160.0, 87.28)
    dac.rect("Metal1", 159.0, 95.0, 163.0, 105.0)
    for j in range(19):
        for x in (161.5, 162.5):
            dac.via("Via1", x, 95.5 + j * 0.5, below=None, above=None)

    # ring the P resistors
    dac.ring(3.0, 110.5, 160.0, 142.7)
    dac.rect("Metal1", 0.5, 120.0, 4.0, 135.0)
    for j in range(29):
        for x in (1.0, 2.0):
            dac.via("Via1", x, 120.5 + j * 0.5, below=None, above=None)

    for c in columns:
        x = column_x(c)
        is_dummy = c in dummy

        # join P resistor: left end to MPR source, right end to VDD
        dac.pcell("rhigh", x - 0.1, RES_P_Y, w="0.5u", l="26u", b=27)
        left = (x + 0.15, RES_P_Y - 0.28)
        right = (x + 18.51, RES_P_Y - 0.42)
        if is_dummy:
            dac.rect("Metal1", left[0] - 0.23, 110.6, left[0] + 0.23, left[1] + 0.1)
            dac.rect("Metal1", right[0] - 0.23, 110.6, right[0] + 0.23, right[1] + 0.1)
        else:
            dac.via("Via1", *left, below=None)
            dac.via("Via1", *right, below=None)
            dac.vwire("Metal2", right[0], 108.5, right[1], 0.3)
            dac.via("Via1", right[0], 108.5)
            dac.vwire("Metal2", left[0], MPR_Y + 5.5, left[1], 0.3)
            dac.rect("Metal1", x - 0.05, MPR_Y + 5.2, x + 0.3, MPR_Y + 5.8)
            dac.via("Via1", left[0], MPR_Y + 5.5, below=None)

        # draw MPR 6u/18u, gate contacted along its top
        dac.pcell("pmos", x, MPR_Y, w="6u", l="18u", ng=1)
        dac.rect("GatPoly", x + 3.0, MPR_Y + 6.17, x + 16.0, MPR_Y + 6.62)
        dac.cuts(x + 3.07, MPR_Y + 6.3, x + 15.93, MPR_Y + 6.46)
        dac.rect("Metal1", x + 3.0, MPR_Y + 6.25, x + 16.0, MPR_Y + 6.51)

        # draw MPRC 16u/1u ng=2 under the drain end of MPR
        xc = x + 15.62
        dac.pcell("pmos", xc, MPRC_Y, w="16u", l="1u", ng=2)
        dac.rect("GatPoly", xc + 0.34, MPRC_Y - 0.62, xc + 2.72, MPRC_Y - 0.17)
        dac.cuts(xc + 0.41, MPRC_Y - 0.48, xc + 2.65, MPRC_Y - 0.32)
        dac.rect("Metal1", xc + 0.34, MPRC_Y - 0.7, xc + 2.72, MPRC_Y - 0.25)
        dac.rect("Metal1", xc + 0.07, 99.0, x + 18.61, 99.4)
        dac.rect("Metal1", xc + 0.07, MPRC_Y + 8.0, xc + 0.23, 99.4)
        dac.rect("Metal1", x + 18.45, MPRC_Y + 8.0, x + 18.61, MPR_Y)

        if is_dummy:
            dac.rect("Metal1", x - 0.1, MPR_Y - 0.2, x + 0.3, 108.5)
            dac.rect("Metal1", x + 18.4, MPRC_Y - 0.8, x + 18.8, 108.5)
            dac.rect("Metal1", x + 8.0, MPR_Y + 6.25, x + 9.0, 108.5)
            dac.rect("Metal1", xc - 0.1, MPRC_Y - 0.8, x + 18.8, MPR_Y)
        else:
            # drop MPR gate to the gate line, MPRC drain to cp or the diode
            dac.via("Via1", x + 8.0, MPR_Y + 6.38, below=None)
            dac.vwire("Metal2", x + 8.0, MPRC_Y - 0.47, MPR_Y + 6.38, 0.3)
            dac.via("Via1", x + 8.0, MPRC_Y - 0.47, below=None)
            drain = xc + 1.53
            dac.rect("Metal1", drain - 0.15, MPRC_Y + 3.8, drain + 0.15, MPRC_Y + 4.2)
            dac.via("Via1", drain, MPRC_Y + 4.0, below=None)
            if c == reference:
                dac.vwire("Metal2", drain, MPRC_Y - 0.47, MPRC_Y + 4.0, 0.3)
                dac.via("Via1", drain, MPRC_Y - 0.47, below=None)
            else:
                dac.vwire("Metal2", drain, CP_Y, MPRC_Y + 4.0, 0.3)
                dac.via("Via2", drain, CP_Y)

        # join N resistor: left end to MNR source, right end to VSS
        dac.pcell("rhigh", x - 0.1, RES_N_Y, pya.DTrans.M0, w="0.5u", l="26u", b=19)
        left = (x + 0.15, RES_N_Y + 0.28)
        right = (x + 13.07, RES_N_Y + 0.38)
        dac.rect("Metal1", right[0] - 0.23, right[1] - 0.1, right[0] + 0.23, 33.0)
        if is_dummy:
            dac.rect("Metal1", left[0] - 0.23, left[1] - 0.1, left[0] + 0.23, 33.0)
        else:
            dac.via("Via1", *left, below=None)
            dac.vwire("Metal2", left[0], left[1], MNR_Y + 0.04, 0.3)
            dac.rect("Metal1", x - 0.05, MNR_Y - 0.15, x + 0.35, MNR_Y + 0.23)
            dac.via("Via1", left[0], MNR_Y + 0.04, below=None)

        # draw MNR 4u/32u upright, gate contacted on its left side
        dac.pcell("nmos", x + 4.0, MNR_Y, pya.DTrans.R90, w="4u", l="32u", ng=1)
        dac.rect("GatPoly", x - 0.75, MNR_Y + 26.0, x - 0.1, MNR_Y + 31.5)
        dac.cuts(x - 0.6, MNR_Y + 26.1, x - 0.44, MNR_Y + 31.4)
        dac.rect("Metal1", x - 0.7, MNR_Y + 26.0, x - 0.34, MNR_Y + 31.5)

        # draw MNRC 16u/4u ng=2 above it
        dac.pcell("nmos", x, MNRC_Y, w="16u", l="4u", ng=2)
        dac.rect("GatPoly", x + 0.34, MNRC_Y + 8.17, x + 8.72, MNRC_Y + 8.62)
        dac.cuts(x + 0.41, MNRC_Y + 8.32, x + 8.65, MNRC_Y + 8.48)
        dac.rect("Metal1", x + 0.34, MNRC_Y + 8.25, x + 8.72, MNRC_Y + 8.7)
        dac.rect("Metal1", x, MNR_Y + 32.45, x + 8.99, MNR_Y + 32.85)
        dac.rect("Metal1", x + 0.07, MNR_Y + 32.45, x + 0.23, MNRC_Y)
        dac.rect("Metal1", x + 8.83, MNR_Y + 32.45, x + 8.99, MNRC_Y)

        if is_dummy:
            dac.rect("Metal1", x - 0.8, 33.0, x + 4.1, MNR_Y + 32.9)
            dac.rect("Metal1", x - 0.1, MNR_Y + 32.0, x + 9.1, MNRC_Y + 8.8)
        else:
            dac.via("Via1", x - 0.52, MNR_Y + 31.2, below=None)
            dac.vwire("Metal2", x - 0.52, MNR_Y + 31.2, MNRC_Y + 8.47, 0.3)
            dac.via("Via1", x - 0.52, MNRC_Y + 8.47, below=None)
            drain = x + 4.53
            dac.rect("Metal1", drain - 0.15, MNRC_Y + 3.8, drain + 0.15, MNRC_Y + 4.2)
            dac.via("Via1", drain, MNRC_Y + 4.0, below=None)
            if c == reference:
                dac.vwire("Metal2", drain, MNRC_Y + 4.0, MNRC_Y + 8.47, 0.3)
                dac.via("Via1", drain, MNRC_Y + 8.47, below=None)
            else:
                dac.vwire("Metal2", drain, MNRC_Y + 4.0, CN_Y, 0.3)
                dac.via("Via2", drain, CN_Y)

    # run gate lines IDACP and IDACN across the five units
    dac.rect("Metal1", column_x(1) + 7.8, MPRC_Y - 0.7, column_x(5) + 18.4, MPRC_Y - 0.25)
    dac.rect("Metal1", column_x(1) - 0.8, MNRC_Y + 8.25, column_x(5) + 8.72, MNRC_Y + 8.7)

    # place steering switches next to the SUM edge
    draw_switches(dac)

    # bus cascode outputs cp and cn to the switch sources
    dac.hwire("Metal3", column_x(1) + 17.15 - 0.2, SWITCH_X[1] + 0.35, CP_Y, 0.4)
    dac.hwire("Metal3", column_x(1) + 4.53 - 0.2, SWITCH_X[1] + 0.35, CN_Y, 0.4)

    # place switch drivers at the far end from SUM
    draw_drivers(dac)

    # bring ports out on stubs
    idacp_x = column_x(3) + 19.85
    dac.stack(idacp_x, MPRC_Y - 0.47)
    dac.vwire("Metal3", idacp_x, MPRC_Y - 0.47, HEIGHT + STUB, 1.0)
    dac.label("Metal3", idacp_x - 0.5, HEIGHT, idacp_x + 0.5, HEIGHT + STUB, "IDACP")
    idacn_x = column_x(3) + 16.5
    dac.stack(idacn_x, MNRC_Y + 8.47)
    dac.vwire("Metal3", idacn_x, -STUB, MNRC_Y + 8.47, 1.0)
    dac.label("Metal3", idacn_x - 0.5, -STUB, idacn_x + 0.5, 0, "IDACN")
    dac.label("Metal2", 0, 0, WIDTH, RAIL, "VSS")
    dac.label("Metal2", 0, HEIGHT - RAIL, WIDTH, HEIGHT, "VDD")
    return dac.cell


def draw_switches(dac):
    # draw XSPD/XSPS 0.6u/0.13u and XSND/XSNS 0.3u/0.13u
    p_top = 91.2
    n_bottom = 74.0
    for index, x in enumerate(SWITCH_X):
        # mirror PMOS: gate contact below, drain up
        dac.pcell("pmos", x, p_top, pya.DTrans.M0, w="0.6u", l="0.13u", ng=1)
        dac.rect("GatPoly", x + 0.34, p_top - 1.0, x + 0.47, p_top - 0.6)
        dac.rect("GatPoly", x + 0.34, p_top - 1.3, x + 1.43, p_top - 1.0)
        dac.cuts(x + 1.2, p_top - 1.23, x + 1.36, p_top - 1.07)
        dac.rect("Metal1", x + 1.08, p_top - 1.5, x + 1.48, p_top - 0.9)
        dac.rect("Metal1", x + 0.0, CP_Y - 0.2, x + 0.3, p_top - 0.3)
        dac.stack(x + 0.15, CP_Y)
        gate_p = (x + 1.28, p_top - 1.2)
        dac.via("Via1", *gate_p, below=None)

        # keep NMOS upright: gate contact above, drain down
        dac.pcell("nmos", x, n_bottom, w="0.3u", l="0.13u", ng=1)
        dac.rect("GatPoly", x + 0.34, n_bottom + 0.48, x + 0.47, n_bottom + 1.0)
        dac.rect("GatPoly", x + 0.34, n_bottom + 0.7, x + 1.43, n_bottom + 1.0)
        dac.cuts(x + 1.2, n_bottom + 0.77, x + 1.36, n_bottom + 0.93)
        dac.rect("Metal1", x + 1.08, n_bottom + 0.6, x + 1.48, n_bottom + 1.2)
        dac.rect("Metal1", x + 0.0, n_bottom, x + 0.3, CN_Y + 0.2)
        dac.stack(x + 0.15, CN_Y)
        gate_n = (x + 1.28, n_bottom + 0.85)
        dac.via("Via1", *gate_n, below=None)

        track_p = TRACKS["to_dump_p" if index == 0 else "to_sum_p"]
        track_n = TRACKS["to_dump_n" if index == 0 else "to_sum_n"]
        dac.vwire("Metal2", gate_p[0], track_p, gate_p[1], 0.3)
        dac.via("Via2", gate_p[0], track_p)
        dac.vwire("Metal2", gate_n[0], gate_n[1], track_n, 0.3)
        dac.via("Via2", gate_n[0], track_n)

    # join VDUMP drains on Metal2, then up to its pin
    x = SWITCH_X[0] + 0.66
    dac.rect("Metal1", x - 0.15, p_top - 0.3, x + 0.15, 92.7)
    dac.via("Via1", x, 92.5)
    dac.hwire("Metal2", x, DUMP_X + 0.15, 92.5, 0.3)
    dac.rect("Metal1", x - 0.15, 72.2, x + 0.15, n_bottom + 0.3)
    dac.via("Via1", x, 72.4)
    dac.hwire("Metal2", x, DUMP_X + 0.15, 72.4, 0.3)
    dac.vwire("Metal2", DUMP_X, 72.25, 92.65, 0.3)
    dac.via("Via2", DUMP_X, 92.5)
    dac.vwire("Metal3", DUMP_X, 92.5, HEIGHT + STUB, 1.0)
    dac.label("Metal3", DUMP_X - 0.5, HEIGHT, DUMP_X + 0.5, HEIGHT + STUB, "VDUMP")

    # join SUM drains on Metal3, out through the right edge
    x = SWITCH_X[1] + 0.66
    dac.rect("Metal1", x - 0.15, p_top - 0.3, x + 0.15, 93.7)
    dac.stack(x, 93.5)
    dac.hwire("Metal3", x, SUM_X + 0.2, 93.5, 0.4)
    dac.rect("Metal1", x - 0.15, 71.2, x + 0.15, n_bottom + 0.3)
    dac.stack(x, 71.4)
    dac.hwire("Metal3", x, SUM_X + 0.2, 71.4, 0.4)
    dac.vwire("Metal3", SUM_X, 71.2, 93.7, 0.4)
    dac.hwire("Metal3", SUM_X - 0.2, WIDTH, 83.0, 1.0)
    dac.label("Metal3", WIDTH - 1.0, 82.5, WIDTH, 83.5, "SUM")


# set Metal3 tracks of the driver nets between the arrays
TRACKS = {
    "to_dump_n": 79.7, "to_sum_n": 80.3,
    "D": 80.9, "RST_N": 81.5, "D_B": 82.1,
    "src_off": 82.7, "src_on": 83.3, "snk_off": 83.9, "snk_on": 84.5,
    "to_sum_p": 85.1, "to_dump_p": 85.7,
}
INPUT_X = {"D": 4.0, "RST_N": 2.5, "D_B": 1.0}

# list pin centres of the kit cells (cell origin)
# The nor2 output is tapped low, under its B pin, because both share one x.
PINS = {
    "sg13g2_inv_1": {"A": (0.465, 1.685), "Y": (0.97, 2.9)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.9)},
    "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.45, 1.685), "Y": (1.02, 0.9)},
}
WIDTHS = {"sg13g2_inv_1": 1.44, "sg13g2_nand2_1": 1.92, "sg13g2_nor2_1": 1.92}

DRIVERS = [
    ("sg13g2_nand2_1", {"Y": "src_off", "A": "D_B", "B": "RST_N"}),
    ("sg13g2_inv_1", {"Y": "src_on", "A": "src_off"}),
    ("sg13g2_nor2_1", {"Y": "to_sum_p", "A": "src_on", "B": "to_dump_p"}),
    ("sg13g2_nor2_1", {"Y": "to_dump_p", "A": "src_off", "B": "to_sum_p"}),
    ("sg13g2_nand2_1", {"Y": "snk_off", "A": "D", "B": "RST_N"}),
    ("sg13g2_inv_1", {"Y": "snk_on", "A": "snk_off"}),
    ("sg13g2_nand2_1", {"Y": "to_sum_n", "A": "snk_off", "B": "to_dump_n"}),
    ("sg13g2_nand2_1", {"Y": "to_dump_n", "A": "snk_on", "B": "to_sum_n"}),
]


def draw_drivers(dac):
    cells = load_stdcells(dac.layout, sorted(WIDTHS))
    reach = {}

    # place the row and drop each pin to its net's track
    # Cells stand 0.5 um apart so that neighbouring pin drops keep Metal2 spacing.
    x = 6.0
    for kind, nets in DRIVERS:
        dac.place(cells[kind], x, ROW_Y)
        for pin, net in nets.items():
            px, py = PINS[kind][pin]
            px += x
            py += ROW_Y
            track = TRACKS[net]
            dac.via("Via1", px, py, below=None, above=None)
            bottom, top = min(py, track) - 0.15, max(py, track) + 0.15
            if top - bottom < 0.8:
                bottom, top = (bottom, bottom + 0.8) if track > py else (top - 0.8, top)
            dac.vwire("Metal2", px, bottom, top, 0.2)
            dac.via("Via2", px, track, below=None, above=None)
            low, high = reach.get(net, (px, px))
            reach[net] = (min(low, px), max(high, px))
        x += WIDTHS[kind] + 0.5

    # bring inputs up the left edge from their stubs
    for net, px in INPUT_X.items():
        low, high = reach[net]
        reach[net] = (px, high)
        dac.vwire("Metal3", px, -STUB, TRACKS[net] + 0.15, 0.6)
        dac.label("Metal3", px - 0.5, -STUB, px + 0.5, 0, net)

    # run switch nets on to the switch gates
    for net in ("to_dump_p", "to_dump_n"):
        reach[net] = (reach[net][0], SWITCH_X[0] + 1.28)
    for net in ("to_sum_p", "to_sum_n"):
        reach[net] = (reach[net][0], SWITCH_X[1] + 1.28)

    for net, (low, high) in reach.items():
        dac.hwire("Metal3", low - 0.15, high + 0.15, TRACKS[net], 0.3)


def draw_core(layout, dac):
    # place the DAC on the left
    core = layout.create_cell("stico_core")
    core.insert(pya.DCellInstArray(dac.cell_index(), pya.DTrans(0, 0)))
    return core


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    dac = draw_dac(layout)
    draw_core(layout, dac)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/stico_core.gds")
