#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py        picture of a drawn block layout
# ---------------------------------------------------------------------------

import argparse
import os
import struct
import sys
import zlib

import klayout.lay as lay

# Drawing layers shown (kit layer, datatype)
SHOWN = [
    (64, 20),   # n-well
    (65, 20),   # diffusion
    (66, 20),   # poly
    (66, 44),   # licon
    (67, 20),   # local interconnect
    (67, 44),   # mcon
    (68, 20),   # metal1
    (68, 44),   # via1
    (69, 20),   # metal2
    (69, 44),   # via2
    (70, 20),   # metal3
]


# PNG text chunk after the header, so the file names its generator
def add_note(path, text):
    data = open(path, "rb").read()
    body = b"Comment\x00" + text.encode("latin-1")
    chunk = (struct.pack(">I", len(body)) + b"tEXt" + body
             + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF))
    header_end = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as out:
        out.write(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", nargs="?", default="pisplit_core")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()
    args.gds = f"build/layout/{args.cell}.gds"
    args.out = f"doc/{args.cell}.png"

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: {args.gds} is missing, run make layout")
    pdk = os.environ.get("PDK_ROOT", "")
    props = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"plot_layout: {props} is missing, set PDK_ROOT")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(props)
    view.max_hier()

    layout = view.cellview(0).layout()
    wanted = {layout.find_layer(number, datatype) for number, datatype in SHOWN}
    for node in view.each_layer():
        node.visible = node.layer_index() in wanted

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    add_note(args.out, f"Written by scripts/plot_layout.py from {args.gds}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
