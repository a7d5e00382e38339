"""Mixer core layout."""

from devices import (COLUMN, CUT, DIFF, GATE_L, LI, LICON, LICON_PITCH, MCON, MCON_PITCH, MET1, MET2, NPC, NSDM,
                     PITCH, POLY, RING_GAP, RING_W, VIA_PAD_HEIGHT, Drawing, cut_row, main)

CELL = "mixer_core"
SCRIPT = "layout/mixer_core.py"

FINGER_W = 5.0
ISLAND_GAP = 0.55
BUS_HEIGHT = 0.4
BUS_PITCH = 0.8

# gate bar and its contacts below the diffusion
BAR_TOP = -0.40
BAR_BOTTOM = -0.75
GATE_CONTACT_Y = -0.575

# bus levels above (sources and drains) and below (gates)
# Both stacks are mirror-symmetric about their middle, with vss outermost, so that each net of a
# differential pair has a mirror image for a neighbour on either side.
TOP_BUSES = {"csp": 1, "ifip_c": 2, "ifqp_c": 3, "ifqn_c": 4, "ifin_c": 5, "csn": 6}
TOP_SHIELDS = (0, 7)
GATE_BUSES = {"inp": 1, "loip_g": 1, "loqp_g": 2, "loqn_g": 3, "loin_g": 4, "inn": 4}
GATE_SHIELDS = (0, 5)
PAIRS = [("csp", "csn"), ("ifip_c", "ifin_c"), ("ifqp_c", "ifqn_c"), ("inp", "inn"),
         ("loip_g", "loin_g"), ("loqp_g", "loqn_g")]
QUAD_GATES = ("loip_g", "loqp_g", "loqn_g", "loin_g")

# every column runs past the highest signal bus and every gate stub past the lowest,
# so that each net of a differential pair carries the same wire and crossings
COLUMN_TOP_LEVEL = 6
STUB_BOTTOM_LEVEL = 4
OVERHANG = 0.1

# switches in row order, the second half mirroring the first
# The units stand in groups of four between dummies. Over the row every LO phase has each of the
# other three phases and a dummy twice for a neighbour, as does every output, and each group sits
# on csp or csn alone.
SWITCHES = {
    "xm7": ("loip_g", "csp", "ifip_c"),
    "xm8": ("loqp_g", "csp", "ifqp_c"),
    "xm9": ("loin_g", "csp", "ifin_c"),
    "xm10": ("loqn_g", "csp", "ifqn_c"),
    "xm11": ("loip_g", "csn", "ifin_c"),
    "xm12": ("loqp_g", "csn", "ifqn_c"),
    "xm13": ("loin_g", "csn", "ifip_c"),
    "xm14": ("loqn_g", "csn", "ifqp_c"),
}
SWITCH_GROUPS = [["xm7a", "xm8a", "xm10a", "xm9a"], ["xm12a", "xm13a", "xm11a", "xm14a"],
                 ["xm14b", "xm11b", "xm13b", "xm12b"], ["xm9b", "xm10b", "xm8b", "xm7b"]]
DUMMY = ("vss", ["vss", "vss", "vss"])


def switch_unit(name):
    gate, source, drain = SWITCHES[name[:-1]]
    return name, gate, [source, drain, source]


# units in row order: name, gate, source and drain columns
# M5 and M6 are ABBA with a dummy in the middle, so that each of them has a dummy on one side and
# the other on the other, and csp faces csn across both gaps between them.
ROW = [
    ("dummy_left", *DUMMY),
    ("xm5a", "inp", ["vss", "csp", "vss", "csp"]),
    ("xm6a", "inn", ["csn", "vss", "csn", "vss"]),
    ("dummy_middle", *DUMMY),
    ("xm6b", "inn", ["vss", "csn", "vss", "csn"]),
    ("xm5b", "inp", ["csp", "vss", "csp", "vss"]),
]
for group_index, group in enumerate(SWITCH_GROUPS):
    ROW.append((f"dummy_{group_index}", *DUMMY))
    ROW.extend(switch_unit(name) for name in group)
