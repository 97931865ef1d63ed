# Stico comparator layout

import sys

from drawing import Sheet, load_stdcells, pya, write


# set the floorplan (um)
AXIS = 12.5             # mirror axis of the StrongARM
LEFT_EDGE = 0.5
SA_Y = 8.9              # inner bottom of the NMOS ring
P_Y = SA_Y + 7.8        # outer bottom of the well ring
INNER = 0.9             # inner ends of the halves, from the axis
GATE_PAD = 0.4          # gate contact, inward of the inner end
X_COLUMN = 2.05         # x_int and x_th risers, from the axis
P_COLUMN = 2.65         # p_int and p_th risers
RING_HALF = 4.1         # outer half width of both rings
RING = 0.6

# set the Metal3 tracks between the cell row and the StrongARM
# The inputs run level over a VSS shield, and CLK and both inputs reach 10 um
# or more each side of the axis, with the clock buffer beyond. The extraction
# couples shapes several microns apart, and a CLK track that ended on one side
# only moved the trip point by 0.3 mV, a third of the smallest bench step.
TRACKS = {"dec": 4.6, "dec_b": 5.15, "s": 5.7, "x": 6.25, "CLK": 6.8, "shield": 7.35, "VINT": 7.9, "VTH": 7.9}
INPUT_REACH = 10.0      # VTH past the x risers, from the axis
BUFFER_X = AXIS + 12.47
RIGHT_TRACKS = {"clk_dly": 5.15, "RST_N": 5.7, "D": 6.25, "D_B": 6.8, "clk_rc": 7.9}

# set the tau_D parts: rhigh along the band, cmim above its far end
RES_X = AXIS + 144.2    # origin of the turned rhigh; its body runs 130 um to the left
RES_Y = 9.45
CAP_X = AXIS + 135.14
CAP_Y = 12.0
RIGHT_EDGE = AXIS + 146.4

# list pin centres of the kit cells (cell origin)
# The nor2 output is tapped low, under its B pin, because both share one x.
PINS = {
    "sg13g2_inv_1": {"A": (0.465, 1.685), "Y": (0.97, 2.9)},
    "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.45, 1.685), "Y": (1.02, 0.9)},
    "sg13g2_buf_1": {"A": (0.4825, 2.095), "X": (1.4475, 2.5)},
    "sg13g2_dlygate4sd3_1": {"A": (0.6, 1.745), "X": (3.8375, 2.62)},
    "sg13g2_dfrbp_1": {"D": (0.4275, 1.48), "RESET_B": (2.4475, 1.7375), "CLK": (6.72, 1.68),
                       "Q_N": (11.5325, 1.255), "Q": (13.3525, 2.625)},
}


class Flat:
    """A single-finger kit MOS turned so that its gate runs along x, mirrored to one side of the axis."""

    def __init__(self, sheet, kind, side, y, w, l, inner=INNER):
        self.sheet = sheet
        self.side = side
        self.w = w
        self.l = l
        self.y = y
        self.inner = inner
        self.height = 0.68 + l
        turn = pya.DTrans.R90 if side < 0 else pya.DTrans.M45
        sheet.pcell(kind, AXIS + side * inner, y, turn, w=f"{w}u", l=f"{l}u", ng=1)
        self.bottom_y = y + 0.15
        self.top_y = y + self.height - 0.15
        self.gate_y = y + 0.34 + l / 2

    def dx(self, distance):
        return AXIS + self.side * distance

    def outer(self):
        return self.inner + self.w

    def contact_gate(self, offset=GATE_PAD):
        # bridge the gate to a poly pad inward of the active, with a contact and Metal1 over it
        sheet = self.sheet
        half = max(0.18, self.l / 2)
        sheet.rect("GatPoly", self.dx(self.inner), self.gate_y - self.l / 2,
                   self.dx(self.inner - offset), self.gate_y + self.l / 2)
        x = self.dx(self.inner - offset)
        sheet.rect("GatPoly", x - 0.18, self.gate_y - half, x + 0.18, self.gate_y + half)
        sheet.rect("Cont", x - 0.08, self.gate_y - 0.08, x + 0.08, self.gate_y + 0.08)
        sheet.rect("Metal1", x - 0.15, self.gate_y - 0.15, x + 0.15, self.gate_y + 0.15)
        return x

    def strip(self, which, distance):
        # run a source/drain strip out on Metal1 to a distance from the axis
        y = self.bottom_y if which == "bottom" else self.top_y
        self.sheet.rect("Metal1", self.dx(self.inner + 0.1), y - 0.08, self.dx(distance), y + 0.08)
        return y


