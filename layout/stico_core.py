# Stico core layout

import sys

from drawing import Sheet, Transistor, load_stdcells, pya, write


# set the DAC floorplan (um)
DAC_WIDTH = 164.0
PITCH = 21.0
COLUMN0 = 5.5
DAC_RAIL = 2.5
RES_N_Y = 30.5          # mirrored N rhigh, contacts on top
MNR_Y = 35.0
MNRC_Y = 69.0
CN_Y = 78.7
ROW_Y = 82.0            # standard-cell row
CP_Y = 88.3
MPRC_Y = 90.5
MPR_Y = 100.0
RES_P_Y = 113.3         # P rhigh, contacts at the bottom
DAC_HEIGHT = 146.5
SWITCH_X = (151.0, 154.0)   # dump, sum
SUM_X = 157.0
DAC_SUM_Y = 83.0
DUMP_X = 158.0
STUB = 2.5


def column_x(index):
    return COLUMN0 + index * PITCH


def draw_dac(layout, stdcells):
    dac = Sheet(layout, "stico_dac")

    # order columns: dummy, O1, O2, reference, O3, O4, dummy
    # Dummies have every terminal on their rail, so that LVS drops them.
    columns = range(7)
    dummy = (0, 6)
    reference = 3

    # draw supply rails and spines
    for metal in ("Metal1", "Metal2"):
        dac.rect(metal, 0, 0, DAC_WIDTH, DAC_RAIL)
        dac.rect(metal, 0, DAC_HEIGHT - DAC_RAIL, DAC_WIDTH, DAC_HEIGHT)
    for i in range(int(DAC_WIDTH) - 1):
        x = 0.75 + i
        dac.via("Via1", x, 1.25, below=None, above=None)
        dac.via("Via1", x, DAC_HEIGHT - 1.25, below=None, above=None)
    dac.rect("Metal2", 0.5, 0, 2.5, 142.7)
    dac.rect("Metal2", 161.0, 95.0, 163.0, DAC_HEIGHT)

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

        # tie the substrate beside MNR: a strip up from the lower bar puts
        # every part of its 33 um channel within 20 um of a tie (LU.b)
        dac.tap_bar(x + 6.0, 33.5, x + 7.0, 62.0)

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

    # place switch drivers in the row beside the switches
    draw_drivers(dac, stdcells)

    # bring ports out on stubs
    idacp_x = column_x(3) + 19.85
    dac.stack(idacp_x, MPRC_Y - 0.47)
    dac.vwire("Metal3", idacp_x, MPRC_Y - 0.47, DAC_HEIGHT + STUB, 1.0)
    dac.label("Metal3", idacp_x - 0.5, DAC_HEIGHT, idacp_x + 0.5, DAC_HEIGHT + STUB, "IDACP")
    idacn_x = column_x(3) + 16.5
    dac.stack(idacn_x, MNRC_Y + 8.47)
    dac.vwire("Metal3", idacn_x, -STUB, MNRC_Y + 8.47, 1.0)
    dac.label("Metal3", idacn_x - 0.5, -STUB, idacn_x + 0.5, 0, "IDACN")
    dac.label("Metal2", 0, 0, DAC_WIDTH, DAC_RAIL, "VSS")
    dac.label("Metal2", 0, DAC_HEIGHT - DAC_RAIL, DAC_WIDTH, DAC_HEIGHT, "VDD")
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
    dac.vwire("Metal3", DUMP_X, 92.5, DAC_HEIGHT + STUB, 1.0)
    dac.label("Metal3", DUMP_X - 0.5, DAC_HEIGHT, DUMP_X + 0.5, DAC_HEIGHT + STUB, "VDUMP")

    # join SUM drains on Metal3, out through the right edge
    x = SWITCH_X[1] + 0.66
    dac.rect("Metal1", x - 0.15, p_top - 0.3, x + 0.15, 93.7)
    dac.stack(x, 93.5)
    dac.hwire("Metal3", x, SUM_X + 0.2, 93.5, 0.4)
    dac.rect("Metal1", x - 0.15, 71.2, x + 0.15, n_bottom + 0.3)
    dac.stack(x, 71.4)
    dac.hwire("Metal3", x, SUM_X + 0.2, 71.4, 0.4)
    dac.vwire("Metal3", SUM_X, 71.2, 93.7, 0.4)
    dac.hwire("Metal3", SUM_X - 0.2, DAC_WIDTH, DAC_SUM_Y, 1.0)
    dac.label("Metal3", DAC_WIDTH - 1.0, DAC_SUM_Y - 0.5, DAC_WIDTH, DAC_SUM_Y + 0.5, "SUM")


