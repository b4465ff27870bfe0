# run as: klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 420)