def draw_strongarm(sheet):
    c = AXIS
    y0 = SA_Y
    p_y = P_Y
    inputs = {-1: "VINT", 1: "VTH"}

    # ring the NMOS on the substrate and the PMOS in their well
    sheet.ring(c - RING_HALF, y0 - RING, c + RING_HALF, y0 + 4.95, RING)
    sheet.rect("NWell", c - RING_HALF - 0.24, p_y - 0.24, c + RING_HALF + 0.24, p_y + 5.54)
    sheet.ring(c - RING_HALF, p_y, c + RING_HALF, p_y + 5.3, RING, well_tap=True)

    # place the tail switch across the axis, gate contacted at both ends
    sheet.pcell("nmos", c + 0.5, y0 + 0.5, pya.DTrans.R90, w="1u", l="0.13u", ng=1)
    tail_y = y0 + 0.5 + 0.66
    clock_y = y0 + 0.5 + 0.405
    for side in (-1, 1):
        sheet.rect("GatPoly", c + side * 0.5, clock_y - 0.065, c + side * 1.05, clock_y + 0.065)
        sheet.rect("GatPoly", c + side * 1.05 - 0.18, clock_y - 0.18, c + side * 1.05 + 0.18, clock_y + 0.18)
        sheet.rect("Cont", c + side * 1.05 - 0.08, clock_y - 0.08, c + side * 1.05 + 0.08, clock_y + 0.08)
        sheet.rect("Metal1", c + side * 1.05 - 0.15, clock_y - 0.15, c + side * 1.05 + 0.15, clock_y + 0.15)
        sheet.via_stack(c + side * 1.05, clock_y, "Metal1", "Metal3")
    sheet.hwire("Metal3", c - 1.2, c + 1.2, clock_y, 0.3)
    sheet.via("Via2", c, clock_y, below=None, above=None)
    sheet.rect("Metal1", c - 0.3, y0 - 0.1, c + 0.3, y0 + 0.5 + 0.23)

    # join the tail to both input sources on Metal1
    sheet.rect("Metal1", c - 0.2, tail_y - 0.08, c + 0.2, y0 + 1.93)

    for side, gate_net in inputs.items():
        # place the input device, tail below and p above
        pair = Flat(sheet, "nmos", side, y0 + 1.7, 2, 0.5)  # M1, M2
        pair.strip("bottom", 0)
        sheet.rect("Metal1", pair.dx(0), y0 + 1.77, pair.dx(pair.outer()), y0 + 1.93)
        pair_gate = pair.contact_gate()
        sheet.via_stack(pair_gate, pair.gate_y, "Metal1", "Metal2")
        sheet.via_stack(pair.dx(P_COLUMN), pair.top_y, "Metal1", "Metal2")

        # place the cross-coupled NMOS above it, p joined below
        cross_n = Flat(sheet, "nmos", side, y0 + 3.28, 1, 0.13)  # M3, M4
        sheet.rect("Metal1", pair.dx(1.1), pair.top_y - 0.08, pair.dx(cross_n.outer()), cross_n.bottom_y + 0.08)
        cross_n.strip("top", X_COLUMN + 0.15)
        sheet.via_stack(cross_n.dx(X_COLUMN), cross_n.top_y, "Metal1", "Metal2")
        cross_gate_n = cross_n.contact_gate()
        sheet.via_stack(cross_gate_n, cross_n.gate_y, "Metal1", "Metal2")

        # place the PMOS column under one implant: cross-coupled, then both precharge switches
        cross_p = Flat(sheet, "pmos", side, p_y + 1.1, 1, 0.13)  # M5, M6
        reset_x = Flat(sheet, "pmos", side, p_y + 2.31, 0.5, 0.13)  # M7, M8
        reset_p = Flat(sheet, "pmos", side, p_y + 3.52, 0.5, 0.13)  # M9, M10
        sheet.rect("pSD", cross_p.dx(INNER - 0.3), cross_p.y - 0.18, cross_p.dx(cross_p.outer() + 0.3), reset_p.y + 0.99)
        cross_p.strip("bottom", X_COLUMN + 0.15)
        sheet.via_stack(cross_p.dx(X_COLUMN), cross_p.bottom_y, "Metal1", "Metal2")
        cross_p.strip("top", RING_HALF - RING + 0.1)
        sheet.rect("Metal1", cross_p.dx(1.0), cross_p.top_y - 0.08, reset_x.dx(reset_x.outer()), reset_x.bottom_y + 0.08)
        reset_x.strip("top", X_COLUMN + 0.15)
        sheet.via_stack(reset_x.dx(X_COLUMN), reset_x.top_y, "Metal1", "Metal2")
        reset_p.strip("bottom", P_COLUMN + 0.15)
        sheet.via_stack(reset_p.dx(P_COLUMN), reset_p.bottom_y, "Metal1", "Metal2")
        sheet.rect("Metal1", reset_p.dx(1.0), reset_p.top_y - 0.08, reset_p.dx(reset_p.outer()), p_y + 4.8)
        cross_gate_p = cross_p.contact_gate()
        sheet.via_stack(cross_gate_p, cross_p.gate_y, "Metal1", "Metal2")

        # join the cross-coupled gates and run the precharge gates to the axis
        sheet.vwire("Metal2", cross_gate_n, cross_n.gate_y, cross_p.gate_y, 0.2)
        for device in (reset_x, reset_p):
            x = device.contact_gate()
            sheet.via_stack(x, device.gate_y, "Metal1", "Metal2")
            sheet.hwire("Metal2", c, x, device.gate_y, 0.2)

        # run the x and p risers, x on down to its track
        sheet.vwire("Metal2", pair.dx(X_COLUMN), TRACKS["x"] - 0.15, reset_x.top_y + 0.1, 0.2)
        sheet.via("Via2", pair.dx(X_COLUMN), TRACKS["x"], below=None, above=None)
        sheet.vwire("Metal2", pair.dx(P_COLUMN), pair.top_y - 0.1, reset_p.bottom_y + 0.1, 0.2)

        # bring the input gate down to its track
        sheet.vwire("Metal2", pair_gate, TRACKS[gate_net] - 0.15, pair.gate_y, 0.2)
        sheet.via("Via2", pair_gate, TRACKS[gate_net], below=None, above=None)

        # cross each half's gates over to the other half's drains on Metal3
        cross_y = y0 + (6.05 if side < 0 else 6.6)
        sheet.hwire("Metal3", cross_gate_n + side * 0.15, AXIS - side * (X_COLUMN + 0.15), cross_y, 0.3)
        sheet.via("Via2", cross_gate_n, cross_y, below=None, above=None)
        sheet.via("Via2", AXIS - side * X_COLUMN, cross_y, below=None, above=None)

    # fence the cross wires between a VSS and a VDD shield
    # Both wires then see the same neighbours. With one wire beside each ring,
    # x_int took 3% more supply capacitance than x_th.
    for y, ring_edge in ((y0 + 5.5, y0 + 4.95), (y0 + 7.15, p_y)):
        sheet.hwire("Metal3", c - 3.35, c + 3.35, y, 0.3)
        for side in (-1, 1):
            sheet.via_stack(c + side * 3.2, y, "Metal1", "Metal3")
            sheet.vwire("Metal1", c + side * 3.2, y, ring_edge, 0.3)

    # shield the input tracks from CLK, tied up to the NMOS ring
    sheet.hwire("Metal3", LEFT_EDGE, c + INPUT_REACH + 0.3, TRACKS["shield"], 0.3)
    for side in (-1, 1):
        sheet.via_stack(c + side * 3.6, TRACKS["shield"], "Metal1", "Metal3")
        sheet.vwire("Metal1", c + side * 3.6, TRACKS["shield"], y0 - 0.3, 0.3)

    # run the clock down the axis to its track
    sheet.vwire("Metal2", c, TRACKS["CLK"] - 0.15, p_y + 3.52 + 0.405 + 0.1, 0.2)
    sheet.via("Via2", c, TRACKS["CLK"], below=None, above=None)


