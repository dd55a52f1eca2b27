# =============================================================================
# picture.py  PNG view of a drawn cell for the documents
# =============================================================================
#
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd size=PIXELS]

import os

import pya

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

gds_path = globals().get("gds", "build/extracted/gilbert.gds")
png_path = globals().get("png", "doc/gilbert_layout.png")
pixels = int(globals().get("size", "800"))
layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# -----------------------------------------------------------------------------
# View
# -----------------------------------------------------------------------------

view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(layer_props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# keep the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(1, round(pixels * box.height() / box.width()))
view.save_image(png_path, pixels, height)
print(f"{png_path}: {pixels} x {height} from {gds_path}")
