# =============================================================================
# layout_png.py    picture of the drawn core from its GDS
# =============================================================================

# Run by KLayout: klayout -zz -r doc/layout_png.py -rd gds=GDS -rd png=PNG -rd lyp=LYP

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1000, 620)
