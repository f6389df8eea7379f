# Layout picture
import sys
import klayout.lay as lay

gds, layers, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
print(f"writing {png}")
view.save_image(png, 900, 900)
