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
TOP_BUSES = {"vss": 0, "csp": 1, "ifp": 2, "ifn": 3, "csn": 4}
GATE_BUSES = {"inp": 0, "lop_g": 0, "inn": 1, "lon_g": 1}
PAIRS = [("csp", "csn"), ("ifp", "ifn"), ("inp", "inn"), ("lop_g", "lon_g")]

# every column runs to the highest bus and every gate stub to the lowest,
# so that each net of a differential pair carries the same wire
COLUMN_TOP_LEVEL = 4
STUB_BOTTOM_LEVEL = 1

# units in row order: name, gate, source and drain columns
# M5 and M6 are ABBA, the quad pairs are mirrored about the row's centre
ROW = [
    ("dummy_left", "vss", ["vss", "vss", "vss"]),
    ("xm5a", "inp", ["vss", "csp", "vss", "csp"]),
    ("xm6a", "inn", ["vss", "csn", "vss", "csn"]),
    ("xm6b", "inn", ["csn", "vss", "csn", "vss"]),
    ("xm5b", "inp", ["csp", "vss", "csp", "vss"]),
    ("xm7a", "lop_g", ["csp", "ifp_c", "csp"]),
    ("xm8a", "lon_g", ["csp", "ifn_c", "csp"]),
    ("xm9a", "lon_g", ["csn", "ifp_c", "csn"]),
    ("xm10a", "lop_g", ["csn", "ifn_c", "csn"]),
    ("xm10b", "lop_g", ["csn", "ifn_c", "csn"]),
    ("xm9b", "lon_g", ["csn", "ifp_c", "csn"]),
    ("xm8b", "lon_g", ["csp", "ifn_c", "csp"]),
    ("xm7b", "lop_g", ["csp", "ifp_c", "csp"]),
    ("dummy_right", "vss", ["vss", "vss", "vss"]),
]

BUS_NAME = {"ifp_c": "ifp", "ifn_c": "ifn"}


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
    def column(self, x, net, top_level):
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
        bus = BUS_NAME.get(net, net)
        via_y = top_bus_y(TOP_BUSES[bus])
        top = max(top_bus_y(top_level), via_y) + VIA_PAD_HEIGHT / 2
        self.rect(MET1, centre - 0.115, mcons[0] - CUT / 2 - 0.06, centre + 0.115, top)
        self.via_pad(centre, via_y)
        self.top_vias.setdefault(bus, []).append(centre)
        self.label(net, centre, via_y)

    # one unit: its own diffusion island, fingers joined by a poly bar below
    def unit(self, x, gate, columns):
        top_level = 0 if gate == "vss" else COLUMN_TOP_LEVEL
        fingers = len(columns) - 1
        island_right = x + fingers * PITCH + COLUMN
        self.rect(DIFF, x, 0, island_right, FINGER_W)
        for index, net in enumerate(columns):
            self.column(x + index * PITCH, net, top_level)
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
        if gate == "vss":
            return strip_left, strip_right

        # drop a stub to the gate bus
        centre = (x + island_right) / 2
        via_y = gate_bus_y(GATE_BUSES[gate])
        bottom = min(gate_bus_y(STUB_BOTTOM_LEVEL), via_y) - VIA_PAD_HEIGHT / 2
        self.rect(MET1, centre - 0.115, bottom, centre + 0.115, GATE_CONTACT_Y)
        self.via_pad(centre, via_y)
        self.gate_vias.setdefault(gate, []).append(centre)
        self.label(gate, centre, via_y)
        return strip_left, strip_right


def draw(gds_path):
    import gdstk

    drawing = Drawing(gdstk)

    # place the row
    print(f"{SCRIPT}: placing {len(ROW)} units")
    x = 0.0
    strips = []
    for name, gate, columns in ROW:
        strips.append(drawing.unit(x, gate, columns))
        x += (len(columns) - 1) * PITCH + COLUMN + ISLAND_GAP
    row_right = x - ISLAND_GAP
    drawing.rect(NSDM, -0.125, -0.125, row_right + 0.125, FINGER_W + 0.125)
    drawing.rect(NPC, -0.1, GATE_CONTACT_Y - 0.185, row_right + 0.1, GATE_CONTACT_Y + 0.185)

    # draw the guard ring
    ring_left = -RING_GAP - RING_W
    ring_right = row_right + RING_GAP + RING_W
    ring_top = top_bus_y(COLUMN_TOP_LEVEL) + VIA_PAD_HEIGHT / 2 + RING_GAP + RING_W
    ring_bottom = gate_bus_y(STUB_BOTTOM_LEVEL) - VIA_PAD_HEIGHT / 2 - RING_GAP - RING_W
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

    # tie the dummy gates to the ring
    drawing.rect(MET1, ring_left, GATE_CONTACT_Y - 0.115, strips[0][1], GATE_CONTACT_Y + 0.115)
    drawing.rect(MET1, strips[-1][0], GATE_CONTACT_Y - 0.115, ring_right, GATE_CONTACT_Y + 0.115)

    # run the buses on met2
    vss_y = top_bus_y(TOP_BUSES["vss"])
    for side in (ring_left + RING_W / 2, ring_right - RING_W / 2):
        drawing.via_pad(side, vss_y)
        drawing.top_vias["vss"].append(side)
    # give both nets of a pair the same bus length
    extent = {}
    for first, second in PAIRS:
        xs = drawing.top_vias.get(first, []) + drawing.gate_vias.get(first, [])
        xs += drawing.top_vias.get(second, []) + drawing.gate_vias.get(second, [])
        extent[first] = extent[second] = (min(xs) - 0.3, max(xs) + 0.3)
    vss_xs = drawing.top_vias["vss"]
    extent["vss"] = (min(vss_xs) - 0.3, max(vss_xs) + 0.3)
    for bus, level in TOP_BUSES.items():
        y = top_bus_y(level)
        drawing.rect(MET2, extent[bus][0], y - BUS_HEIGHT / 2, extent[bus][1], y + BUS_HEIGHT / 2)
    for gate, level in GATE_BUSES.items():
        y = gate_bus_y(level)
        drawing.rect(MET2, extent[gate][0], y - BUS_HEIGHT / 2, extent[gate][1], y + BUS_HEIGHT / 2)

    # label every port on met1
    for net in ("inp", "inn", "lop_g", "lon_g", "ifp_c", "ifn_c", "csp", "csn", "vss"):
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