ROW.append(("dummy_right", *DUMMY))


def top_bus_y(level):
    return FINGER_W + 0.8 + BUS_PITCH * level


def gate_bus_y(level):
    return -1.4 - BUS_PITCH * level


class MixerDrawing(Drawing):

    def __init__(self, gdstk):
        super().__init__(gdstk, CELL)
        self.top_vias = {}
        self.gate_vias = {}

    # one source or drain column, contacted up to met1
    def column(self, x, net, top):
        centre = x + COLUMN / 2
        licon_rows = cut_row(0.06, FINGER_W - 0.06, LICON_PITCH)
        for y in licon_rows:
            self.square(LICON, centre, y, CUT)
        li_bottom = licon_rows[0] - CUT / 2 - 0.08
        li_top = licon_rows[-1] + CUT / 2 + 0.08
        self.rect(LI, centre - CUT / 2, li_bottom, centre + CUT / 2, li_top)
        mcons = cut_row(li_bottom, li_top, MCON_PITCH)
        for y in mcons:
            self.square(MCON, centre, y, CUT)
        via_y = top_bus_y(TOP_SHIELDS[0] if net == "vss" else TOP_BUSES[net])
        top = max(top, via_y + VIA_PAD_HEIGHT / 2)
        self.rect(MET1, centre - 0.115, mcons[0] - CUT / 2 - 0.06, centre + 0.115, top)
        self.via_pad(centre, via_y)
        self.top_vias.setdefault(net, []).append(centre)
        self.label(net, centre, via_y)

    # one unit: its own diffusion island, fingers joined by a poly bar below
    def unit(self, x, gate, columns):
        top = top_bus_y(COLUMN_TOP_LEVEL) + BUS_HEIGHT / 2 + OVERHANG
        fingers = len(columns) - 1
        island_right = x + fingers * PITCH + COLUMN
        self.rect(DIFF, x, 0, island_right, FINGER_W)
        for index, net in enumerate(columns):
            self.column(x + index * PITCH, net, top)
        for index in range(fingers):
            gate_x = x + COLUMN + index * PITCH
            self.rect(POLY, gate_x, BAR_TOP, gate_x + GATE_L, FINGER_W + 0.13)
        self.rect(POLY, x, BAR_BOTTOM, island_right, BAR_TOP)

        # contact the bar through npc
        licons = cut_row(x + 0.08, island_right - 0.08, LICON_PITCH)
        for cx in licons:
            self.square(LICON, cx, GATE_CONTACT_Y, CUT)
        li_left = licons[0] - CUT / 2 - 0.08
        li_right = licons[-1] + CUT / 2 + 0.08
        self.rect(LI, li_left, GATE_CONTACT_Y - 0.165, li_right, GATE_CONTACT_Y + 0.165)
        mcons = cut_row(li_left, li_right, MCON_PITCH)
        for cx in mcons:
            self.square(MCON, cx, GATE_CONTACT_Y, CUT)
        strip_left = mcons[0] - CUT / 2 - 0.06
        strip_right = mcons[-1] + CUT / 2 + 0.06
        self.rect(MET1, strip_left, GATE_CONTACT_Y - 0.115, strip_right, GATE_CONTACT_Y + 0.115)

        # drop a stub to the gate bus, or a dummy's to the inner shield
        centre = (x + island_right) / 2
        if gate == "vss":
            via_y = gate_bus_y(GATE_SHIELDS[0])
            bottom = via_y - VIA_PAD_HEIGHT / 2
        else:
            via_y = gate_bus_y(GATE_BUSES[gate])
            bottom = gate_bus_y(STUB_BOTTOM_LEVEL) - BUS_HEIGHT / 2 - OVERHANG
        self.rect(MET1, centre - 0.115, min(bottom, via_y - VIA_PAD_HEIGHT / 2), centre + 0.115, GATE_CONTACT_Y)
        self.via_pad(centre, via_y)
        if gate != "vss":
            self.gate_vias.setdefault(gate, []).append(centre)
            self.label(gate, centre, via_y)


