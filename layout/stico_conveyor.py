# Stico conveyor layout

import sys

from drawing import Sheet, Transistor, pya, write


# set the conveyor floorplan (um)
WIDTH = 348.0
VSS_RAIL = (0.0, 2.5)
VDD_RAIL = (75.5, 78.0)
N_RING = (0.75, 30.5)
OTA_RING = (29.5, 48.5)
WELL = (49.5, 78.0)
P_RING = (50.0, 77.5)
RES_RING = (79.0, 100.5)

# set the OTA input pair (one of four halves, w and l) and the compensation cap
PAIR = (3, 2)
CC_SIDE = 5.6
CC_EXIT = (260.0, 38.8)

# set the P mirror row: dummy, then O (I_B), X (replica) and R (reference) fingers
MIRROR_ORDER = "DOXXOXROXOOXD"
MIRROR_X = 6.0
MIRROR_PITCH = 21.68
MIRROR_Y = 62.5
TRACK = {"WE": 64.0, "nref_g": 66.0, "pout_s": 73.4, "prep_s": 74.2, "pref_s": 75.0}

# set the P rhigh stack, bottom to top, and its right end
P_STACK = ["dummy", "RP1", "RP2", "RPO", "RP3", "RPX", "RP4", "RP5", "dummy"]
P_STACK_X = 190.0
P_STACK_Y = 81.5


def riser(sheet, x, y1, lower1, y2, lower2, width=0.4):
    # run Metal3 from one landing to another, each landing from its own metal
    for y, lower in ((y1, lower1), (y2, lower2)):
        if lower != "Metal3":
            sheet.via_stack(x, y, lower, "Metal3")
    sheet.wire("Metal3", x, y1, x, y2, width)


def jog(sheet, x, y1, lower1, y2, lower2, width=0.4):
    # run Metal2 from one landing to another
    for y, lower in ((y1, lower1), (y2, lower2)):
        if lower == "Metal1":
            sheet.via_stack(x, y, "Metal1", "Metal2")
    sheet.wire("Metal2", x, y1, x, y2, width)


def resistor(sheet, x, y):
    # lay one rhigh unit along x and return its left and right contact centres
    sheet.pcell("rhigh", x, y, pya.DTrans.R90, w="0.5u", l="84.5u", b=0)
    return (x - 84.78, y + 0.25), (x + 0.28, y + 0.25)


