# writes doc/abc_filter_core.png from build/layout/abc_filter_core.gds: klayout -zz -r doc/abc_filter_core_png.py
import pya

view = pya.LayoutView()
view.load_layout("build/layout/abc_filter_core.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/abc_filter_core.png", 1400, 600)
