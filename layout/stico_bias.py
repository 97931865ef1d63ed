# Stico bias layout

import sys

from drawing import Sheet, Transistor, pya, write


# set the floorplan (um)
TRUNK_X0 = 2.0
TRUNK_PITCH = 0.7
MAIN_X = 34.0
GAP = 2.6
TRACK_PITCH = 0.7
STUB = 0.2

# Every net has a slot at the left edge, in this order, where its label sits
# and where a net on more than one channel climbs a Metal4 trunk.
TRUNKS = [
    "VSS", "VDD", "rs", "vgs", "x1", "x2", "d1", "pgc", "ng", "pg", "kick",
    "VTH", "vsr", "vin", "fa", "fa2", "VDUMP", "VSUM", "pg2",
    "snm", "snp", "spg", "sno1", "sno2", "sno3", "snx", "snb", "snb2", "spo1", "spo3",
    "cnm", "cno1", "cno2", "cno3", "cnp", "cpg", "cpo1", "cpo3",
    "IDACP", "ICONVP", "IINTA", "IDACN", "ICONVA",
]

PORTS = ["VDD", "VSS", "VSUM", "VTH", "VDUMP", "IDACP", "IDACN", "ICONVP", "ICONVA", "IINTA"]
PROBES = ["rs", "pgc", "ng", "pg", "vin", "fa", "kick"]


class Leaf:
    def __init__(self, layout):
        self.sheet = Sheet(layout, "stico_bias")
        self.y = 0.0
        self.channels = []

    # open a channel of Metal3 tracks, the first net on top
    def channel(self, nets):
        top = self.y + 1.0 + (len(nets) - 1) * TRACK_PITCH
        tracks = {net: top - 0.5 - i * TRACK_PITCH for i, net in enumerate(nets)}
        channel = {"tracks": tracks, "reach": {}}
        self.channels.append(channel)
        self.row_y = top + 0.9
        return channel

    def drop(self, channel, net, x, y, from_metal1=True):
        # take a terminal down to its track on a Metal2 stub
        sheet = self.sheet
        track = channel["tracks"][net]
        if from_metal1:
            sheet.via("Via1", x, y)
        sheet.vwire("Metal2", x, track, y, STUB)
        sheet.via("Via2", x, track)
        low, high = channel["reach"].get(net, (x, x))
        channel["reach"][net] = (min(low, x), max(high, x))

    def mos(self, channel, kind, x, w, l, ng, drain, gate, source, y=None):
        # place a device, gate bar below, sources strapped above, and drop every terminal
        sheet = self.sheet
        y = self.row_y if y is None else y
        device = Transistor(sheet, kind, x, y, w, l, ng)
        gate_y = device.connect_gates("bottom")
        # keep the landing low, clear of the first strip of a narrow device
        sheet.rect("Metal1", device.left() - 0.9, gate_y - 0.33, device.left(), gate_y + 0.1)
        self.drop(channel, gate, device.left() - 0.7, gate_y - 0.12)

        sources = list(range(0, ng + 1, 2))
        drains = list(range(1, ng + 1, 2))
        strap_y = device.strap(sources, "top")
        riser = device.right() + 0.9
        sheet.rect("Metal1", device.x(sources[-1]), strap_y - 0.15, riser + 0.15, strap_y + 0.15)
        sheet.vwire("Metal1", riser, gate_y, strap_y + 0.15, 0.3)
        self.drop(channel, source, riser, gate_y)

        middle = (device.bottom + device.top) / 2
        device.via_strips(drains, middle)
        if w < 1:
            # widen the landing on a narrow strip to Metal1's minimum area
            for index in drains:
                sheet.rect("Metal1", device.x(index) - 0.2, middle - 0.1, device.x(index) + 0.2, middle + 0.2)
        if len(drains) > 1:
            sheet.hwire("Metal2", device.x(drains[0]), device.x(drains[-1]), middle, 0.4)
        self.drop(channel, drain, device.x(drains[0]), middle, from_metal1=False)
        device.top_y = strap_y + 0.15
        return device

    def row(self, channel, kind, devices, x=MAIN_X):
        # place a row of devices left to right, GAP apart between gates
        placed = []
        for w, l, ng, drain, gate, source in devices:
            device = self.mos(channel, kind, x, w, l, ng, drain, gate, source)
            placed.append(device)
            x = device.right() + GAP - 0.34
        self.y = max(device.top_y for device in placed) + 0.6
        return placed

    def resistor(self, channel, kind, x, y, w, l, bends, nets):
        # place a kit resistor and drop both heads, the upper one down its right side
        sheet = self.sheet
        pcell = sheet.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", b=bends)
        heads = sheet.boxes(pcell, "Metal1", x, y)
        for head, net in zip(heads, nets):
            centre = head.center()
            self.drop(channel, net, centre.x, centre.y)
        return pcell.dbbox().moved(pya.DVector(x, y))

    def finish(self):
        # run every track from its trunk to its last stub, and climb the trunks
        sheet = self.sheet
        spans = {}
        count = {}
        for channel in self.channels:
            for net in channel["reach"]:
                count[net] = count.get(net, 0) + 1
        for channel in self.channels:
            for net, (low, high) in channel["reach"].items():
                y = channel["tracks"][net]
                trunk = TRUNK_X0 + TRUNKS.index(net) * TRUNK_PITCH
                low = min(low, trunk)
                if count[net] > 1:
                    sheet.via_stack(trunk, y, "Metal3", "Metal4")
                    bottom, top = spans.get(net, (y, y))
                    spans[net] = (min(bottom, y), max(top, y))
                sheet.hwire("Metal3", low - 0.2, high + 0.2, y, 0.3)
        for net, (bottom, top) in spans.items():
            if top > bottom:
                trunk = TRUNK_X0 + TRUNKS.index(net) * TRUNK_PITCH
                sheet.vwire("Metal4", trunk, bottom, top, 0.3)

        # label ports and probed nets on their lowest track
        for net in PORTS + PROBES:
            for channel in self.channels:
                if net in channel["reach"]:
                    y = channel["tracks"][net]
                    x = TRUNK_X0 + TRUNKS.index(net) * TRUNK_PITCH
                    sheet.label("Metal3", x + 0.3, y - 0.15, x + 0.7, y + 0.15, net)
                    break

    def tie(self, channel, net, x):
        # land a ring side on a track that crosses it
        self.sheet.via_stack(x, channel["tracks"][net], "Metal1", "Metal3")
        low, high = channel["reach"].get(net, (x, x))
        channel["reach"][net] = (min(low, x), max(high, x))

    def open_ring(self):
        # start a guard ring below the rows that follow
        bottom = self.y
        self.y += 1.5
        return bottom

    def close_ring(self, bottom, placed):
        # close the ring round the rows placed since open_ring, and return its right side
        right = max(device.right() for device in placed) + 3.0
        self.sheet.ring(MAIN_X - 1.0, bottom, right, self.y + 1.0)
        self.y += 2.5
        return right

    def tap_row(self, well_tap=False):
        # leave room for a tap bar above the row, drawn once the ring's width is known
        y = self.y
        self.y += 1.5
        return (y, well_tap)


