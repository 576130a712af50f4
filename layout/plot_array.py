"""Plot of the drawn cdac_array: writes doc/cdac_array.png from build/layout/cdac_array.gds.

Generator of the committed picture; run after `make layout` as
`klayout -zz -r layout/plot_array.py` with KLAYOUT_PATH set as for the layout.
Metal3 buses red, Metal4 stubs, collectors and shield blue, Metal5 plates grey,\nMIM green, TopMetal1 orange, TopMetal2 purple; each unit carries its group's name.
"""

import importlib.util
import os

import pya

GDS = os.path.join("build", "layout", "cdac_array.gds")
PNG = os.path.join("doc", "cdac_array.png")
# layer: (fill colour, dither pattern); everything else hidden
SHOWN = {(30, 0): (0xd03030, 2), (50, 0): (0x3060d0, 9), (67, 0): (0x909090, 5),
         (36, 0): (0x30a030, 1), (126, 0): (0xe09020, 3), (134, 0): (0x9030c0, 1)}
WIDTH, HEIGHT = 1400, 760

if not os.path.isfile(GDS):
    raise RuntimeError(f"plot_array.py: {GDS} is missing; run `make layout` first")

spec = importlib.util.spec_from_file_location("cdac_array_layout", os.path.join("layout", "cdac_array.py"))
cdac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cdac)

view = pya.LayoutView()
view.load_layout(GDS, False)
view.max_hier()
layout = view.active_cellview().layout()
top = layout.top_cell()
for layer_info in layout.layer_infos():
    if (layer_info.layer, layer_info.datatype) not in SHOWN:
        continue
    colour, dither = SHOWN[(layer_info.layer, layer_info.datatype)]
    props = pya.LayerPropertiesNode()
    props.source = f"{layer_info.layer}/{layer_info.datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
# the placement map over the units: the group of every cell (not in the GDS)
names = layout.layer(1000, 0)
grid = cdac.placement()
for j, row in enumerate(grid):
    for i, group in enumerate(row):
        if group != cdac.DUMMY:
            x, y = i * cdac.PITCH + cdac.MIM / 2, j * cdac.PITCH + cdac.MIM / 2
            top.shapes(names).insert(pya.DText(group[1:], x, y))
props = pya.LayerPropertiesNode()
props.source = "1000/0@1"
props.frame_color = 0x000000
view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "1")
view.set_config("default-text-size", "1.6")
view.set_config("apply-text-trans", "true")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"plot_array.py: wrote {PNG}")
