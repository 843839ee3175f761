# Routed logic picture

import pya

# Draw the routed block with the platform's layer colours and write a PNG
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(out, int(size), int(size))
print(f"snapshot: {gds} -> {out}")