def draw_rsil(leaf, channel, x0, y0):
    # draw the reference as one rsil meander of 178 strips with two dummy strips each side
    sheet = leaf.sheet
    strips = 178
    pitch = 0.68
    length = 50.0
    for i in range(strips):
        x = x0 + i * pitch
        for name in ("PolyRes", "RES", "HeatRes"):
            sheet.rect(name, x, y0, x + 0.5, y0 + length)
        if i < strips - 1:
            bend_y = y0 + length if i % 2 == 0 else y0 - 0.5
            for name in ("PolyRes", "RES", "HeatRes"):
                sheet.rect(name, x, bend_y, x + pitch + 0.5, bend_y + 0.5)
    right = x0 + (strips - 1) * pitch
    sheet.rect("EXTBlock", x0 - 0.18, y0 - 0.68, right + 0.68, y0 + length + 0.68)

    # draw the heads at the two free bottom ends
    heads = {}
    for name, x in (("rs", x0), ("VSS", right)):
        sheet.rect("GatPoly", x, y0 - 0.35, x + 0.5, y0)
        sheet.rect("Cont", x + 0.07, y0 - 0.28, x + 0.43, y0 - 0.12)
        sheet.rect("Metal1", x + 0.02, y0 - 0.33, x + 0.48, y0 - 0.07)
        heads[name] = x + 0.25

    # place dummy strips, both heads on the ring
    dummies = [x0 - 2 * pitch, x0 - pitch, right + pitch, right + 2 * pitch]
    for x in dummies:
        sheet.pcell("rsil", x, y0, w="0.5u", l=f"{length}u")
        sheet.rect("Metal1", x + 0.02, y0 - 2.6, x + 0.48, y0 - 0.07)
        sheet.rect("Metal1", x + 0.02, y0 + length + 0.07, x + 0.48, y0 + length + 2.6)

    # ring the meander and tie its cold end to the ring
    ring = (x0 - 4.0, y0 - 3.6, right + 4.6, y0 + length + 3.6)
    sheet.ring(*ring)
    sheet.rect("Metal1", heads["VSS"] - 0.23, ring[1] + 0.5, heads["VSS"] + 0.23, y0 - 0.07)
    leaf.drop(channel, "rs", heads["rs"], y0 - 0.2)
    leaf.drop(channel, "VSS", heads["VSS"], y0 - 0.2)
    return ring


