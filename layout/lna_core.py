"""LNA core layout."""

from devices import (COLUMN, CUT, DIFF, LI, LICON, LICON_PITCH, MCON, MCON_PITCH, MET1, MET2, NPC, NSDM, POLY,
                     PSDM, RING_GAP, RING_W, TAP, VIA, VIA_CUT, Drawing, cut_row, main)

CELL = "lna_core"
SCRIPT = "layout/lna_core.py"
PORTS = ("g1", "s", "pri", "dump", "g3", "s3", "s3x", "hgf", "hgbf", "hgb4", "bsh", "bs1", "bs2", "bpg", "bp",
         "vdd", "vss")

# gate bar and its contacts, from the diffusion edge
BAR_NEAR = 0.40
BAR_FAR = 0.75
GATE_CONTACT = 0.575
POLY_END = 0.13
STRAP_HALF = 0.115

# vias in a column or a row
VIA_PITCH = 0.32
VIA_X_MARGIN = 0.13
VIA_Y_MARGIN = 0.16

# met2 strips over the diffusion, a source strip and a drain strip
STRIP_EDGE = 0.1
STRIP_GAP = 0.3
STRIP_OVERHANG = 0.1

ISLAND_GAP = 1.0
M1_SIDE_BAR = (0.2, 0.5)

# M1 row below, the cascodes and switches above
# M1 is centred under the gap between M2d and M2, so that d1 rises to both through the same met2.
# The gap between the rows holds both gate bands and the tap strip halfway between them.
M1_FINGER_W = 10.0
UPPER_FINGER_W = 20.0
ROW_GAP = 3.0
UPPER_Y = M1_FINGER_W + ROW_GAP

# devices of the upper row, left to right
# name, fingers, finger width, length, gate, first and second column nets, lower and upper strip nets
# Neighbours share a strip or a strap where they share a net: M3 and M4 share d3 below, M4, M4's
# drain lift and M2 share pri above, and the two bypass shunts share bp and vss.
UPPER_ROW = [
    ("xmshg", 1, UPPER_FINGER_W, 0.15, "bp", ("g1", "vss"), ("g1", "vss")),
    ("xmshb", 5, UPPER_FINGER_W, 0.15, "bp", ("vss", "bsh"), ("bsh", "vss")),
    ("xmbyp", 5, UPPER_FINGER_W, 0.15, "bpg", ("bs1", "bs2"), ("bs1", "bs2")),
    ("xm2d", 10, UPPER_FINGER_W, 0.15, "hgbf", ("d1", "dump"), ("d1", "dump")),
    ("xm2", 10, UPPER_FINGER_W, 0.15, "hgf", ("d1", "pri"), ("d1", "pri")),
    ("xmpu3", 1, 1.0, 0.5, "hgf", ("vdd", "d3"), ("d3", None)),
    ("xm4", 6, UPPER_FINGER_W, 0.15, "hgb4", ("d3", "pri"), ("d3", "pri")),
    ("xm3", 9, UPPER_FINGER_W, 0.15, "g3", ("d3", "s3"), ("d3", "s3")),
    ("xmsw3", 5, UPPER_FINGER_W, 0.15, "hgb4", ("s3x", "vss"), ("s3x", "vss")),
]
M1 = ("xm1", 40, M1_FINGER_W, 0.15, "g1", ("s", "d1"), ("s", "d1"))


def island_width(fingers, length):
    return fingers * (COLUMN + length) + COLUMN


def spread(start, stop, pitch):
    """Centres at pitch filling start to stop, centred."""
    count = int((stop - start) / pitch + 1e-9) + 1
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


