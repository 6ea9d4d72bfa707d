# ==============================================================================
# plot_layout.py: generates doc/biapa_layout.png from the drawn cells
# ==============================================================================
"""Writes doc/biapa_layout.png, the four drawn cells one above the other, from
the GDS files that `signoff extract` leaves in build/extracted. Run it through
`make layout-plot`, with the klayout module of $PYTHON_EXE."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["biapa_drv_pair", "biapa_pa_pair", "biapa_bias", "biapa_atten"]
SOURCE = Path("build/extracted")
IMAGE = Path("doc/biapa_layout.png")
WIDTH = 720
GAP_UM = 4.0
TITLE_UM = 1.6
TITLE_LAYER = (255, 0)

# layer, colour, dither pattern (0 solid, 1 hollow)
LAYERS = [
    ((65, 20), 0x2ca02c, 0),
    ((65, 44), 0x98df8a, 0),
    ((66, 20), 0xd62728, 0),
    ((67, 20), 0x8c8c8c, 5),
    ((68, 20), 0x1f77b4, 9),
    ((69, 20), 0xe377c2, 10),
    ((70, 20), 0xff7f0e, 11),
    ((71, 20), 0x9467bd, 12),
    ((89, 44), 0xbcbd22, 2),
    (TITLE_LAYER, 0x000000, 0),
]


def fail(message):
    sys.exit(f"plot_layout: {message}")


# every cell in one layout
layout = db.Layout()
for cell in CELLS:
    path = SOURCE / f"{cell}.gds"
    if not path.is_file():
        fail(f"no {path}; run signoff extract first")
    layout.read(str(path))

top = layout.create_cell("biapa_core")
title = layout.layer(*TITLE_LAYER)
writer = db.TextGenerator.default_generator()
y = 0.0
for cell in CELLS:
    child = layout.cell(cell)
    if child is None:
        fail(f"no cell {cell} in {SOURCE}")
    box = child.dbbox()
    y -= box.height()
    shift = db.DTrans(db.DVector(-box.center().x, y - box.bottom))
    top.insert(db.DCellInstArray(child.cell_index(), shift))
    label = writer.text(cell, layout.dbu, TITLE_UM / (writer.height() * writer.dbu()))
    origin = db.Vector(round(-box.width() / 2 / layout.dbu),
                       round((y + box.height() + 0.4) / layout.dbu))
    top.shapes(title).insert(label.moved(origin))
    y -= GAP_UM

# view
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = top
for (number, datatype), colour, pattern in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

area = top.dbbox()
height = round(WIDTH * area.height() / area.width()) + 20
view.save_image(str(IMAGE), WIDTH, height)
print(f"wrote {IMAGE} ({WIDTH} x {height} px)")