def draw_row(sheet, stdcells):
    c = AXIS
    reach = {}
    drops = []

    # place the latch cells mirrored about the axis, then the clock buffer
    left = [("sg13g2_nor2_1", c - 1.44, {"A": "s_int", "B": "dec_b", "Y": "dec"}),
            ("sg13g2_inv_1", c, {"A": "x_int", "Y": "s_int"})]
    right = [("sg13g2_inv_1", c, {"A": "x_th", "Y": "s_th"}),
             ("sg13g2_nor2_1", c + 1.44, {"A": "s_th", "B": "dec", "Y": "dec_b"}),
             ("sg13g2_buf_1", BUFFER_X, {"A": "CLK", "X": "clk_drv"}),
             ("sg13g2_dfrbp_1", c + 126.58, {"D": "dec", "RESET_B": "RST_N", "CLK": "clk_dly",
                                               "Q_N": "D_B", "Q": "D"}),
             ("sg13g2_dlygate4sd3_1", c + 140.5, {"A": "clk_rc", "X": "clk_dly"})]
    for kind, x, nets in left:
        sheet.cell.insert(pya.DCellInstArray(stdcells[kind].cell_index(), pya.DTrans(pya.DTrans.M90, x, 0)))
        for pin, net in nets.items():
            px, py = PINS[kind][pin]
            drops.append((net, snap(x - px), snap(py)))
    for kind, x, nets in right:
        sheet.place(stdcells[kind], x, 0)
        for pin, net in nets.items():
            px, py = PINS[kind][pin]
            drops.append((net, snap(x + px), snap(py)))

    # drop each pin to its net's track
    for net, px, py in drops:
        if net == "clk_drv":
            continue
        track = track_of(net, px)
        sheet.via("Via1", px, py, below=None, above=None)
        sheet.vwire("Metal2", px, py - 0.15, track + 0.15, 0.2)
        sheet.via("Via2", px, track, below=None, above=None)
        low, high = reach.get(net, (px, px))
        reach[net] = (min(low, px), max(high, px))

    # reach the StrongARM risers and the ports
    reach["x_int"] = (c - X_COLUMN, reach["x_int"][1])
    reach["x_th"] = (reach["x_th"][0], c + X_COLUMN)
    reach["CLK"] = (LEFT_EDGE, reach["CLK"][1])
    for net in ("RST_N", "D", "D_B"):
        reach[net] = (reach[net][0], RIGHT_EDGE)
    reach["VINT"] = (LEFT_EDGE, c - INNER + GATE_PAD)
    reach["VTH"] = (c + INNER - GATE_PAD, c + INPUT_REACH)
    reach["clk_rc"] = (reach["clk_rc"][0], RES_X + 0.28)
    for net, (low, high) in reach.items():
        sheet.hwire("Metal3", low - 0.15, high + 0.15, track_of(net, low), 0.3)

    # join the cell rails along the whole leaf
    sheet.rect("Metal1", LEFT_EDGE, -0.22, RIGHT_EDGE, 0.22)
    sheet.rect("Metal1", LEFT_EDGE, 3.56, RIGHT_EDGE, 4.0)