# set Metal3 tracks of the driver nets between the arrays
# Supply tracks shield each gate pair inside and the P pair from cp. A shield
# between cn and the N pair raised the step charge, because it loads cn.
TRACKS = {
    "to_dump_n": 79.9, "shield_n": 80.5, "to_sum_n": 81.1,
    "D": 81.7, "RST_N": 82.3, "D_B": 82.9,
    "snk_off": 83.5, "snk_on": 84.1, "src_off": 84.7, "src_on": 85.3,
    "to_dump_p": 85.9, "shield_p": 86.5, "to_sum_p": 87.1, "shield_cp": 87.7,
}
INPUT_X = {"D": 4.0, "RST_N": 2.5, "D_B": 1.0}
DRIVER_X = 132.5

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
    ("sg13g2_nand2_1", {"Y": "snk_off", "A": "D", "B": "RST_N"}),
    ("sg13g2_inv_1", {"Y": "snk_on", "A": "snk_off"}),
    ("sg13g2_nor2_1", {"Y": "to_dump_p", "A": "src_off", "B": "to_sum_p"}),
    ("sg13g2_nor2_1", {"Y": "to_sum_p", "A": "src_on", "B": "to_dump_p"}),
    ("sg13g2_nand2_1", {"Y": "to_dump_n", "A": "snk_on", "B": "to_sum_n"}),
    ("sg13g2_nand2_1", {"Y": "to_sum_n", "A": "snk_off", "B": "to_dump_n"}),
]


def draw_drivers(dac, stdcells):
    reach = {}

    # place the row and drop each pin to its net's track
    # Cells stand 0.5 um apart so that neighbouring pin drops keep Metal2 spacing.
    x = DRIVER_X
    for kind, nets in DRIVERS:
        dac.place(stdcells[kind], x, ROW_Y)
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
    row_end = x - 0.5

    # join the cell wells to the PMOS well above the row
    dac.rect("NWell", DRIVER_X - 0.7, ROW_Y + 1.75, row_end + 0.7, 86.5)

    # bring inputs along the row from their stubs at the left edge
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

    # shield the gate pairs with tracks tied to the row rails
    tie_x = row_end + 0.8
    high = SWITCH_X[0] + 1.28 - 0.45
    for shield, pair in (("shield_p", ("to_dump_p", "to_sum_p")), ("shield_n", ("to_dump_n", "to_sum_n"))):
        low = min(reach[net][0] for net in pair) - 0.15
        dac.hwire("Metal3", low, high, TRACKS[shield], 0.3)
        dac.via_stack(tie_x, TRACKS[shield], "Metal1", "Metal3")
    dac.vwire("Metal1", tie_x, TRACKS["shield_n"], 81.0, 0.4)

    # shield cp from to_sum_p, tied at the left end, clear of the switch stacks
    outer_x = min(reach[net][0] for net in ("to_dump_p", "to_sum_p")) - 1.3
    dac.hwire("Metal3", outer_x - 0.15, high, TRACKS["shield_cp"], 0.3)
    dac.vwire("Metal1", outer_x, TRACKS["shield_cp"], 86.5, 0.4)
    dac.via("Via1", outer_x, TRACKS["shield_cp"])
    dac.via("Via2", outer_x, TRACKS["shield_cp"], below=None, above=None)


# set the integrator floorplan (um)
INTEGRATOR_WIDTH = 182.0
INTEGRATOR_HEIGHT = 64.5
VSS_RAIL = (1.5, 4.0)
VDD_RAIL = (62.0, 64.5)
AXIS = 130.0
INTEGRATOR_SUM_Y = 6.6 + 25.76 + 1.2   # centre of the gap between the C_INT rows


