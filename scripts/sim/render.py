# Render a PNG of each cell's layout (KLayout batch, no GUI):
#   klayout -zz -r scripts/sim/render.py -rd gds_dir=DIR -rd out_dir=DIR \
#       -rd cells="CELL ..." [-rd lyp=FILE] [-rd px_per_um=N]
# One KLayout start-up for the whole library.  Layer colours from the kit's
# sky130A.lyp.
import os
import pya

gds_dir = globals().get("gds_dir")
out_dir = globals().get("out_dir")
cells = globals().get("cells", "").split()
lyp = globals().get("lyp") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
scale = float(globals().get("px_per_um", "100"))  # same scale for every cell
os.makedirs(out_dir, exist_ok=True)
for cell in cells:
    view = pya.LayoutView()
    gds = os.path.join(gds_dir, cell + ".gds")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.05 * box.width(), 0.05 * box.width())
    width = max(1, int(round(scale * box.width())))
    height = max(1, int(round(scale * box.height())))
    out = os.path.join(out_dir, cell + ".png")
    # oversampling 2 (antialiasing), default line width and resolution
    view.save_image_with_options(out, width, height, 0, 2, 0, box, False)
    print("PNG %s: %s %dx%d %d bytes" % (cell, out, width, height, os.path.getsize(out)))
    view._destroy()