def draw_rails(sheet):
    # draw the supply rails and tie them across on Metal2
    for metal in ("Metal1", "Metal2"):
        sheet.rect(metal, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
        sheet.rect(metal, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    x = 4.0
    while x < WIDTH - 2:
        sheet.via_stack(x, sum(VSS_RAIL) / 2, "Metal1", "Metal2", 4, 4)
        sheet.via_stack(x, sum(VDD_RAIL) / 2, "Metal1", "Metal2", 4, 4)
        x += 8.0

    # ring every group, substrate rings tied to VSS and the well ring to VDD
    sheet.ring(2.0, N_RING[0], WIDTH - 2.0, N_RING[1])
    sheet.ring(2.0, OTA_RING[0], WIDTH - 2.0, OTA_RING[1])
    sheet.rect("NWell", 1.5, WELL[0], WIDTH - 1.5, WELL[1])
    sheet.ring(2.0, P_RING[0], WIDTH - 2.0, P_RING[1], well_tap=True)
    sheet.ring(2.0, RES_RING[0], WIDTH - 2.0, RES_RING[1])

    # tie the resistor ring to VSS over the well
    riser(sheet, 2.5, 40.0, "Metal1", 90.0, "Metal1", 0.5)

    sheet.label("Metal2", 0.0, VSS_RAIL[0], 4.0, VSS_RAIL[1], "VSS")
    sheet.label("Metal2", 0.0, VDD_RAIL[0], 4.0, VDD_RAIL[1], "VDD")


def draw_sink(sheet):
    # place MNR under MNO on one shared gate bar
    mnr = Transistor(sheet, "nmos", 12.8, 5.0, 10, 64, 5)
    mno = Transistor(sheet, "nmos", 12.8, 7.72, 10, 64, 5)
    mnr.connect_gates("top")
    mno.connect_gates("bottom")
    mnr.strap([0, 2, 4], "bottom")
    mno.strap([0, 2, 4], "top")
    mnr.via_strips([1, 3, 5], 6.0)
    mno.via_strips([1, 3, 5], 8.72)
    sheet.wire("Metal2", mnr.x(1), 6.0, mnr.x(5), 6.0, 0.4)
    sheet.wire("Metal2", mno.x(1), 8.72, mno.x(5), 8.72, 0.4)

    # place the cascodes MNCR and MNCO side by side on one gate bar
    mncr = Transistor(sheet, "nmos", 5.0, 14.0, 80, 8, 20)
    mnco = Transistor(sheet, "nmos", 174.9, 14.0, 80, 8, 20)
    for device in (mncr, mnco):
        device.connect_gates("top")
        device.strap(range(0, 21, 2), "bottom")
    sheet.wire("Metal1", mncr.right(), mncr.gate_y, mnco.left(), mnco.gate_y, 0.26)
    for index in range(1, 21, 2):
        mncr.tie_to_gate(index)
    mnco.via_strips(range(1, 21, 2), 16.0)
    sheet.wire("Metal2", mnco.x(1), 16.0, mnco.x(19), 16.0, 0.4)

    # join nref_g from the mirror gates to the cascode gates, then up the left side
    sheet.wire("Metal1", 8.5, mnr.gate_y, mnr.left(), mnr.gate_y, 0.26)
    jog(sheet, 8.5, mnr.gate_y, "Metal1", mncr.gate_y, "Metal1")
    riser(sheet, 8.5, mncr.gate_y, "Metal1", TRACK["nref_g"], "Metal2")

    # join each mirror drain to its cascode source
    riser(sheet, 100.0, 6.0, "Metal2", 13.45, "Metal1")
    riser(sheet, 250.0, 8.72, "Metal2", 13.45, "Metal1")

    # stack the N rhigh: dummy, RN1, RNO, dummy, left ends on VSS
    ends = [resistor(sheet, 92.0, 21.0 + 2.0 * k) for k in range(4)]
    left_x = ends[0][0][0]
    sheet.wire("Metal1", left_x, ends[0][0][1], left_x, ends[3][0][1], 0.3)
    sheet.wire("Metal1", 2.5, 24.25, left_x, 24.25, 0.3)
    (_, low_dummy), (_, rn1), (_, rno), (_, high_dummy) = ends
    sheet.via_stack(*low_dummy, "Metal1", "Metal2")
    sheet.via_stack(left_x, low_dummy[1], "Metal1", "Metal2")
    sheet.wire("Metal2", left_x, low_dummy[1], low_dummy[0], low_dummy[1], 0.4)
    sheet.wire("Metal1", high_dummy[0], high_dummy[1], high_dummy[0], N_RING[1] - 0.5, 0.3)

    # take RN1 to the MNR sources and RNO to the MNO sources
    riser(sheet, rn1[0], rn1[1], "Metal1", 4.45, "Metal1")
    sheet.wire("Metal1", rno[0], rno[1], 96.0, rno[1], 0.3)
    riser(sheet, 96.0, rno[1], "Metal1", 10.27, "Metal1")

    # bring SUM up to the pass device
    riser(sheet, 312.0, 16.0, "Metal2", 40.0, "Metal2")
    sheet.label("Metal3", 311.5, 20.0, 312.5, 21.0, "SUM")


def draw_ota(sheet):
    # place the bias and tail NMOS, sources down to the ring
    row = 33.0
    mb1 = Transistor(sheet, "nmos", 8.0, row, 1, 8)
    mb2 = Transistor(sheet, "nmos", 19.0, row, 1, 8)
    mb4 = Transistor(sheet, "nmos", 30.0, row, 1, 8)
    mt = Transistor(sheet, "nmos", 41.0, row, 6, 8, 6)
    mb7 = Transistor(sheet, "nmos", 96.0, row, 0.3, 20)
    mn1 = Transistor(sheet, "nmos", 121.0, row, 0.5, 1)
    mn2 = Transistor(sheet, "nmos", 125.0, row, 0.5, 1)
    mn4 = Transistor(sheet, "nmos", 130.0, row, 0.5, 2)
    mn3 = Transistor(sheet, "nmos", 135.0, row, 0.5, 2)
    ground = OTA_RING[0] + 0.9
    for device in (mb1, mb2, mb4, mt, mb7, mn1, mn2, mn4, mn3):
        device.connect_gates("top")
    for device in (mb1, mb2, mb4, mb7, mn4, mn3):
        device.extend([0], ground)
    mt.extend([0, 2, 4, 6], ground)
    mb1.tie_to_gate(1)
    mb7.tie_to_gate(1)
    sheet.wire("Metal1", mb1.left(), mb1.gate_y, mt.right(), mt.gate_y, 0.26)
    sheet.wire("Metal1", mb7.x(1), mn1.gate_y, mn2.right(), mn2.gate_y, 0.26)
    sheet.wire("Metal1", mn4.left(), mn4.gate_y, mn3.right(), mn3.gate_y, 0.26)

    # bring ICONVA out of the bias gate line
    riser(sheet, 11.0, mb1.gate_y, "Metal1", 38.0, "Metal3")
    sheet.label("Metal3", 10.5, 37.0, 11.5, 38.0, "ICONVA")

    # join the cascode sources b1 and b2 under the row, b1 outside b2
    middle = row + 0.25
    for (x1, x2), y in (((mn1.x(0), mn3.x(1)), 31.6), ((mn2.x(0), mn4.x(1)), 32.4)):
        jog(sheet, x1, middle, "Metal1", y, "Metal2")
        jog(sheet, x2, middle, "Metal1", y, "Metal2")
        sheet.wire("Metal2", x1, y, x2, y, 0.4)

    # join n1 from the MN1 drain to the MN3, MN4 gates
    n1_x = 133.8
    jog(sheet, mn1.x(1), middle, "Metal1", 35.2, "Metal2")
    sheet.wire("Metal2", mn1.x(1), 35.2, n1_x, 35.2, 0.4)
    jog(sheet, n1_x, mn4.gate_y, "Metal1", 35.2, "Metal2")

    # place the input pair as ABBA in its own ring, A = M1 on VSET, B = M2 on WE
    # Every gate bar is on top, so that the strips can drop to the tracks below
    # whatever the finger size.
    sheet.ring(146.0, 37.0, 167.7, 47.5)
    sheet.rect("Metal1", 166.95, ground - 0.1, 167.45, 37.5)
    quad = [Transistor(sheet, "nmos", 150.0 + 3.68 * k, 41.5, *PAIR) for k in range(4)]
    a1, b1, b2, a2 = quad
    for device in quad:
        device.connect_gates("top")
    gate_y = a1.gate_y
    tail_y, f1_y, f2_y = 40.8, 39.8, 38.8
    for device, source, drain in ((a1, 0, 1), (b1, 0, 1), (b2, 1, 0), (a2, 1, 0)):
        drain_y = f1_y if device in (a1, a2) else f2_y
        device.extend([source], tail_y)
        device.extend([drain], drain_y)
        device.via_strips([source], tail_y)
        device.via_strips([drain], drain_y)
    sheet.wire("Metal2", 149.0, tail_y, a2.x(1), tail_y, 0.4)
    sheet.wire("Metal2", a1.x(1), f1_y, a2.x(0), f1_y, 0.4)
    sheet.wire("Metal2", b1.x(1), f2_y, 164.5, f2_y, 0.4)

    # join the A gates over the B gates on Metal2, and take VSET out
    jumper_y = gate_y + 0.8
    for device in (a1, a2):
        x = (device.left() + device.right()) / 2
        jog(sheet, x, gate_y, "Metal1", jumper_y, "Metal2")
    sheet.wire("Metal2", 148.2, jumper_y, (a2.left() + a2.right()) / 2, jumper_y, 0.4)
    riser(sheet, 148.2, jumper_y, "Metal2", 47.0, "Metal3")
    sheet.label("Metal3", 147.7, 46.0, 148.7, 47.0, "VSET")

    # join the B gates on Metal1, and take WE up between them to the I_B drains
    # WE rises away from the pair's drain tracks, because its coupling to f2
    # cost more OTA bandwidth than any other wire.
    sheet.wire("Metal1", b1.left(), gate_y, b2.right(), gate_y, 0.26)
    riser(sheet, 156.86, gate_y, "Metal1", TRACK["WE"], "Metal2")

    # join the tail to the MT drains
    mt.via_strips([1, 3, 5], row + 0.5)
    sheet.wire("Metal2", mt.x(1), row + 0.5, mt.x(5), row + 0.5, 0.4)
    sheet.wire("Metal2", 149.0, 36.2, 149.0, tail_y, 0.4)
    sheet.wire("Metal2", mt.x(5), 36.2, 149.0, 36.2, 0.4)
    sheet.wire("Metal2", mt.x(5), row + 0.5, mt.x(5), 36.2, 0.4)

    # place the PMOS bias and fold sources, sources up on the well ring
    row = 52.5
    well_tap = P_RING[0] + 0.9
    mb5 = Transistor(sheet, "pmos", 99.0, row, 0.3, 10)
    mb6 = Transistor(sheet, "pmos", 112.0, row, 1, 5, 2)
    mb3 = Transistor(sheet, "pmos", 125.0, row, 0.5, 5)
    mp1 = Transistor(sheet, "pmos", 134.0, row, 2.5, 5, 5)
    mp2 = Transistor(sheet, "pmos", 163.0, row, 2.5, 5, 5)
    for device in (mb5, mb6, mb3, mp1, mp2):
        device.connect_gates("top")
    for device in (mb5, mb6, mb3, mp1, mp2):
        device.extend(range(0, len(device.strips), 2), well_tap)
    mb5.tie_to_gate(1)
    mb3.tie_to_gate(1)
    sheet.wire("Metal1", mb6.left(), mb6.gate_y, mp2.right(), mp2.gate_y, 0.26)

    # place the PMOS cascodes MC1 and MC2 over the fold sources
    mc1 = Transistor(sheet, "pmos", 144.0, 55.5, 2, 0.5)
    mc2 = Transistor(sheet, "pmos", 168.0, 55.5, 2, 0.5)
    for device in (mc1, mc2):
        device.connect_gates("top")
    sheet.wire("Metal1", mc1.left(), mc1.gate_y, mc2.right(), mc2.gate_y, 0.26)

    # join f1 and f2: fold drains, cascode sources and the pair drains
    fold_y = row + 0.25
    mp1.via_strips([1, 3, 5], fold_y)
    mp2.via_strips([1, 3, 5], fold_y)
    sheet.wire("Metal2", mp1.x(1), fold_y, mp1.x(5), fold_y, 0.4)
    sheet.wire("Metal2", 164.5, fold_y, mp2.x(5), fold_y, 0.4)
    jog(sheet, mc1.x(0), fold_y, "Metal2", 56.5, "Metal1")
    jog(sheet, mc2.x(0), fold_y, "Metal2", 56.5, "Metal1")
    riser(sheet, a1.x(1), f1_y, "Metal2", fold_y, "Metal2")
    riser(sheet, 164.5, f2_y, "Metal2", fold_y, "Metal2")

    # join n1 to the MC1 drain
    riser(sheet, n1_x, 35.2, "Metal2", 59.0, "Metal2")
    sheet.wire("Metal2", n1_x, 59.0, mc1.x(1), 59.0, 0.4)
    jog(sheet, mc1.x(1), 57.1, "Metal1", 59.0, "Metal2")

    # route vbp from the MB2 drain to the PMOS gate line
    riser(sheet, mb2.x(1), 33.5, "Metal1", 49.0, "Metal2")
    sheet.wire("Metal2", mb2.x(1), 49.0, 112.6, 49.0, 0.4)
    riser(sheet, 112.6, 49.0, "Metal2", mb6.gate_y, "Metal1")

    # route vcp from the MB4 drain to MB5 and the cascode gates
    riser(sheet, mb4.x(1), 33.5, "Metal1", 48.2, "Metal2")
    sheet.wire("Metal2", mb4.x(1), 48.2, 105.0, 48.2, 0.4)
    riser(sheet, 105.0, 48.2, "Metal2", 60.8, "Metal2")
    sheet.via_stack(105.0, mb5.gate_y, "Metal1", "Metal3")
    sheet.wire("Metal2", 105.0, 60.8, 160.0, 60.8, 0.4)
    jog(sheet, 160.0, mc1.gate_y, "Metal1", 60.8, "Metal2")

    # route vcn from the MB6 drain down to MB7 and the NMOS cascode gates
    riser(sheet, mb6.x(1), fold_y, "Metal1", mn1.gate_y, "Metal1")

    # draw CC beside the pair, top plate on OTA_OUT, bottom plate to the ring
    # The exit stays put whatever the cap's size, because the READY latch
    # takes OTA_OUT from it.
    side = CC_SIDE
    exit_x, exit_y = CC_EXIT
    x, y = exit_x - 3.4 - side, exit_y - side / 2
    sheet.pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    sheet.rect("TopMetal1", x + 0.47, exit_y - 0.85, exit_x + 1.05, exit_y + 0.85)
    sheet.via_stack(exit_x, exit_y, "Metal5", "TopMetal1", 2, 2)
    sheet.via_stack(exit_x, exit_y, "Metal3", "Metal5", 2, 2)
    sheet.rect("Metal5", x + 1.0, y - 3.0, x + 3.5, y - 0.2)
    sheet.via_stack(x + 2.25, y - 2.3, "Metal3", "Metal5", 2, 2)
    riser(sheet, x + 2.25, y - 2.3, "Metal3", OTA_RING[0] + 0.5, "Metal1", 0.6)

    # join OTA_OUT: MN2 drain, MC2 drain and CC
    out_y = 46.6
    riser(sheet, mn2.x(1), middle, "Metal1", out_y, "Metal2")
    sheet.wire("Metal2", mn2.x(1), out_y, exit_x, out_y, 0.4)
    riser(sheet, exit_x, exit_y, "Metal3", out_y, "Metal2")
    riser(sheet, mc2.x(1), out_y, "Metal2", 57.1, "Metal1")
    sheet.label("Metal3", mn2.x(1) - 0.5, 38.0, mn2.x(1) + 0.5, 39.0, "OTA_OUT")

def draw_pass(sheet):
    # place MPASS in its own well, ringed by taps on WE
    sheet.rect("NWell", 304.5, 34.5, 317.5, 46.5)
    sheet.ring(305.0, 35.0, 317.0, 46.0, well_tap=True)
    mpass = Transistor(sheet, "pmos", 310.0, 38.5, 8, 0.13, 2)
    mpass.connect_gates("top")

    # widen the gate bar, because its contacts are wider than the 0.13 um fingers
    sheet.rect("GatPoly", mpass.left() - 0.15, mpass.gate_y - 0.18, mpass.right() + 0.22, mpass.gate_y + 0.18)
    sheet.rect("Metal1", mpass.left() - 0.1, mpass.gate_y - 0.13, mpass.right() + 0.16, mpass.gate_y + 0.13)
    mpass.extend([0, 2], 35.9)
    mpass.via_strips([1], 40.0)
    sheet.wire("Metal2", mpass.x(1), 40.0, 312.0, 40.0, 0.4)

    # take GATE out, and WE up to the I_B drains
    riser(sheet, mpass.x(1), mpass.gate_y, "Metal1", 45.0, "Metal3")
    sheet.label("Metal3", mpass.x(1) - 0.5, 44.0, mpass.x(1) + 0.5, 45.0, "GATE")
    riser(sheet, 305.5, 38.3, "Metal1", TRACK["WE"], "Metal2")
    sheet.label("Metal3", 305.0, 52.0, 306.0, 53.0, "WE")


def draw_mirror(sheet):
    # place the P mirror fingers, 10u/20u each, gates on one bar below
    fingers = []
    for k, kind in enumerate(MIRROR_ORDER):
        device = Transistor(sheet, "pmos", MIRROR_X + k * MIRROR_PITCH, MIRROR_Y, 10, 20)
        device.connect_gates("bottom")
        fingers.append((kind, device))
    first, last = fingers[1][1], fingers[-2][1]
    sheet.wire("Metal1", first.left(), first.gate_y, last.right(), last.gate_y, 0.26)

    # tie the dummies to VDD and the reference as a diode
    nets = {"O": "pout_s", "X": "prep_s", "R": "pref_s"}
    drains = {"O": "WE", "X": "nref_g"}
    spans = {}
    for k, (kind, device) in enumerate(fingers):
        if kind == "D":
            device.tie_to_gate(0 if k == 0 else 1)
            device.extend([0, 1], VDD_RAIL[0] + 0.1)
            continue
        source = nets[kind]
        riser(sheet, device.x(0), 72.2, "Metal1", TRACK[source], "Metal2")
        spans.setdefault(source, []).append(device.x(0))
        if kind == "R":
            device.tie_to_gate(1)
        else:
            device.via_strips([1], TRACK[drains[kind]])
            spans.setdefault(drains[kind], []).append(device.x(1))

    # run the source and drain tracks, out to the resistors, WE and nref_g
    spans["pout_s"].append(P_STACK_X + 2.0)
    spans["prep_s"].append(P_STACK_X + 3.0)
    spans["pref_s"].append(P_STACK_X + 4.0)
    spans["WE"].append(305.5)
    spans["nref_g"].append(8.5)
    for net, xs in spans.items():
        sheet.wire("Metal2", min(xs), TRACK[net], max(xs), TRACK[net], 0.4)

    # bring ICONVP out of the gate bar
    riser(sheet, 40.0, first.gate_y, "Metal1", 59.0, "Metal3")
    sheet.label("Metal3", 39.5, 59.0, 40.5, 60.0, "ICONVP")


def draw_p_resistors(sheet):
    # stack the P rhigh, interdigitated: RPO and RPX on each side of RP3
    ends = {}
    for k in range(len(P_STACK)):
        left, right = resistor(sheet, P_STACK_X, P_STACK_Y + 2.0 * k)
        ends[k] = (left, right)
    left_x = ends[0][0][0]
    right_x = ends[0][1][0]
    y = {k: ends[k][0][1] for k in ends}

    # tie the dummies to the ring
    for x in (left_x, right_x):
        sheet.wire("Metal1", x, y[0], x, RES_RING[0] + 0.9, 0.3)
        sheet.wire("Metal1", x, y[8], x, RES_RING[1] - 0.9, 0.3)

    # feed RP1, RPO and RPX from VDD on the left
    vdd_x = left_x - 1.7
    for k in (1, 3, 5):
        sheet.wire("Metal1", vdd_x, y[k], left_x, y[k], 0.3)
        sheet.via_stack(vdd_x, y[k], "Metal1", "Metal3")
    riser(sheet, vdd_x, y[5], "Metal3", sum(VDD_RAIL) / 2, "Metal2")

    # chain RP1 to RP5: pref1 and pref3 on the right, pref2 and pref4 on the left
    sheet.wire("Metal1", right_x, y[1], right_x, y[2], 0.3)
    sheet.wire("Metal1", left_x, y[6], left_x, y[7], 0.3)
    for x, k1, k2 in ((left_x, 2, 4), (right_x, 4, 6)):
        jog(sheet, x, y[k1], "Metal1", y[k2], "Metal1")

    # take pout_s, prep_s and pref_s down to the mirror tracks
    for k, net, offset in ((3, "pout_s", 2.0), (5, "prep_s", 3.0), (7, "pref_s", 4.0)):
        x = P_STACK_X + offset
        sheet.wire("Metal1", right_x, y[k], x, y[k], 0.3)
        riser(sheet, x, y[k], "Metal1", TRACK[net], "Metal2")


def widen_gate(sheet, device):
    # widen a 0.13 um gate bar under its contact, as on MPASS
    sheet.rect("GatPoly", device.left() - 0.15, device.gate_y - 0.18, device.right() + 0.22, device.gate_y + 0.18)
    sheet.rect("Metal1", device.left() - 0.1, device.gate_y - 0.13, device.right() + 0.16, device.gate_y + 0.13)


def draw_precharge(sheet):
    # place MPRE in the mirror well, VSET on the left strip and WE on the right
    mpre = Transistor(sheet, "pmos", 200.0, 53.0, 1, 0.13)
    mpre.connect_gates("top")
    widen_gate(sheet, mpre)
    strip_y = 53.25

    # bring VSET over from the input pair on Metal2, above the OTA's tracks
    vset_x, vset_y = 199.2, 61.8
    riser(sheet, 148.2, 47.0, "Metal3", vset_y, "Metal2")
    sheet.wire("Metal2", 148.2, vset_y, vset_x, vset_y, 0.4)
    sheet.wire("Metal1", vset_x, strip_y, mpre.x(0), strip_y, 0.26)
    jog(sheet, vset_x, strip_y, "Metal1", vset_y, "Metal2")

    # take WE up to its track, and PRE_N out of the gate bar
    sheet.wire("Metal1", mpre.x(1), strip_y, 201.6, strip_y, 0.26)
    riser(sheet, 201.6, strip_y, "Metal1", TRACK["WE"], "Metal2")
    sheet.rect("Metal1", 198.2, mpre.gate_y - 0.13, mpre.left(), mpre.gate_y + 0.13)
    riser(sheet, 198.2, mpre.gate_y, "Metal1", 58.5, "Metal3")
    sheet.label("Metal3", 197.7, 57.5, 198.7, 58.5, "PRE_N")


def draw_ready(sheet):
    # set the latch tracks: Metal2 over the PMOS and the NMOS, Metal3 risers between
    upper = {"READY": 58.6, "ready_b": 59.4}
    lower = {"READY": 35.2, "ready_b": 36.0, "PRE": 36.8}
    column = {"READY": 296.0, "ready_b": 297.5, "PRE": 299.0}
    upper_ends = {net: [column[net]] for net in upper}
    lower_ends = {net: [column[net]] for net in lower}

    # place the PMOS: MDP, MIP and MKP, sources on the well ring
    row = 52.5
    well_tap = P_RING[0] + 0.9
    mdp = Transistor(sheet, "pmos", 254.0, row, 4, 0.13)
    mip = Transistor(sheet, "pmos", 264.0, row, 0.5, 0.13)
    mkp = Transistor(sheet, "pmos", 268.0, 53.0, 0.15, 20)
    for device in (mdp, mip, mkp):
        device.connect_gates("top")
        device.extend([0], well_tap)
    for device in (mdp, mip):
        widen_gate(sheet, device)

    # join OTA_OUT to the MDP gate
    sheet.wire("Metal1", mdp.left(), mdp.gate_y, 260.0, mdp.gate_y, 0.26)
    riser(sheet, 260.0, 46.6, "Metal2", mdp.gate_y, "Metal1")

    # drop the PMOS terminals onto the upper tracks
    riser(sheet, mdp.x(1), 54.5, "Metal1", upper["READY"], "Metal2")
    upper_ends["READY"].append(mdp.x(1))
    sheet.wire("Metal1", 263.2, mip.gate_y, mip.right(), mip.gate_y, 0.26)
    riser(sheet, 263.2, mip.gate_y, "Metal1", upper["READY"], "Metal2")
    sheet.wire("Metal1", mip.x(1), row + 0.25, 265.5, row + 0.25, 0.26)
    riser(sheet, 265.5, row + 0.25, "Metal1", upper["ready_b"], "Metal2")
    upper_ends["ready_b"].append(265.5)
    riser(sheet, 278.0, mkp.gate_y, "Metal1", upper["ready_b"], "Metal2")
    sheet.wire("Metal1", mkp.x(1), 53.15, 289.5, 53.15, 0.26)
    riser(sheet, 289.5, 53.15, "Metal1", upper["READY"], "Metal2")

    # place the NMOS: MCLR2 and MCLR in series, then MIN and MKN, sources down to the ring
    row = 33.0
    ground = OTA_RING[0] + 0.9
    mclr2 = Transistor(sheet, "nmos", 263.3, row, 0.15, 1)
    mclr = Transistor(sheet, "nmos", 266.0, row, 0.5, 0.13)
    mn = Transistor(sheet, "nmos", 270.0, row, 0.3, 0.13)
    mkn = Transistor(sheet, "nmos", 274.0, row, 0.15, 20)
    for device in (mclr2, mclr, mn, mkn):
        device.connect_gates("top")
    mclr2.extend([0], ground)
    for device in (mn, mkn):
        device.extend([1], ground)
    for device in (mclr, mn):
        widen_gate(sheet, device)

    # join clr_m, and bring OTA_OUT down from the compensation cap's exit to MCLR2
    sheet.wire("Metal1", mclr2.x(1), 33.15, mclr.x(0), 33.15, 0.26)
    centre = (mclr2.left() + mclr2.right()) / 2
    sheet.via_stack(centre, mclr2.gate_y, "Metal1", "Metal3")
    sheet.wire("Metal3", centre, mclr2.gate_y, centre, 37.6, 0.4)
    sheet.wire("Metal3", 260.0, 37.6, centre, 37.6, 0.4)
    sheet.wire("Metal3", 260.0, 37.6, 260.0, 38.8, 0.4)

    # take MCLR's drain to READY and its gate to PRE
    sheet.wire("Metal1", mclr.x(1), 33.25, 267.5, 33.25, 0.26)
    riser(sheet, 267.5, 33.25, "Metal1", lower["READY"], "Metal2")
    lower_ends["READY"].append(267.5)
    sheet.rect("Metal1", 265.6, mclr.gate_y - 0.13, mclr.left(), mclr.gate_y + 0.13)
    riser(sheet, 265.6, mclr.gate_y, "Metal1", lower["PRE"], "Metal2")
    lower_ends["PRE"].append(265.6)

    # drop MIN and MKN onto the lower tracks
    for device, drain_net, gate_net, gate_x in ((mn, "ready_b", "READY", 271.5), (mkn, "READY", "ready_b", 284.0)):
        drain_x = device.x(0) - 0.95
        drain_y = (device.strips[0].bottom + device.strips[0].top) / 2
        sheet.wire("Metal1", drain_x, drain_y, device.x(0), drain_y, 0.26)
        riser(sheet, drain_x, drain_y, "Metal1", lower[drain_net], "Metal2")
        lower_ends[drain_net].append(drain_x)
        if gate_x > device.right():
            sheet.rect("Metal1", device.right(), device.gate_y - 0.13, gate_x, device.gate_y + 0.13)
        riser(sheet, gate_x, device.gate_y, "Metal1", lower[gate_net], "Metal2")
        lower_ends[gate_net].append(gate_x)

    # run the tracks, and join READY and ready_b up the right side
    for tracks, spans in ((upper, upper_ends), (lower, lower_ends)):
        for net, y in tracks.items():
            sheet.wire("Metal2", min(spans[net]), y, max(spans[net]), y, 0.4)
    for net in upper:
        riser(sheet, column[net], lower[net], "Metal2", upper[net], "Metal2")
    riser(sheet, column["PRE"], lower["PRE"], "Metal2", 45.0, "Metal3")
    sheet.label("Metal3", 295.5, 42.0, 296.5, 43.0, "READY")
    sheet.label("Metal3", 298.5, 44.0, 299.5, 45.0, "PRE")

def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "stico_conveyor")
    draw_rails(sheet)
    draw_sink(sheet)
    draw_ota(sheet)
    draw_pass(sheet)
    draw_mirror(sheet)
    draw_p_resistors(sheet)
    draw_precharge(sheet)
    draw_ready(sheet)
    write(layout, sheet.cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/stico_conveyor.gds")