def draw_integrator(layout, stdcells):
    sheet = Sheet(layout, "stico_integrator")
    c = AXIS

    # draw the supply rails over their substrate and well taps
    for name in ("Metal1", "Metal2"):
        sheet.rect(name, 0, VSS_RAIL[0], INTEGRATOR_WIDTH, VSS_RAIL[1])
        sheet.rect(name, 0, VDD_RAIL[0], INTEGRATOR_WIDTH, VDD_RAIL[1])
    sheet.pcell("ptap1", 0.5, 2.36, w=f"{INTEGRATOR_WIDTH - 1}u", l="0.78u")
    sheet.pcell("ntap1", 0.5, 62.75, w=f"{INTEGRATOR_WIDTH - 1}u", l="1u")
    x = 4.0
    while x < INTEGRATOR_WIDTH - 2:
        sheet.via_stack(x, sum(VSS_RAIL) / 2, "Metal1", "Metal2", 4, 4)
        sheet.via_stack(x, sum(VDD_RAIL) / 2, "Metal1", "Metal2", 4, 4)
        x += 8.0

    # place C_INT as a 2x2 array, XC1 and XC2 on one diagonal, XC3 and XC4 on the other
    pitch = 25.76 + 2.4
    for i, j in [(0, 0), (1, 1), (1, 0), (0, 1)]:
        sheet.pcell("cmim", 7.6 + i * pitch, 6.6 + j * pitch, w="25.76u", l="25.76u")
    sheet.rect("Metal5", 7.0, 6.0, 7.6 + pitch + 26.36, 6.6 + pitch + 26.36)
    # Cover the whole array with one TopMetal1 sheet. A cross of bars in the gaps
    # leaves TopMetal1 edges facing the MIM corners closer than MIM.e allows.
    sheet.rect("TopMetal1", 6.9, 5.9, 7.6 + pitch + 26.46, 6.6 + pitch + 26.46)
    sum_y = INTEGRATOR_SUM_Y

    # take SUM out of the gap centre to the left edge on Metal3
    sheet.via_stack(3.5, sum_y, "Metal5", "TopMetal1", 2, 2)
    sheet.via_stack(3.5, sum_y, "Metal3", "Metal5", 2, 2)
    sheet.rect("TopMetal1", 2.45, sum_y - 1.0, 8.5, sum_y + 1.0)
    sheet.wire("Metal3", 0.5, sum_y, 78.0, sum_y, 1.0)
    sheet.label("Metal3", 0.0, sum_y - 0.5, 1.0, sum_y + 0.5, "SUM")

    # take VINT off the bottom plates on the right
    sheet.rect("Metal5", 61.0, 9.2, 65.0, 10.8)
    sheet.via_stack(64.0, 10.0, "Metal3", "Metal5", 2, 2)

    # place the reset inverters on the VSS rail and feed their VDD
    inverter = stdcells["sg13g2_inv_1"]
    sheet.place(inverter, 66.0, 4.0)
    sheet.place(inverter, 67.44, 4.0)
    sheet.rect("Metal1", 67.0, 5.52, 67.8, 5.85)
    sheet.rect("Metal1", 64.7, 7.56, 66.2, 8.0)
    sheet.via_stack(65.0, 7.78, "Metal1", "Metal2")
    sheet.wire("Metal2", 65.0, 7.78, 65.0, 63.0, 0.5)

    # place the reset switch beside C_INT, its PMOS in the inverter well
    sheet.rect("NWell", 68.8, 5.75, 74.6, 8.17)
    m20 = Transistor(sheet, "pmos", 72.0, 6.5, 0.5, 0.5)
    m20.connect_gates("bottom")
    m19 = Transistor(sheet, "nmos", 72.0, 9.5, 0.5, 0.5)
    m19.connect_gates("top")
    for index in (0, 1):
        sheet.rect("Metal1", m20.strips[index].left, m20.top, m20.strips[index].right, m19.bottom)
    sheet.wire("Metal1", 64.0, 8.6, m20.x(0), 8.6, 0.3)
    sheet.via_stack(64.0, 8.6, "Metal1", "Metal3")
    sheet.wire("Metal1", m20.x(1), 9.0, 78.0, 9.0, 0.3)
    sheet.via_stack(78.0, 9.0, "Metal1", "Metal3")
    sheet.wire("Metal3", 78.0, 9.0, 78.0, sum_y, 0.5)

    # drive the switch gates with rst and rst_b
    sheet.via_stack(66.97, 7.0, "Metal1", "Metal2")
    sheet.wire("Metal2", 66.97, 7.0, 66.97, m19.gate_y, 0.4)
    sheet.wire("Metal2", 66.97, m19.gate_y, m19.x(0) + 0.44, m19.gate_y, 0.4)
    sheet.via_stack(m19.x(0) + 0.44, m19.gate_y, "Metal1", "Metal2")
    sheet.via_stack(68.41, m20.gate_y, "Metal1", "Metal2")
    sheet.wire("Metal2", 68.41, m20.gate_y, m20.x(0) + 0.44, m20.gate_y, 0.4)
    sheet.via_stack(m20.x(0) + 0.44, m20.gate_y, "Metal1", "Metal2")

    # bring RST_N and VINT down to their pins
    sheet.via_stack(66.47, 5.685, "Metal1", "Metal3")
    sheet.wire("Metal3", 66.47, 0.5, 66.47, 5.685, 1.0)
    sheet.label("Metal3", 65.97, 0.0, 66.97, 1.0, "RST_N")
    sheet.wire("Metal3", 64.0, 0.5, 64.0, 10.0, 1.0)
    sheet.label("Metal3", 63.5, 0.0, 64.5, 1.0, "VINT")

    # place the fold sinks with their sources in the VSS rail
    m17 = Transistor(sheet, "nmos", c - 1 - 47.9, 5.6, 20, 2, 20)  # 20 unit sinks, 1600 nA
    m18 = Transistor(sheet, "nmos", c + 1, 5.6, 20, 2, 20)
    for device in (m17, m18):
        device.connect_gates("top")
        device.extend(range(0, 21, 2), VSS_RAIL[1] - 0.1)
        device.via_strips(range(1, 21, 2), 6.1)
    sheet.wire("Metal1", m17.right(), m17.gate_y, m18.left(), m18.gate_y, 0.26)
    sheet.wire("Metal2", m17.x(1), 6.1, c - 1.7, 6.1, 0.4)
    sheet.wire("Metal2", c + 1.7, 6.1, m18.x(19), 6.1, 0.4)

    # place the NMOS cascodes above the sinks
    m15 = Transistor(sheet, "nmos", c - 1 - 9.82, 9.2, 16, 2, 4)  # 16u/2u for gain at the fast corner
    m16 = Transistor(sheet, "nmos", c + 1, 9.2, 16, 2, 4)
    for device in (m15, m16):
        device.connect_gates("top")
        fold_y = device.strap([0, 2, 4], "bottom")
        device.via_strips([1, 3], 11.2)
    sheet.wire("Metal1", c - 13.6, m15.gate_y, m16.right(), m16.gate_y, 0.26)
    sheet.wire("Metal2", c - 2.3, 11.2, m15.x(3), 11.2, 0.4)
    sheet.wire("Metal2", m15.x(1), 11.2, m15.x(3), 11.2, 0.4)
    sheet.wire("Metal2", m16.x(1), 11.2, c + 17.0, 11.2, 0.4)
    sheet.wire("Metal2", c + 1.7, 11.2, m16.x(1), 11.2, 0.4)
    for side in (-1, 1):
        sheet.via_stack(c + 2 * side, fold_y, "Metal1", "Metal2")
        sheet.wire("Metal2", c + 2 * side, fold_y, c + 2 * side, 6.1, 0.4)

    # place the bias NMOS and tie their sources down to VSS
    m7 = Transistor(sheet, "nmos", c - 28.0, 11.5, 1, 2)
    m3 = Transistor(sheet, "nmos", c - 19.0, 11.5, 1, 2)
    m5 = Transistor(sheet, "nmos", c - 23.5, 9.2, 0.25, 10)  # weak diode for the sink headroom
    for device in (m7, m3, m5):
        device.connect_gates("top")
        source_y = device.bottom - 0.55
        device.extend([0], source_y)
        sheet.via_stack(device.x(0), source_y, "Metal1", "Metal3")
        sheet.wire("Metal3", device.x(0), source_y, device.x(0), sum(VSS_RAIL) / 2, 0.5)
        sheet.via_stack(device.x(0), sum(VSS_RAIL) / 2, "Metal2", "Metal3")
    m3.tie_to_gate(1)
    m5.tie_to_gate(1)
    sheet.wire("Metal1", m7.right(), m7.gate_y, m3.left(), m3.gate_y, 0.26)

    # place the input pair as ABBA halves in a well at the tail
    sheet.rect("NWell", c - 8.3, 16.8, c + 8.3, 24.6)
    quad = [Transistor(sheet, "pmos", c + offset, 18.5, 4, 1) for offset in (-5.16, -2.28, 0.60, 3.48)]  # 8u/1u each
    a1, b1, b2, a2 = quad
    for device in (a1, a2):
        device.connect_gates("top")
    for device in (b1, b2):
        device.connect_gates("bottom")
    sheet.wire("Metal1", c - 9.5, a1.gate_y, a2.right(), a1.gate_y, 0.26)
    sheet.wire("Metal1", c - 6.2, b1.gate_y, b2.right(), b1.gate_y, 0.26)
    tail_y, foldl_y, foldr_y = 19.3, 20.5, 21.7
    for device, source, drain in ((a1, 0, 1), (b1, 0, 1), (b2, 1, 0), (a2, 1, 0)):
        device.via_strips([source], tail_y)
        device.via_strips([drain], foldl_y if device in (a1, a2) else foldr_y)
    sheet.pcell("ntap1", c + 6.0, 18.5, w="1u", l="4u")
    sheet.via_stack(c + 6.5, tail_y, "Metal1", "Metal2")
    sheet.wire("Metal2", a1.x(0), tail_y, c + 13.0, tail_y, 0.4)
    sheet.wire("Metal2", c - 7.0, foldl_y, a2.x(0), foldl_y, 0.4)
    sheet.wire("Metal2", b1.x(1), foldr_y, c + 7.0, foldr_y, 0.4)

    # connect VSUM and SUM to the pair gates
    sheet.via_stack(c - 9.5, a1.gate_y, "Metal1", "Metal3")
    sheet.wire("Metal3", c - 9.5, 0.5, c - 9.5, a1.gate_y, 0.5)
    sheet.wire("Metal3", c - 9.5, 0.5, c - 9.5, 5.0, 1.0)
    sheet.label("Metal3", c - 10.0, 0.0, c - 9.0, 1.0, "VSUM")
    sheet.via_stack(c - 6.2, b1.gate_y, "Metal1", "Metal2")
    sheet.via_stack(78.0, b1.gate_y, "Metal2", "Metal3")
    sheet.wire("Metal2", 78.0, b1.gate_y, c - 6.2, b1.gate_y, 0.4)

    # join the fold nodes to the pair drains
    sheet.via_stack(c - 7.0, 6.1, "Metal2", "Metal3")
    sheet.via_stack(c - 7.0, foldl_y, "Metal2", "Metal3")
    sheet.wire("Metal3", c - 7.0, 6.1, c - 7.0, foldl_y, 0.5)
    sheet.via_stack(c + 7.0, 6.1, "Metal2", "Metal3")
    sheet.via_stack(c + 7.0, foldr_y, "Metal2", "Metal3")
    sheet.wire("Metal3", c + 7.0, 6.1, c + 7.0, foldr_y, 0.5)

    # draw the well of the PMOS under the VDD rail
    sheet.rect("NWell", c - 35.5, 48.5, c + 12.0, 64.0)

    # place the PMOS cascodes
    m13 = Transistor(sheet, "pmos", c - 4.06, 50.0, 8, 1, 2)
    m14 = Transistor(sheet, "pmos", c + 1, 50.0, 8, 1, 2)
    for device in (m13, m14):
        device.connect_gates("bottom")
        cascode_y = device.strap([0, 2], "top")
        device.via_strips([1], 52.0)
    sheet.wire("Metal1", m13.left(), m13.gate_y, m14.right(), m14.gate_y, 0.26)
    sheet.wire("Metal2", c - 2.3, 52.0, m13.x(1), 52.0, 0.4)
    sheet.wire("Metal2", m14.x(1), 52.0, c + 1.7, 52.0, 0.4)

    # place the wide-swing mirror under the VDD rail
    m11 = Transistor(sheet, "pmos", c - 10.82, 58.0, 8, 2, 4)
    m12 = Transistor(sheet, "pmos", c + 1, 58.0, 8, 2, 4)
    for device in (m11, m12):
        device.connect_gates("bottom")
        device.extend([0, 2, 4], VDD_RAIL[0] + 0.1)
        device.via_strips([1, 3], 59.0)
    sheet.wire("Metal1", m11.left(), m11.gate_y, m12.right(), m12.gate_y, 0.26)
    sheet.wire("Metal2", m11.x(1), 59.0, c - 3.3, 59.0, 0.4)
    sheet.wire("Metal2", c + 3.3, 59.0, m12.x(3), 59.0, 0.4)

    # route srcl, srcr, mirror and INT_OUT between the rows
    for side in (-1, 1):
        sheet.via_stack(c + 3.5 * side, cascode_y, "Metal1", "Metal3")
        sheet.via_stack(c + 3.5 * side, 59.0, "Metal2", "Metal3")
        sheet.wire("Metal3", c + 3.5 * side, cascode_y, c + 3.5 * side, 59.0, 0.5)
    sheet.via_stack(c - 2.0, 11.2, "Metal2", "Metal3")
    sheet.via_stack(c - 2.0, 52.0, "Metal2", "Metal3")
    sheet.via_stack(c - 2.0, m11.gate_y, "Metal1", "Metal3")
    sheet.wire("Metal3", c - 2.0, 11.2, c - 2.0, m11.gate_y, 0.5)
    sheet.via_stack(c + 2.0, 11.2, "Metal2", "Metal3")
    sheet.via_stack(c + 2.0, 52.0, "Metal2", "Metal3")
    sheet.wire("Metal3", c + 2.0, 11.2, c + 2.0, 52.0, 0.5)

    # place the tail source above the pair, in a column of the VDD well
    sheet.rect("NWell", c - 20.5, 26.5, c + 20.5, 48.6)
    m8 = Transistor(sheet, "pmos", c - 19.19, 28.5, 16, 2, 16)  # 16 units, 1280 nA
    m8.connect_gates("bottom")
    tail_source_y = m8.strap(range(0, 17, 2), "top")
    sheet.pcell("ntap1", c - 19.19, 31.0, w="38.38u", l="1u")
    sheet.rect("Metal1", m8.x(0) - 0.15, tail_source_y - 0.15, m8.x(16) + 0.15, 31.5)
    m8.via_strips(range(1, 17, 2), 29.0)
    sheet.wire("Metal2", m8.x(1), 29.0, m8.x(15), 29.0, 0.4)
    sheet.via_stack(c + 13.0, tail_y, "Metal2", "Metal3")
    sheet.via_stack(c + 13.0, 29.0, "Metal2", "Metal3")
    sheet.wire("Metal3", c + 13.0, tail_y, c + 13.0, 29.0, 0.5)
    sheet.via_stack(c + 18.5, 31.0, "Metal1", "Metal3")
    sheet.wire("Metal3", c + 18.5, 31.0, c + 18.5, sum(VDD_RAIL) / 2, 0.5)
    sheet.via_stack(c + 18.5, sum(VDD_RAIL) / 2, "Metal2", "Metal3")

    # place the bias PMOS under the VDD rail
    m6 = Transistor(sheet, "pmos", c - 34.0, 59.7, 0.3, 8)  # weak diode for the mirror headroom
    m1 = Transistor(sheet, "pmos", c - 24.0, 59.0, 1, 2)
    m2 = Transistor(sheet, "pmos", c - 20.0, 59.0, 1, 2)
    m4 = Transistor(sheet, "pmos", c - 16.0, 59.0, 1, 2)
    for device in (m6, m1, m2, m4):
        device.connect_gates("bottom")
        device.extend([0], VDD_RAIL[0] + 0.1)
    m6.tie_to_gate(1)
    m1.tie_to_gate(1)
    sheet.wire("Metal1", m1.left(), m1.gate_y, m4.right(), m4.gate_y, 0.26)

    # route IINTA to the PMOS gates and its pin
    sheet.via_stack(m1.x(1), m1.gate_y, "Metal1", "Metal3")
    sheet.wire("Metal3", m1.x(1), 0.5, m1.x(1), m1.gate_y, 0.5)
    sheet.wire("Metal3", m1.x(1), 0.5, m1.x(1), 5.0, 1.0)
    sheet.label("Metal3", m1.x(1) - 0.5, 0.0, m1.x(1) + 0.5, 1.0, "IINTA")
    sheet.wire("Metal1", m1.x(1), m8.gate_y, m8.left(), m8.gate_y, 0.26)
    sheet.via_stack(m1.x(1), m8.gate_y, "Metal1", "Metal3")

    # route vbn from M2 to the sinks
    vbn_x = m2.x(1)
    for y in (m17.gate_y, m3.gate_y, 59.5):
        sheet.via_stack(vbn_x, y, "Metal1", "Metal3")
    sheet.wire("Metal3", vbn_x, m17.gate_y, vbn_x, 59.5, 0.5)

    # route vcn from M4 to M5 and the NMOS cascodes
    vcn_x = m4.x(1)
    for y in (m5.gate_y, m15.gate_y, 59.5):
        sheet.via_stack(vcn_x, y, "Metal1", "Metal3")
    sheet.wire("Metal3", vcn_x, m5.gate_y, vcn_x, 59.5, 0.5)

    # route vcp from M6 to M7 and the PMOS cascodes
    vcp_x = m6.x(1)
    sheet.via_stack(vcp_x, m7.top - 0.5, "Metal1", "Metal3")
    sheet.via_stack(vcp_x, m6.top - 0.15, "Metal1", "Metal3")
    sheet.wire("Metal3", vcp_x, m7.top - 0.5, vcp_x, m6.top - 0.15, 0.5)
    sheet.via_stack(vcp_x, m13.gate_y, "Metal2", "Metal3")
    sheet.wire("Metal2", vcp_x, m13.gate_y, c - 3.6, m13.gate_y, 0.4)
    sheet.via_stack(c - 3.6, m13.gate_y, "Metal1", "Metal2")

    # bring INT_OUT down to its pin
    sheet.via_stack(c + 17.0, 11.2, "Metal2", "Metal3")
    sheet.wire("Metal3", c + 17.0, 0.5, c + 17.0, 11.2, 0.5)
    sheet.wire("Metal3", c + 17.0, 0.5, c + 17.0, 5.0, 1.0)
    sheet.label("Metal3", c + 16.5, 0.0, c + 17.5, 1.0, "INT_OUT")

    # place CL beside C_INT, top plate on INT_OUT
    sheet.pcell("cmim", 81.0, 22.0, w="18.3u", l="18.3u")
    sheet.rect("TopMetal1", 98.0, 29.0, 103.05, 31.0)
    sheet.via_stack(102.0, 30.0, "Metal5", "TopMetal1", 2, 2)
    sheet.via_stack(102.0, 30.0, "Metal3", "Metal5", 2, 2)
    sheet.wire("Metal3", 102.0, 30.0, 102.0, 44.0, 0.5)
    sheet.via_stack(102.0, 44.0, "Metal2", "Metal3")
    sheet.wire("Metal2", 102.0, 44.0, c + 2.0, 44.0, 0.4)
    sheet.via_stack(c + 2.0, 44.0, "Metal2", "Metal3")
    sheet.rect("Metal5", 88.0, 18.8, 90.5, 21.6)
    sheet.via_stack(89.25, 19.5, "Metal3", "Metal5", 2, 2)
    sheet.wire("Metal3", 89.25, sum(VSS_RAIL) / 2, 89.25, 19.5, 0.6)
    sheet.via_stack(89.25, sum(VSS_RAIL) / 2, "Metal2", "Metal3", 2, 2)

    # close a substrate ring around the NMOS with the VSS rail tap
    ring_left, ring_right, ring_top = 79.4, c + 49.5, 14.6
    for x in (ring_left, ring_right):
        sheet.pcell("ptap1", x, VSS_RAIL[1], w="0.78u", l=f"{ring_top - VSS_RAIL[1]:.2f}u")
        sheet.rect("Metal1", x + 0.14, VSS_RAIL[1] - 0.1, x + 0.64, ring_top + 0.5)
    sheet.pcell("ptap1", ring_left, ring_top, w=f"{ring_right + 0.78 - ring_left:.2f}u", l="0.78u")

    # label the supply pins
    sheet.label("Metal2", 0.0, VSS_RAIL[0], 4.0, VSS_RAIL[1], "VSS")
    sheet.label("Metal2", 0.0, VDD_RAIL[0], 4.0, VDD_RAIL[1], "VDD")
    return sheet.cell


