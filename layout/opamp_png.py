# Opamp layout picture

import pya

# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/opamp_png.py
print(f"layout: drawing {gds} into {png}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 500, 1000)
