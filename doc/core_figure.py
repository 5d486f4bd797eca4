import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CELLS = ("iq_core", "vga_matrix")
NOTE = (200, 0)

# both leaves side by side in one layout, the matrix on the left
layout = pya.Layout()
for cell in CELLS:
    layout.read(f"build/gds/{cell}.gds")
top = layout.create_cell("core_figure")
matrix = layout.cell("vga_matrix").dbbox()
core = layout.cell("iq_core").dbbox()
gap = 20.0
top.insert(pya.DCellInstArray(layout.cell("vga_matrix").cell_index(), pya.DTrans(-matrix.left, -matrix.bottom)))
offset = pya.DVector(matrix.width() + gap - core.left, matrix.height() - core.top)
top.insert(pya.DCellInstArray(layout.cell("iq_core").cell_index(), pya.DTrans(offset)))

# names and the note on a layer of their own
note = layout.layer(*NOTE)
size = 6.0
for name, x, y in (
    ("vga_matrix", 0.0, matrix.height() + 4.0),
    ("iq_core", matrix.width() + gap, matrix.height() - core.height() - 12.0),
    ("made by doc/core_figure.py", matrix.width() + gap, 10.0),
):
    text = pya.DText(name, x, y)
    text.size = size
    top.shapes(note).insert(text)

path = "build/layout/core_figure.gds"
layout.write(path)

view = pya.LayoutView()
view.load_layout(path, True)
view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
view.add_missing_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("default-text-size", str(size))
view.set_config("text-font", "1")
view.max_hier()
view.zoom_box(pya.DBox(-5.0, -5.0, matrix.width() + gap + max(core.width(), 160.0) + 5.0, matrix.height() + 15.0))
view.save_image("doc/core.png", 800, 900)