# set the core floorplan (um): supply straps and the SUM riser in the gap
STRAP = (165.0, 168.0)
SUM_RISER_X = 170.0
INTEGRATOR_X = 172.0
INTEGRATOR_Y = DAC_SUM_Y - INTEGRATOR_SUM_Y
CORE_TOP = DAC_HEIGHT + STUB
CORE_BOTTOM = -6.0
RESET_BUS_Y = -4.0


def draw_core(layout, dac, integrator):
    core = Sheet(layout, "stico_core")

    # place the DAC on the left, the integrator level with its SUM
    core.place(dac, 0, 0)
    core.place(integrator, INTEGRATOR_X, INTEGRATOR_Y)
    dac_pins = core.pins(dac, 0, 0)
    integrator_pins = core.pins(integrator, INTEGRATOR_X, INTEGRATOR_Y)

    # strap VSS and VDD across the gap on both rail metals
    vss = (INTEGRATOR_Y + VSS_RAIL[0], INTEGRATOR_Y + VSS_RAIL[1])
    vdd = (INTEGRATOR_Y + VDD_RAIL[0], INTEGRATOR_Y + VDD_RAIL[1])
    for metal in ("Metal1", "Metal2"):
        core.rect(metal, DAC_WIDTH, 0, STRAP[1], DAC_RAIL)
        core.rect(metal, STRAP[0], 0, STRAP[1], vss[1])
        core.rect(metal, STRAP[0], vss[0], INTEGRATOR_X, vss[1])
        core.rect(metal, DAC_WIDTH, DAC_HEIGHT - DAC_RAIL, STRAP[1], DAC_HEIGHT)
        core.rect(metal, STRAP[0], vdd[0], STRAP[1], DAC_HEIGHT)
        core.rect(metal, STRAP[0], vdd[0], INTEGRATOR_X, vdd[1])
    for y1, y2 in ((0, vss[1]), (vdd[0], DAC_HEIGHT)):
        for j in range(int(y2 - y1)):
            for x in (165.5, 166.5, 167.5):
                core.via("Via1", x, y1 + 0.5 + j, below=None, above=None)

    # join SUM straight across the gap and take it up to the top edge
    core.hwire("Metal3", DAC_WIDTH - 1.0, INTEGRATOR_X + 1.0, DAC_SUM_Y, 1.0)
    core.vwire("Metal3", SUM_RISER_X, DAC_SUM_Y, CORE_TOP, 0.5)
    core.label("Metal3", SUM_RISER_X - 0.5, CORE_TOP - 1.0, SUM_RISER_X + 0.5, CORE_TOP, "SUM")

    # join RST_N of both cells on a Metal2 bus under them
    dac_reset = dac_pins["RST_N"][0]
    integrator_reset, stub_y = integrator_pins["RST_N"]
    core.hwire("Metal2", dac_reset - 0.3, integrator_reset + 0.3, RESET_BUS_Y, 0.6)
    core.via("Via2", dac_reset, RESET_BUS_Y)
    core.via("Via2", integrator_reset, RESET_BUS_Y)
    core.vwire("Metal3", integrator_reset, RESET_BUS_Y - 0.5, stub_y, 1.0)

    # bring the bottom ports down to the bottom edge
    bottom = [(name, dac_pins[name]) for name in ("D_B", "RST_N", "D", "IDACN")]
    bottom += [(name, integrator_pins[name]) for name in ("VINT", "IINTA", "VSUM", "INT_OUT")]
    for name, (x, y) in bottom:
        core.vwire("Metal3", x, CORE_BOTTOM, y, 1.0)
        core.label("Metal3", x - 0.5, CORE_BOTTOM, x + 0.5, CORE_BOTTOM + 1.0, name)

    # label the top stubs and the supply rails at the edges
    for name in ("IDACP", "VDUMP"):
        x = dac_pins[name][0]
        core.label("Metal3", x - 0.5, CORE_TOP - 1.0, x + 0.5, CORE_TOP, name)
    core.label("Metal2", 0, 0, 2.0, DAC_RAIL, "VSS")
    core.label("Metal2", 0, DAC_HEIGHT - DAC_RAIL, 2.0, DAC_HEIGHT, "VDD")
    return core.cell


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    stdcells = load_stdcells(layout, ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"])
    dac = draw_dac(layout, stdcells)
    integrator = draw_integrator(layout, stdcells)
    core = draw_core(layout, dac, integrator)
    write(layout, core, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/stico_core.gds")
