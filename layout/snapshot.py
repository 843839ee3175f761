# Layout picture

import pya

# Draw the GDS with the kit's layer colours and write a PNG
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(out, 1400, 900)
print(f"snapshot: {gds} -> {out}")
