"""Layout helpers."""

import argparse
import os
import pathlib
import subprocess
import sys
import zlib

# GDS layers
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

# sizes that pass both decks
GATE_L = 0.15
COLUMN = 0.29
PITCH = COLUMN + GATE_L
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA_CUT = 0.15
VIA_PAD_WIDTH = 0.26
VIA_PAD_HEIGHT = 0.32
RING_W = 0.41
RING_GAP = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


def cut_row(start, stop, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = int((stop - start - CUT) / pitch + 1e-9) + 1
    span = CUT + (count - 1) * pitch
    first = start + (stop - start - span) / 2 + CUT / 2
    return [first + i * pitch for i in range(count)]


class Drawing:

    def __init__(self, gdstk, name):
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)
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

    def guard_ring(self, left, bottom, right, top):
        """p+ tap ring with li and met1 over it, its outer edge on the given box."""
        sides = [
            (left, bottom, left + RING_W, top, "vertical"),
            (right - RING_W, bottom, right, top, "vertical"),
            (left, bottom, right, bottom + RING_W, "horizontal"),
            (left, top - RING_W, right, top, "horizontal"),
        ]
        for x0, y0, x1, y1, direction in sides:
            self.rect(TAP, x0, y0, x1, y1)
            self.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
            self.rect(LI, x0, y0, x1, y1)
            self.rect(MET1, x0, y0, x1, y1)
            if direction == "vertical":
                centre = (x0 + x1) / 2
                for y in cut_row(y0 + RING_W + 0.2, y1 - RING_W - 0.2, LICON_PITCH):
                    self.square(LICON, centre, y, CUT)
                for y in cut_row(y0 + RING_W + 0.2, y1 - RING_W - 0.2, MCON_PITCH):
                    self.square(MCON, centre, y, CUT)
            else:
                centre = (y0 + y1) / 2
                for cx in cut_row(x0 + 0.12, x1 - 0.12, LICON_PITCH):
                    self.square(LICON, cx, centre, CUT)
                for cx in cut_row(x0 + 0.12, x1 - 0.12, MCON_PITCH):
                    self.square(MCON, cx, centre, CUT)

    def write_labels(self, nets):
        for net in nets:
            if net not in self.labels:
                sys.exit(f"{self.cell.name}: port {net} has no label position")
            x, y = self.labels[net]
            self.cell.add(self.gdstk.Label(net, (snap(x), snap(y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    def write(self, gds_path):
        library = self.gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(gds_path))


def png_with_text(data, key, text):
    """Insert one tEXt chunk after IHDR."""
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = len(body).to_bytes(4, "big") + b"tEXt" + body
    chunk += zlib.crc32(b"tEXt" + body).to_bytes(4, "big")
    ihdr_end = 8 + 4 + 4 + 13 + 4
    return data[:ihdr_end] + chunk + data[ihdr_end:]


def render(gds_path, png_path, width_px, cell, script):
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
    caption = generator.text(f"{cell}, drawn by {script}", layout.dbu, 0.8)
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
    data = png_with_text(pixels.to_png_data(), "Software", script)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    png_path.write_bytes(data)
    print(f"{script}: wrote {png_path} ({width_px} x {height_px} px)")


def main(description, cell, script, draw, width):
    """Draw a cell, then render its picture in the Python that has the klayout module."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path(f"build/gds/{cell}.gds"))
    parser.add_argument("--png", type=pathlib.Path, default=pathlib.Path(f"doc/{cell}_layout.png"))
    parser.add_argument("--render-only", action="store_true")
    parser.add_argument("--width", type=int, default=width)
    args = parser.parse_args()

    if args.render_only:
        render(args.gds, args.png, args.width, cell, script)
        return
    draw(args.gds)

    # render in the Python that has the klayout module
    if args.png:
        python = os.environ.get("PYTHON_EXE", "python3")
        command = [python, sys.argv[0], "--render-only", "--gds", str(args.gds), "--png", str(args.png),
                   "--width", str(args.width)]
        if subprocess.run(command).returncode != 0:
            sys.exit(f"{script}: rendering {args.png} failed")