def snap(value):
    # keep pin vias on the 10 nm grid, so that their edges fall on the 5 nm grid
    return round(value * 100) / 100


def track_of(net, x):
    if net in RIGHT_TRACKS and x > AXIS + 60:
        return RIGHT_TRACKS[net]
    return TRACKS[{"x_int": "x", "x_th": "x", "s_int": "s", "s_th": "s"}.get(net, net)]


def draw_delay(sheet, clk_drv_x, clk_drv_y):
    # place the rhigh along the band inside its own substrate ring
    sheet.pcell("rhigh", RES_X, RES_Y, pya.DTrans.R90, w="0.5u", l="130u", b=0)
    left_end = RES_X - 130.28
    right_end = RES_X + 0.28
    end_y = RES_Y + 0.25
    sheet.ring(left_end - 1.5, RES_Y - 1.2, right_end + 1.5, RES_Y + 1.7, RING)

    # feed the near end from the clock buffer
    sheet.via_stack(left_end, end_y, "Metal1", "Metal2")
    sheet.vwire("Metal2", left_end, clk_drv_y - 0.15, end_y, 0.2)
    sheet.via("Via1", clk_drv_x, clk_drv_y, below=None, above=None)

    # take the far end down to the delay cell's track
    sheet.via_stack(right_end, end_y, "Metal1", "Metal3")
    sheet.vwire("Metal3", right_end, RIGHT_TRACKS["clk_rc"], end_y, 0.3)

    # place the cmim above the far end, its top plate dropped to the resistor end
    sheet.pcell("cmim", CAP_X, CAP_Y, w="10.6u", l="10.6u")
    tab_y = RES_Y - 0.3
    sheet.rect("TopMetal1", right_end - 1.0, tab_y - 1.0, right_end + 1.0, CAP_Y + 1.5)
    sheet.via_stack(right_end, tab_y, "Metal5", "TopMetal1", 2, 2)
    sheet.via_stack(right_end, tab_y, "Metal3", "Metal5", 2, 2)

    # tie the bottom plate to the ring
    ring_top = RES_Y + 1.4
    sheet.rect("Metal5", CAP_X - 0.6, ring_top - 0.3, CAP_X + 1.4, CAP_Y)
    sheet.via_stack(CAP_X + 0.4, ring_top, "Metal1", "Metal5", 3, 1)
    return RES_Y - 1.2


