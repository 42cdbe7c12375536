import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
images = os.environ.get("SNAPSHOT_DIR", os.path.join(root, "doc", "images"))
width, height = 720, 480

layouts = sys.argv[1:] or sorted(glob.glob(os.path.join(root, "build", "layout", "necia_*.gds")))
if not layouts:
    sys.exit("snapshot: no build/layout/necia_*.gds to draw")
if not os.path.isfile(layer_properties):
    sys.exit("snapshot: layer properties not found: " + layer_properties)
os.makedirs(images, exist_ok=True)

for path in layouts:
    cell = os.path.splitext(os.path.basename(path))[0]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(path, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    output = os.path.join(images, cell + ".png")
    view.save_image_with_options(output, width, height, 1, 2, 0, db.DBox(), False)
    print("snapshot: wrote", output)
