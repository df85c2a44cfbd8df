"""Core layout picture

Made by scripts/layout_png.py from build/tulip_core.gds with the kit's KLayout
layer colours. Run it with the Python that has the klayout module:
    $PYTHON_EXE scripts/layout_png.py build/tulip_core.gds doc/tulip_core.png
"""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
HEIGHT = 800
CREDIT = "Made by scripts/layout_png.py from build/tulip_core.gds"


def main():
    gds, png = sys.argv[1], sys.argv[2]
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

    # Load the layout with the kit's colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
    view.max_hier()

    # Hide the markers and the labels, which only cover the picture
    layout = view.cellview(index).layout()
    hidden = {(189, 4), (44, 0), (28, 0), (111, 0), (52, 0), (128, 0)}
    for node in view.each_layer():
        pair = (node.source_layer, node.source_datatype)
        if pair in hidden or pair[1] in (2, 25):
            node.visible = False

    # Frame the top cell with a strip below it for the credit line
    top = layout.top_cell()
    box = top.dbbox()
    margin = box.width() * 0.02
    view.zoom_box(db.DBox(box.left - margin, box.bottom - box.height() * 0.09,
                          box.right + margin, box.top + margin))

    # Write the credit line as a text in a layer of its own
    credit_layer = layout.layer(250, 0)
    size = box.height() * 0.03
    text = db.DText(CREDIT, db.DTrans(db.DVector(box.left, box.bottom - box.height() * 0.06)))
    text.size = size
    top.shapes(credit_layer).insert(text)
    props = lay.LayerPropertiesNode()
    props.source = "250/0@1"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")

    # Save a small picture, then name its maker in the PNG's metadata too
    print(f"writing {png}")
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 1, 0, db.DBox(), False)
    add_text_chunk(png, "Software", CREDIT)
    print(f"{png}: {os.path.getsize(png)} bytes")


def add_text_chunk(path, key, value):
    with open(path, "rb") as handle:
        data = handle.read()

    # Insert a tEXt chunk right after the header chunk
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 8 + 13 + 4
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


if __name__ == "__main__":
    main()
