"""Draw a GDS layout as a small PNG for the documents: poly, diffusion,
local interconnect, metals and MIM, on white."""
import sys

import klayout.lay as lay

COLOURS = {
    (65, 20): 0x40c040,   # diffusion
    (66, 20): 0xd04040,   # poly
    (67, 20): 0x8080ff,   # li1
    (68, 20): 0x2040ff,   # met1
    (69, 20): 0xff40ff,   # met2
    (70, 20): 0x40c0c0,   # met3
    (71, 20): 0xc0a000,   # met4
    (72, 20): 0x808080,   # met5
    (89, 44): 0xa00000,   # capm
}
HATCHED = {70, 71, 72, 89}


def draw(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in COLOURS
        if node.visible:
            node.fill_color = COLOURS[key]
            node.frame_color = COLOURS[key]
            node.dither_pattern = 5 if key[0] in HATCHED else 1
        view.set_layer_properties(layer, node)
        layer.next()
    view.zoom_fit()
    box = view.box()
    height = max(60, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: layout_png.py CELL.gds CELL.png')
    draw(sys.argv[1], sys.argv[2])
