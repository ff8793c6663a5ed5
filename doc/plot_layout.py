# doc/lna_core.png from build/gds/lna_core.gds, drawn by KLayout's LayoutView (make layout-png)
import os

import klayout.db as db
import klayout.lay as lay

GDS = 'build/gds/lna_core.gds'
PNG = 'doc/lna_core.png'
WIDTH = 1600
LAYER_PROPERTIES = os.environ['KLAYOUT_PATH'] + '/tech/sg13g2.lyp'

# Metals and the MIM only, in solid fill, so that the picture stays small
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (5, 0), (8, 25), (10, 25), (30, 25),
         (50, 25), (67, 25), (126, 25)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-font', '3')
view.set_config('default-text-size', '6')

# Hide the rest, and fill every shown layer solid and see-through, except the MIM bottom plates, which stay hollow
props = view.begin_layers()
while not props.at_end():
    node = props.current().dup()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    node.dither_pattern = 1 if (node.source_layer, node.source_datatype) == (67, 0) else 0
    node.transparent = True
    view.set_layer_properties(props, node)
    props.next()

view.zoom_fit()
core = view.active_cellview().cell.dbbox()
height = int(WIDTH * core.height() / core.width())
view.save_image(PNG, WIDTH, height)
print(f'wrote {PNG}, {WIDTH} x {height} pixels, {os.path.getsize(PNG) // 1024} kB')
