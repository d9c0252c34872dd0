# Layout picture

import pya

# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/png.py
# The picture is 1000 pixels on its longer side, in the layout's own proportions.
print(f"layout: drawing {gds} into {png}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
scale = 1000 / max(box.width(), box.height())
view.save_image(png, max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))
