# Renders a GDS to a small PNG for doc/api.md; run by `make figures` as:
#   klayout -zz -r doc/figures/render_layout.py -rd gds=build/KIT/CELL.gds -rd lyp=KIT.lyp -rd png=doc/figures/KIT_CELL.png
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 480, 320)
