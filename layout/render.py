# ----------------------------------------------------------------------
# render.py  -  picture of a drawn block
# ----------------------------------------------------------------------
import os
import pya

CELL    = globals().get("cell", "sr_mirror")
GDS     = "build/gds/%s.gds" % CELL
PICTURE = "doc/img/%s_layout.png" % CELL
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LONGEST = 900

# Fill layers and device markers hide the wiring, so only these are shown.
SHOWN   = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (36, 0), (128, 0),
           (8, 25), (10, 25), (30, 25)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

# picture in the block's aspect, its longer side LONGEST pixels
box = view.cellview(0).cell.dbbox()
scale = LONGEST / max(box.width(), box.height())
width, height = int(box.width() * scale) + 40, int(box.height() * scale) + 40

view.zoom_fit()
os.makedirs(os.path.dirname(PICTURE), exist_ok=True)
view.save_image_with_options(PICTURE, width, height, 0, 0, 0, pya.DBox(), False)
print("render: wrote %s" % PICTURE)