def draw_supplies(sheet, ring_bottom):
    c = AXIS

    # strap the NMOS ring down to VSS and the well ring down to VDD, on both sides
    for side in (-1, 1):
        vss_x = c + side * 4.4
        vdd_x = c + side * 5.3
        sheet.rect("Metal1", vss_x + side * 0.25, SA_Y - RING, c + side * RING_HALF, SA_Y)
        sheet.rect("Metal2", vss_x - 0.25, -0.22, vss_x + 0.25, SA_Y)
        sheet.rect("Metal1", vdd_x + side * 0.25, P_Y, c + side * RING_HALF, P_Y + RING)
        sheet.rect("Metal2", vdd_x - 0.25, 3.56, vdd_x + 0.25, P_Y + RING)
        for y in (0.0, SA_Y - 0.3):
            sheet.via("Via1", vss_x, y, below=None, above=None)
        for y in (3.78, P_Y + RING / 2):
            sheet.via("Via1", vdd_x, y, below=None, above=None)

    # strap the resistor ring down to VSS at two places
    for x in (AXIS + 40.0, AXIS + 100.0):
        sheet.rect("Metal2", x - 0.25, -0.22, x + 0.25, ring_bottom + RING)
        sheet.via("Via1", x, 0.0, below=None, above=None)
        sheet.via("Via1", x, ring_bottom + RING / 2, below=None, above=None)


def draw_ports(sheet):
    # label every port on its track, at the leaf edge where the track reaches it
    for net in ("VINT", "CLK"):
        y = TRACKS[net]
        sheet.label("Metal3", LEFT_EDGE - 0.15, y - 0.15, LEFT_EDGE + 0.35, y + 0.15, net)
    y = TRACKS["VTH"]
    sheet.label("Metal3", AXIS + INPUT_REACH - 0.3, y - 0.15, AXIS + INPUT_REACH + 0.15, y + 0.15, "VTH")
    for net in ("RST_N", "D", "D_B"):
        y = RIGHT_TRACKS[net]
        sheet.label("Metal3", RIGHT_EDGE - 0.35, y - 0.15, RIGHT_EDGE + 0.15, y + 0.15, net)
    sheet.label("Metal1", LEFT_EDGE, -0.22, LEFT_EDGE + 1.0, 0.22, "VSS")
    sheet.label("Metal1", LEFT_EDGE, 3.56, LEFT_EDGE + 1.0, 4.0, "VDD")

    # name the nets that the testbench probes
    # A text without a pin shape names the net and leaves it out of the ports.
    for net, x in (("dec", AXIS + 60.0), ("clk_dly", AXIS + 136.0)):
        y = TRACKS["dec"] if net == "dec" else RIGHT_TRACKS["clk_dly"]
        sheet.cell.shapes(sheet.layout.layer(30, 25)).insert(pya.DText(net, x, y))


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    stdcells = load_stdcells(layout, ["sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_buf_1",
                                      "sg13g2_dfrbp_1", "sg13g2_dlygate4sd3_1"])
    sheet = Sheet(layout, "stico_comparator")
    draw_strongarm(sheet)
    draw_row(sheet, stdcells)
    buffer_x = snap(BUFFER_X + PINS["sg13g2_buf_1"]["X"][0])
    ring_bottom = draw_delay(sheet, buffer_x, snap(PINS["sg13g2_buf_1"]["X"][1]))
    draw_supplies(sheet, ring_bottom)
    draw_ports(sheet)

    write(layout, sheet.cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/stico_comparator.gds")