class Device:

    def __init__(self, spec, x, y, row_height, both_ends=False):
        self.name, self.fingers, self.finger_w, self.length, self.gate, column_nets, strip_nets = spec
        self.x = x
        self.y = y
        self.right = x + island_width(self.fingers, self.length)
        self.top = y + self.finger_w
        self.both_ends = both_ends
        self.columns = [column_nets[index % 2] for index in range(self.fingers + 1)]
        # split the row's height, not the device's, so that a short device meets its neighbours' strips
        middle = y + row_height / 2
        self.strips = {}
        if strip_nets[0]:
            self.strips[strip_nets[0]] = (y + STRIP_EDGE, middle - STRIP_GAP / 2)
        if strip_nets[1]:
            self.strips[strip_nets[1]] = (middle + STRIP_GAP / 2, y + row_height - STRIP_EDGE)
        self.lower_contact = y - GATE_CONTACT
        self.upper_contact = self.top + GATE_CONTACT
        self.strap = {}

    def column_x(self, index):
        return self.x + index * (COLUMN + self.length) + COLUMN / 2

    @property
    def centre(self):
        return (self.x + self.right) / 2


class CoreDrawing(Drawing):

    def __init__(self, gdstk):
        super().__init__(gdstk, CELL)

    def via_column(self, x, y_start, y_stop):
        ys = spread(y_start, y_stop, VIA_PITCH)
        self.rect(MET1, x - VIA_X_MARGIN, ys[0] - VIA_Y_MARGIN, x + VIA_X_MARGIN, ys[-1] + VIA_Y_MARGIN)
        for y in ys:
            self.square(VIA, x, y, VIA_CUT)
        return ys

    def via_row(self, x_centre, y, count):
        xs = [x_centre + (index - (count - 1) / 2) * VIA_PITCH for index in range(count)]
        self.rect(MET1, xs[0] - VIA_X_MARGIN, y - VIA_Y_MARGIN, xs[-1] + VIA_X_MARGIN, y + VIA_Y_MARGIN)
        for x in xs:
            self.square(VIA, x, y, VIA_CUT)

    # one source or drain column, contacted up to met1 and through vias to its own strip
    def column(self, device, index):
        net = device.columns[index]
        centre = device.column_x(index)
        licon_rows = cut_row(device.y + 0.06, device.top - 0.06, LICON_PITCH)
        for y in licon_rows:
            self.square(LICON, centre, y, CUT)
        li_bottom = licon_rows[0] - CUT / 2 - 0.08
        li_top = licon_rows[-1] + CUT / 2 + 0.08
        self.rect(LI, centre - CUT / 2, li_bottom, centre + CUT / 2, li_top)
        mcons = cut_row(li_bottom, li_top, MCON_PITCH)
        for y in mcons:
            self.square(MCON, centre, y, CUT)
        self.rect(MET1, centre - 0.115, mcons[0] - CUT / 2 - 0.06, centre + 0.115, mcons[-1] + CUT / 2 + 0.06)
        if net in device.strips:
            bottom, top = device.strips[net]
            bottom = max(bottom, device.y) + VIA_Y_MARGIN
            top = min(top, device.top) - VIA_Y_MARGIN
            ys = self.via_column(centre, bottom, top)
            self.label(net, centre, (ys[0] + ys[-1]) / 2)
        else:
            self.label(net, centre, (device.y + device.top) / 2)

    # a gate bar with its contacts and met1 strap
    def gate_bar(self, device, contact_y):
        sign = 1 if contact_y > device.y else -1
        edge = device.top if sign > 0 else device.y
        self.rect(POLY, device.x, edge + sign * BAR_NEAR, device.right, edge + sign * BAR_FAR)
        licons = cut_row(device.x + 0.08, device.right - 0.08, LICON_PITCH)
        for cx in licons:
            self.square(LICON, cx, contact_y, CUT)
        li_left = licons[0] - CUT / 2 - 0.08
        li_right = licons[-1] + CUT / 2 + 0.08
        self.rect(LI, li_left, contact_y - 0.165, li_right, contact_y + 0.165)
        mcons = cut_row(li_left, li_right, MCON_PITCH)
        for cx in mcons:
            self.square(MCON, cx, contact_y, CUT)
        strap = (mcons[0] - CUT / 2 - 0.06, mcons[-1] + CUT / 2 + 0.06)
        self.rect(MET1, strap[0], contact_y - STRAP_HALF, strap[1], contact_y + STRAP_HALF)
        device.strap[contact_y] = strap

    def device(self, device):
        self.rect(DIFF, device.x, device.y, device.right, device.top)
        for index in range(len(device.columns)):
            self.column(device, index)

        # draw the fingers, to the upper bar too where the gate is contacted at both ends
        finger_top = device.top + (BAR_NEAR if device.both_ends else POLY_END)
        for index in range(device.fingers):
            gate_x = device.x + COLUMN + index * (COLUMN + device.length)
            self.rect(POLY, gate_x, device.y - BAR_NEAR, gate_x + device.length, finger_top)
        self.gate_bar(device, device.lower_contact)
        if device.both_ends:
            self.gate_bar(device, device.upper_contact)
        strap = device.strap[device.lower_contact]
        self.label(device.gate, (strap[0] + strap[1]) / 2, device.lower_contact)

        # run the strips on met2
        for bottom, top in device.strips.values():
            self.rect(MET2, device.x - STRIP_OVERHANG, bottom, device.right + STRIP_OVERHANG, top)

    def join_straps(self, left, right):
        y = left.lower_contact
        self.rect(MET1, left.strap[y][1] - 0.1, y - STRAP_HALF, right.strap[y][0] + 0.1, y + STRAP_HALF)