def draw_caps(leaf, channel, x, y):
    # place the MIM capacitors, top plate out to the right and bottom plate down
    sheet = leaf.sheet
    for size, top_net, bottom_net in ((18.3, "VTH", "VSS"), (18.3, "vsr", "VSS"), (14.1, "vin", "VSS"),
                                      (14.1, "fa", "VDUMP"), (8.2, "fa2", "VSUM")):
        sheet.pcell("cmim", x, y + 3.0, w=f"{size}u", l=f"{size}u")
        middle = y + 3.0 + size / 2
        sheet.rect("TopMetal1", x + size - 1.3, middle - 1.0, x + size + 4.05, middle + 1.0)
        sheet.via_stack(x + size + 3.0, middle, "Metal5", "TopMetal1", 2, 2)
        sheet.via_stack(x + size + 3.0, middle, "Metal2", "Metal5")
        leaf.drop(channel, top_net, x + size + 3.0, middle, from_metal1=False)
        sheet.rect("Metal5", x + 2.0, y + 0.4, x + 4.5, y + 2.4)
        sheet.via_stack(x + 3.25, y + 1.4, "Metal2", "Metal5")
        leaf.drop(channel, bottom_net, x + 3.25, y + 1.4, from_metal1=False)
        x += size + 8.0
    return x


