"""Renders the drawn L2 core to doc/etalif_gyr2.png (make png): metal, MIM, poly and diffusion."""

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# LAYERS AND COLOURS
shown = {
    (68, 20): 0x2060ff,  # met1
    (69, 20): 0xc000c0,  # met2
    (70, 20): 0x00a050,  # met3
    (71, 20): 0xe08000,  # met4
    (89, 44): 0x804000,  # capm
    (66, 20): 0xc00000,  # poly
    (65, 20): 0x40c040,  # diff
    (64, 18): 0xb0b0b0,  # dnwell
}
layout = view.cellview(0).layout()
props = view.begin_layers()
while not props.at_end():
    node = props.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    key = (info.layer, info.datatype) if info else None
    node.visible = key in shown
    if key in shown:
        node.fill_color = shown[key]
        node.frame_color = shown[key]
        node.dither_pattern = 1
    props.next()
view.zoom_fit()
view.save_image(png, 800, 800)
