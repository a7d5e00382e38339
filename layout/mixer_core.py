"""Mixer core layout."""

import argparse
import os
import pathlib
import subprocess
import sys
import zlib

CELL = "mixer_core"
SCRIPT = "layout/mixer_core.py"

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

FINGER_W = 5.0
GATE_L = 0.15
COLUMN = 0.29
PITCH = COLUMN + GATE_L
ISLAND_GAP = 0.55
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA_CUT = 0.15
VIA_PAD_WIDTH = 0.26
VIA_PAD_HEIGHT = 0.32
BUS_HEIGHT = 0.4
BUS_PITCH = 0.8
RING_W = 0.41
RING_GAP = 0.6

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


def snap(value):
    return round(value / 0.005) * 0.005


def top_bus_y(level):
    return FINGER_W + 0.8 + BUS_PITCH * level


def gate_bus_y(level):
    return -1.4 - BUS_PITCH * level


def cut_row(start, stop, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = int((stop - start - CUT) / pitch + 1e-9) + 1
    span = CUT + (count - 1) * pitch
    first = start + (stop - start - span) / 2 + CUT / 2
    return [first + i * pitch for i in range(count)]


class Drawing:

    def __init__(self, gdstk):
        self.gdstk = gdstk
        self.cell = gdstk.Cell(CELL)
        self.top_vias = {}
        self.gate_vias = {}
        self.labels = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(self.gdstk.rectangle(
            (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
            layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_pad(self, x, y):
        self.rect(MET1, x - VIA_PAD_WIDTH / 2, y - VIA_PAD_HEIGHT / 2, x + VIA_PAD_WIDTH / 2, y + VIA_PAD_HEIGHT / 2)
        self.square(VIA, x, y, VIA_CUT)

    def label(self, net, x, y):
        if net not in self.labels:
            self.labels[net] = (x, y)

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

    drawing = Drawing(gdstk)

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
    sides = [
        (ring_left, ring_bottom, ring_left + RING_W, ring_top, "vertical"),
        (ring_right - RING_W, ring_bottom, ring_right, ring_top, "vertical"),
        (ring_left, ring_bottom, ring_right, ring_bottom + RING_W, "horizontal"),
        (ring_left, ring_top - RING_W, ring_right, ring_top, "horizontal"),
    ]
    for x0, y0, x1, y1, direction in sides:
        drawing.rect(TAP, x0, y0, x1, y1)
        drawing.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        drawing.rect(LI, x0, y0, x1, y1)
        drawing.rect(MET1, x0, y0, x1, y1)
        if direction == "vertical":
            centre = (x0 + x1) / 2
            for y in cut_row(y0 + RING_W + 0.2, y1 - RING_W - 0.2, LICON_PITCH):
                drawing.square(LICON, centre, y, CUT)
            for y in cut_row(y0 + RING_W + 0.2, y1 - RING_W - 0.2, MCON_PITCH):
                drawing.square(MCON, centre, y, CUT)
        else:
            centre = (y0 + y1) / 2
            for cx in cut_row(x0 + 0.12, x1 - 0.12, LICON_PITCH):
                drawing.square(LICON, cx, centre, CUT)
            for cx in cut_row(x0 + 0.12, x1 - 0.12, MCON_PITCH):
                drawing.square(MCON, cx, centre, CUT)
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
    for net in ("inp", "inn", "loip_g", "loqp_g", "loin_g", "loqn_g", "ifip_c", "ifin_c", "ifqp_c", "ifqn_c",
                "csp", "csn", "vss"):
        lx, ly = drawing.labels[net]
        drawing.cell.add(gdstk.Label(net, (snap(lx), snap(ly)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # write the GDS
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    width = ring_right - ring_left
    height = ring_top - ring_bottom
    print(f"{SCRIPT}: wrote {gds_path} ({width:.2f} x {height:.2f} um)")


def png_with_text(data, key, text):
    """Insert one tEXt chunk after IHDR."""
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = len(body).to_bytes(4, "big") + b"tEXt" + body
    chunk += zlib.crc32(b"tEXt" + body).to_bytes(4, "big")
    ihdr_end = 8 + 4 + 4 + 13 + 4
    return data[:ihdr_end] + chunk + data[ihdr_end:]


def render(gds_path, png_path, width_px):
    import klayout.db as db
    import klayout.lay as lay

    # load the layout with a caption below it
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds_path), False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    caption_layer = layout.layer(255, 0)
    generator = db.TextGenerator.default_generator()
    caption = generator.text(f"{CELL}, drawn by {SCRIPT}", layout.dbu, 0.8)
    caption.move(db.Point(int(box.left / layout.dbu), int((box.bottom - 1.8) / layout.dbu)))
    top.shapes(caption_layer).insert(caption)

    # colour the layers
    colours = {
        DIFF: 0x2ca02c, TAP: 0x8c564b, POLY: 0xd62728, LICON: 0x000000, LI: 0x9467bd,
        MCON: 0x333333, MET1: 0x1f77b4, VIA: 0x111111, MET2: 0xff7f0e, NSDM: 0xbcbd22,
        PSDM: 0xe377c2, NPC: 0x17becf, MET1_LABEL: 0x000000, (255, 0): 0x000000,
    }
    view.clear_layers()
    for (layer, datatype), colour in colours.items():
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if (layer, datatype) in (LICON, MCON, VIA, (255, 0)) else 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # save the picture with its generator
    height_px = int(width_px * (box.height() + 3.0) / (box.width() + 1.0))
    pixels = view.get_pixels_with_options(width_px, height_px, 0, 1, 0.0, db.DBox())
    data = png_with_text(pixels.to_png_data(), "Software", SCRIPT)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    png_path.write_bytes(data)
    print(f"{SCRIPT}: wrote {png_path} ({width_px} x {height_px} px)")


def main():
    parser = argparse.ArgumentParser(description="Draw the mixer core in common centroid.")
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds/mixer_core.gds"))
    parser.add_argument("--png", type=pathlib.Path, default=pathlib.Path("doc/mixer_core_layout.png"))
    parser.add_argument("--render-only", action="store_true")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if args.render_only:
        render(args.gds, args.png, args.width)
        return
    draw(args.gds)

    # render in the Python that has the klayout module
    if args.png:
        python = os.environ.get("PYTHON_EXE", "python3")
        command = [python, __file__, "--render-only", "--gds", str(args.gds), "--png", str(args.png),
                   "--width", str(args.width)]
        if subprocess.run(command).returncode != 0:
            sys.exit(f"{SCRIPT}: rendering {args.png} failed")


if __name__ == "__main__":
    main()
