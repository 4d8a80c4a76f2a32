#!/usr/bin/env python3
"""Render a GDS to PNG with the kit's layer colours: $PYTHON_EXE layout/render.py IN.gds OUT.png."""
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

WIDTH = 1400

# Implants, markers and wells hide the devices at this scale, so only conducting layers are shown.
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}


def tag(png, key, text):
    """Add a tEXt chunk after the header, so the picture names what made it."""
    data = png.read_bytes()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 25
    png.write_bytes(data[:header_end] + chunk + data[header_end:])


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not all(kit):
        sys.exit("PDK_ROOT and PDK must name the SKY130 kit")
    layers = Path(kit[0]) / kit[1] / "libs.tech" / "klayout" / "tech" / f"{kit[1]}.lyp"
    if not layers.is_file():
        sys.exit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    for node in view.each_layer():
        source_spec = (node.source_layer, node.source_datatype)
        node.visible = source_spec in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, height)
    tag(target, "Software", f"layout/render.py from {source.name}, drawn by layout/outstage.py (make layout_png)")
    print(f"{target}: {WIDTH} x {height} px")


if __name__ == "__main__":
    main()
