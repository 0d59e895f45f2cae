# Picture of the drawn core for doc/: python layout/core_png.py GDS PNG
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# layer, colour, fill
styles = [
    ((31, 0), 0x9fc5e8, False), ((1, 0), 0x38761d, True), ((5, 0), 0xcc0000, True),
    ((8, 0), 0x3d85c6, True), ((10, 0), 0xe69138, True), ((30, 0), 0x8e7cc3, True),
    ((50, 0), 0x6aa84f, True), ((67, 0), 0xc27ba0, True), ((36, 0), 0x999999, True),
    ((126, 0), 0xf1c232, True), ((134, 0), 0x45818e, True),
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), colour, fill in styles:
    props = lay.LayerPropertiesNode()
    props.source = '%d/%d' % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if fill else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
view.save_image(png, 900, 1000)