def draw(gds_path):
    import gdstk

    drawing = MixerDrawing(gdstk)

    # place the row
    print(f"{SCRIPT}: placing {len(ROW)} units")
    x = 0.0
    for name, gate, columns in ROW:
        drawing.unit(x, gate, columns)
        x += (len(columns) - 1) * PITCH + COLUMN + ISLAND_GAP
    row_right = x - ISLAND_GAP
    drawing.rect(NSDM, -0.125, -0.125, row_right + 0.125, FINGER_W + 0.125)
    drawing.rect(NPC, -0.1, GATE_CONTACT_Y - 0.185, row_right + 0.1, GATE_CONTACT_Y + 0.185)

    # draw the guard ring
    ring_left = -RING_GAP - RING_W
    ring_right = row_right + RING_GAP + RING_W
    ring_top = top_bus_y(TOP_SHIELDS[1]) + BUS_HEIGHT / 2 + RING_GAP + RING_W
    ring_bottom = gate_bus_y(GATE_SHIELDS[1]) - BUS_HEIGHT / 2 - RING_GAP - RING_W
    drawing.guard_ring(ring_left, ring_bottom, ring_right, ring_top)
    drawing.label("vss", ring_left + RING_W / 2, (ring_bottom + ring_top) / 2)

    # run the shields from ring side to ring side
    sides_x = (ring_left + RING_W / 2, ring_right - RING_W / 2)
    shield_ys = [top_bus_y(level) for level in TOP_SHIELDS] + [gate_bus_y(level) for level in GATE_SHIELDS]
    for y in shield_ys:
        for side in sides_x:
            drawing.via_pad(side, y)
        drawing.rect(MET2, sides_x[0] - 0.3, y - BUS_HEIGHT / 2, sides_x[1] + 0.3, y + BUS_HEIGHT / 2)

    # give both nets of a pair the same bus length
    # The four LO buses share one length, so that I and Q see the same wire too.
    extent = {}
    for first, second in PAIRS:
        xs = drawing.top_vias.get(first, []) + drawing.gate_vias.get(first, [])
        xs += drawing.top_vias.get(second, []) + drawing.gate_vias.get(second, [])
        extent[first] = extent[second] = (min(xs) - 0.3, max(xs) + 0.3)
    quad_xs = [x for gate in QUAD_GATES for x in drawing.gate_vias[gate]]
    for gate in QUAD_GATES:
        extent[gate] = (min(quad_xs) - 0.3, max(quad_xs) + 0.3)
    output_xs = [x for net in ("ifip_c", "ifqp_c", "ifqn_c", "ifin_c") for x in drawing.top_vias[net]]
    for net in ("ifip_c", "ifqp_c", "ifqn_c", "ifin_c"):
        extent[net] = (min(output_xs) - 0.3, max(output_xs) + 0.3)

    # run the buses on met2
    for bus, level in TOP_BUSES.items():
        y = top_bus_y(level)
        drawing.rect(MET2, extent[bus][0], y - BUS_HEIGHT / 2, extent[bus][1], y + BUS_HEIGHT / 2)
    for gate, level in GATE_BUSES.items():
        y = gate_bus_y(level)
        drawing.rect(MET2, extent[gate][0], y - BUS_HEIGHT / 2, extent[gate][1], y + BUS_HEIGHT / 2)

    # label every port on met1
    drawing.write_labels(("inp", "inn", "loip_g", "loqp_g", "loin_g", "loqn_g", "ifip_c", "ifin_c", "ifqp_c",
                          "ifqn_c", "csp", "csn", "vss"))

    # write the GDS
    drawing.write(gds_path)
    width = ring_right - ring_left
    height = ring_top - ring_bottom
    print(f"{SCRIPT}: wrote {gds_path} ({width:.2f} x {height:.2f} um)")


if __name__ == "__main__":
    main("Draw the mixer core in common centroid.", CELL, SCRIPT, draw, 800)
