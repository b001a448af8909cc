# Layout picture
# Run as: klayout -zz -r layout/png.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL-layout.png
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.active_cellview().layout().technology_name = "sg13g2"
view.max_hier()
view.zoom_fit()

# draw at a fixed width so that the picture stays small
view.save_image(png, 640, 480)