def draw_bias(layout):
    leaf = Leaf(layout)
    sheet = leaf.sheet

    # draw the reference rsil at the bottom, on the channel that the long master rhighs share
    leaf.y = 1.0
    bottom_channel = leaf.channel(["rs", "VSS", "snm", "snp", "spg", "VDD"])
    bottom_base = leaf.row_y + 4.0
    ring = draw_rsil(leaf, bottom_channel, MAIN_X + 4.0, bottom_base)
    lower_right = ring[2]
    leaf.y = ring[3] + 1.5

    # draw the 1:8 pair as a common-centroid array, three MN1 pairs on the diagonal
    ring_bottom = leaf.open_ring()
    pair = (8, 5, 2)
    dummy = pair + ("VSS", "VSS", "VSS")
    for row in range(3):
        channel = leaf.channel(["vgs", "x1", "x2", "rs", "VSS"])
        a_column = 6 - 2 * row
        devices = [dummy]
        for column in range(9):
            devices.append(pair + (("x1", "vgs", "VSS") if column == a_column else ("x2", "vgs", "rs")))
        devices.append(dummy)
        placed = leaf.row(channel, "nmos", devices, MAIN_X + 2.0)
        if row == 0:
            leaf.tie(channel, "VSS", MAIN_X - 0.5)
    lower_right = max(lower_right, leaf.close_ring(ring_bottom, placed))

    # place the cascodes, the follower and the start-up NMOS
    ring_bottom = leaf.open_ring()
    channel = leaf.channel(["d1", "x1", "x2", "pgc", "VDD", "vgs", "VSS", "kick", "ng",
                            "vin", "vsr", "fa", "fa2", "VDUMP", "VSUM"])
    placed = leaf.row(channel, "nmos", [
        (24, 1, 6, "d1", "d1", "x1"),        # MN1C
        (24, 1, 6, "pgc", "d1", "x2"),       # MN2C
        (0.3, 24, 1, "VDD", "d1", "vgs"),    # MF
        (4, 10, 1, "vgs", "vgs", "VSS"),     # MFS
        (4, 1, 1, "kick", "ng", "VSS"),      # MSN
        (0.15, 4, 1, "pgc", "kick", "VSS"),  # MS
        (2, 8, 2, "vin", "vin", "vsr"),      # MNA
        (1, 8, 1, "fa", "vin", "VDUMP"),     # MNF
        (1, 8, 1, "fa2", "vin", "VSUM"),     # MNF2
    ], MAIN_X + 2.0)
    leaf.tie(channel, "VSS", MAIN_X - 0.5)
    lower_right = max(lower_right, leaf.close_ring(ring_bottom, placed))

    # place the unit degeneration rhighs under the unit array, and the VSUM rppd
    channel = leaf.channel(["sno1", "sno2", "sno3", "snx", "snb", "snb2", "spo1", "spo3", "vsr", "VSS", "VDD"])
    x = MAIN_X + 2.0
    base = leaf.row_y + 1.0
    top = base
    for nets, length, bends in ((["sno1", "VSS"], 50, 11), (["sno2", "VSS"], 50, 11), (["sno3", "VSS"], 50, 11),
                                (["snx", "VSS"], 50, 11), (["snb", "VSS"], 50.3, 1), (["snb2", "VSS"], 50.06, 5),
                                (["VDD", "spo1"], 50, 14), (["VDD", "spo3"], 50, 14)):
        box = leaf.resistor(channel, "rhigh", x, base, 0.5, length, bends, nets)
        x = box.right + 2.5
        top = max(top, box.top)
    box = leaf.resistor(channel, "rppd", x + 1.0, base, 0.5, 50, 91, ["vsr", "VSS"])
    lower_right = max(lower_right, box.right)
    leaf.y = max(top, box.top) + 1.5

    # draw the NMOS units: masters and outputs down the middle column, the rest about them
    grid = [
        ("B2", "D", "X"), ("P", "M", "P"), ("B", "O1", "B"), ("P", "M", "P"), ("B", "O2", "B"),
        ("P", "M", "P"), ("B", "O3", "B"), ("P", "M", "P"), ("D", "D", "B2"),
    ]
    units = {
        "M": ("cnm", "snm"), "O1": ("cno1", "sno1"), "O2": ("cno2", "sno2"), "O3": ("cno3", "sno3"),
        "P": ("cnp", "snp"), "B": ("VDUMP", "snb"), "B2": ("VSUM", "snb2"), "X": ("pg2", "snx"),
    }
    ring_bottom = leaf.open_ring()
    taps = []
    for names in grid:
        if names != grid[0]:
            taps.append(leaf.tap_row())
        nets = ["ng", "VSS"]
        for name in names:
            if name != "D":
                nets += [net for net in units[name] if net not in nets]
        channel = leaf.channel(nets)
        devices = []
        for name in names:
            if name == "D":
                devices.append((4, 40, 1, "VSS", "VSS", "VSS"))
            else:
                drain, source = units[name]
                devices.append((4, 40, 1, drain, "ng", source))
        placed = leaf.row(channel, "nmos", devices, MAIN_X + 2.0)
        if names == grid[0]:
            leaf.tie(channel, "VSS", MAIN_X - 0.5)
    right = leaf.close_ring(ring_bottom, placed)
    lower_right = max(lower_right, right)
    for y, well_tap in taps:
        sheet.tap_bar(MAIN_X, y, right - 1.0, y + 1.0, well_tap)

    # place the NMOS self-cascodes, outputs beside their master
    ring_bottom = leaf.open_ring()
    channel = leaf.channel(["ng", "VSS", "cno1", "IDACP", "cnm", "cno2", "ICONVP", "cnp", "pg", "cno3", "IINTA"])
    placed = leaf.row(channel, "nmos", [
        (20, 1, 2, "IDACP", "ng", "cno1"),   # MNO1C
        (80, 1, 8, "ng", "ng", "cnm"),       # MNMC
        (20, 1, 2, "ICONVP", "ng", "cno2"),  # MNO2C
        (160, 1, 16, "pg", "ng", "cnp"),     # MNPC
        (20, 1, 2, "IINTA", "ng", "cno3"),   # MNO3C
    ], MAIN_X + 2.0)
    leaf.tie(channel, "VSS", MAIN_X - 0.5)
    lower_right = max(lower_right, leaf.close_ring(ring_bottom, placed))
    leaf.y += 1.0

    # draw the PMOS well: cascodes and units in one ring, the mirrors in another
    well_bottom = leaf.y
    ring_bottom = leaf.y + 0.5
    leaf.y += 2.0
    channel = leaf.channel(["pg", "VDD", "cpo1", "IDACN", "cpg", "cpo3", "ICONVA"])
    placed = leaf.row(channel, "pmos", [
        (40, 1, 4, "IDACN", "pg", "cpo1"),   # MPO1C
        (320, 1, 32, "pg", "pg", "cpg"),     # MPGC
        (40, 1, 4, "ICONVA", "pg", "cpo3"),  # MPO3C
    ], MAIN_X + 2.0)
    leaf.tie(channel, "VDD", MAIN_X - 0.5)
    right = max(device.right() for device in placed)
    grid = [("D", "M", "M"), ("M", "O1", "M"), ("M", "O3", "M"), ("M", "M", "D")]
    units = {"M": ("cpg", "spg"), "O1": ("cpo1", "spo1"), "O3": ("cpo3", "spo3")}
    taps = []
    for names in grid:
        taps.append(leaf.tap_row(well_tap=True))
        nets = ["pg", "VDD"]
        for name in names:
            if name != "D":
                nets += [net for net in units[name] if net not in nets]
        channel = leaf.channel(nets)
        devices = []
        for name in names:
            if name == "D":
                devices.append((8, 40, 1, "VDD", "VDD", "VDD"))
            else:
                drain, source = units[name]
                devices.append((8, 40, 1, drain, "pg", source))
        placed = leaf.row(channel, "pmos", devices, MAIN_X + 2.0)
        right = max([right] + [device.right() for device in placed])
    right += 3.0
    sheet.ring(MAIN_X - 1.0, ring_bottom, right, leaf.y + 1.0, well_tap=True)
    for y, well_tap in taps:
        sheet.tap_bar(MAIN_X, y, right - 1.0, y + 1.0, well_tap)
    leaf.y += 2.5

    # place the mirror pair side by side, then the small PMOS
    ring_bottom = leaf.y
    leaf.y += 1.5
    channel = leaf.channel(["pgc", "d1", "VDD", "ng"])
    placed = leaf.row(channel, "pmos", [
        (24, 20, 3, "d1", "pgc", "VDD"),     # MP1
        (24, 20, 3, "pgc", "pgc", "VDD"),    # MP2
        (16, 20, 2, "ng", "pgc", "VDD"),     # MPM
    ], MAIN_X + 2.0)
    leaf.tie(channel, "VDD", MAIN_X - 0.5)
    right = max(device.right() for device in placed)
    leaf.y += 0.5
    channel = leaf.channel(["VTH", "kick", "VDD", "pg2", "vin", "fa", "fa2", "VDUMP", "VSUM"])
    placed = leaf.row(channel, "pmos", [
        (0.15, 10, 1, "kick", "VTH", "VDD"),  # MSP
        (0.15, 10, 1, "VTH", "VTH", "VDD"),   # MPT1
        (1, 8, 1, "pg2", "pg2", "VDD"),       # MPX
        (2, 8, 2, "vin", "pg2", "VDD"),       # MPS
        (1, 8, 1, "fa", "pg2", "VDD"),        # MPF
        (1, 8, 1, "fa2", "pg2", "VDD"),       # MPF2
        (8, 0.5, 1, "VDUMP", "fa", "VDD"),    # MPD
        (2, 0.5, 1, "VSUM", "fa2", "VDD"),    # MPD2
    ], MAIN_X + 2.0)
    right = max([right] + [device.right() for device in placed]) + 3.0
    sheet.ring(MAIN_X - 1.0, ring_bottom, right, leaf.y + 1.0, well_tap=True)
    leaf.y += 1.5
    sheet.rect("NWell", MAIN_X - 1.5, well_bottom, right + 0.5, leaf.y)
    leaf.y += 2.5

    # place the capacitors, and MPT2 in its own well on VTH
    channel = leaf.channel(["VTH", "VSS", "vsr", "vin", "fa", "VDUMP", "fa2", "VSUM"])
    x = draw_caps(leaf, channel, MAIN_X + 2.0, leaf.row_y)
    y = leaf.row_y + 1.0
    mpt2 = leaf.mos(channel, "pmos", x, 0.15, 10, 1, "VSS", "VSS", "VTH", y)
    sheet.pcell("ntap1", mpt2.left(), mpt2.top_y + 0.5, w="1u", l="1u")
    sheet.rect("Metal1", mpt2.left() + 0.08, mpt2.top_y - 0.3, mpt2.left() + 0.92, mpt2.top_y + 0.6)
    sheet.rect("NWell", mpt2.left() - 1.0, y - 1.0, mpt2.right() + 1.0, mpt2.top_y + 2.0)
    leaf.y = y + 24.0

    # stand the long master rhighs up the right edge of the NMOS groups, heads on the bottom channel
    x = lower_right + 3.0
    for nets, length in ((["snm", "VSS"], 255.0), (["snp", "VSS"], 127.1), (["VDD", "spg"], 159.1)):
        leaf.resistor(bottom_channel, "rhigh", x, bottom_base, 1.5, length, 1, nets)
        x += 5.5

    leaf.finish()
    return sheet.cell


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = draw_bias(layout)
    write(layout, cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/stico_bias.gds")