def draw(gds_path):
    import gdstk

    drawing = CoreDrawing(gdstk)

    # place the upper row
    upper = []
    x = 0.0
    for spec in UPPER_ROW:
        device = Device(spec, x, UPPER_Y, UPPER_FINGER_W)
        upper.append(device)
        x = device.right + ISLAND_GAP
    row = {device.name: device for device in upper}

    # centre M1 under the M2d and M2 pair
    pair_centre = (row["xm2d"].right + row["xm2"].x) / 2
    m1 = Device(M1, pair_centre - island_width(M1[1], M1[3]) / 2, 0.0, M1_FINGER_W, both_ends=True)
    print(f"{SCRIPT}: placing M1 ({m1.fingers} fingers) and {len(upper)} devices above it")
    for device in [m1] + upper:
        drawing.device(device)

    # implants and npc over each row and gate band
    for left, right, bottom, top in ((m1.x, m1.right, m1.y, m1.top),
                                     (upper[0].x, upper[-1].right, UPPER_Y, UPPER_Y + UPPER_FINGER_W)):
        drawing.rect(NSDM, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    for left, right, contact in ((m1.x, m1.right, m1.lower_contact), (m1.x, m1.right, m1.upper_contact),
                                 (upper[0].x, upper[-1].right, upper[0].lower_contact)):
        drawing.rect(NPC, left - 0.1, contact - 0.185, right + 0.1, contact + 0.185)

    # join M1's two gate straps at both ends of its row
    for side in (-1, 1):
        edge = m1.x if side < 0 else m1.right
        near, far = edge + side * M1_SIDE_BAR[0], edge + side * M1_SIDE_BAR[1]
        drawing.rect(MET1, near, m1.lower_contact - STRAP_HALF, far, m1.upper_contact + STRAP_HALF)
        for contact in (m1.lower_contact, m1.upper_contact):
            strap = m1.strap[contact]
            end = strap[0] if side < 0 else strap[1]
            drawing.rect(MET1, end, contact - STRAP_HALF, far, contact + STRAP_HALF)

    # share the straps of neighbours on one gate
    drawing.join_straps(row["xmshg"], row["xmshb"])
    drawing.join_straps(row["xm2"], row["xmpu3"])

    # raise d1 from M1 to M2d and M2 in one wide met2 piece
    d1_bottom = m1.strips["d1"][0]
    d1_top = row["xm2"].strips["d1"][1]
    drawing.rect(MET2, row["xm2d"].x - STRIP_OVERHANG, d1_bottom, row["xm2"].right + STRIP_OVERHANG, d1_top)

    # run pri over the drain lift from M2 to M4, and d3 from M4 to the lift's source
    pri_bottom, pri_top = row["xm2"].strips["pri"]
    drawing.rect(MET2, row["xm2"].right, pri_bottom, row["xm4"].x, pri_top)
    d3_bottom, d3_top = row["xm4"].strips["d3"]
    drawing.rect(MET2, row["xmpu3"].right, d3_bottom, row["xm4"].x, d3_top)
    drawing.rect(MET2, row["xm4"].right, d3_bottom, row["xm3"].x, d3_top)

    # drop g1 from M1's gate hold to the height of M1's upper strap
    hold = row["xmshg"]
    drawing.rect(MET2, hold.x - STRIP_OVERHANG, m1.upper_contact - 0.2, hold.right + STRIP_OVERHANG,
                 hold.strips["g1"][1])
    drawing.via_row(hold.centre, m1.upper_contact, 2)

    # run g1 on met1 to M1's side bar, since M1 is narrower than the upper row
    drawing.rect(MET1, hold.centre, m1.upper_contact - STRAP_HALF, m1.x - M1_SIDE_BAR[0],
                 m1.upper_contact + STRAP_HALF)

    # carry hgb4 from M4's strap to the source switch's on met2, under M3's strap
    contact = row["xm4"].lower_contact
    for name in ("xm4", "xmsw3"):
        drawing.via_row(row[name].centre, contact, 2)
    drawing.rect(MET2, row["xm4"].centre - 0.4, contact - 0.2, row["xmsw3"].centre + 0.4, contact + 0.2)

    # draw the guard ring around everything, with a tap strip between the rows
    box = drawing.cell.bounding_box()
    ring_left = box[0][0] - RING_GAP - RING_W
    ring_bottom = box[0][1] - RING_GAP - RING_W
    ring_right = box[1][0] + RING_GAP + RING_W
    ring_top = box[1][1] + RING_GAP + RING_W
    drawing.guard_ring(ring_left, ring_bottom, ring_right, ring_top)
    tap_y = (m1.top + UPPER_Y) / 2
    tap_bottom = tap_y - RING_W / 2
    tap_top = tap_y + RING_W / 2
    drawing.rect(TAP, ring_left, tap_bottom, ring_right, tap_top)
    drawing.rect(PSDM, ring_left - 0.125, tap_bottom - 0.125, ring_right + 0.125, tap_top + 0.125)
    drawing.rect(LI, ring_left, tap_bottom, ring_right, tap_top)
    drawing.rect(MET1, ring_left, tap_bottom, ring_right, tap_top)
    for cx in cut_row(ring_left + RING_W + 0.12, ring_right - RING_W - 0.12, LICON_PITCH):
        drawing.square(LICON, cx, tap_y, CUT)
    for cx in cut_row(ring_left + RING_W + 0.12, ring_right - RING_W - 0.12, MCON_PITCH):
        drawing.square(MCON, cx, tap_y, CUT)
    drawing.label("vss", ring_left + RING_W / 2, (ring_bottom + ring_top) / 2)

    # take the shunts' and the source switch's vss strips to the ring sides
    for device, side_x in ((row["xmshg"], ring_left + RING_W / 2), (row["xmsw3"], ring_right - RING_W / 2)):
        bottom, top = device.strips["vss"]
        end = device.x - STRIP_OVERHANG if side_x < device.x else device.right + STRIP_OVERHANG
        drawing.rect(MET2, min(end, side_x - 0.2), bottom, max(end, side_x + 0.2), top)
        drawing.via_column(side_x, bottom + VIA_Y_MARGIN, top - VIA_Y_MARGIN)
    drawing.rect(MET2, row["xmshg"].right, row["xmshg"].strips["vss"][0], row["xmshb"].x,
                 row["xmshg"].strips["vss"][1])

    # label every port on met1
    drawing.write_labels(PORTS)

    # write the GDS
    drawing.write(gds_path)
    width = ring_right - ring_left
    height = ring_top - ring_bottom
    transistors = m1.fingers + sum(device.fingers for device in upper)
    print(f"{SCRIPT}: wrote {gds_path} ({width:.2f} x {height:.2f} um, {transistors} fingers, no dummies)")


if __name__ == "__main__":
    main("Draw the LNA core.", CELL, SCRIPT, draw, 640)
