# usage: klayout -b -r scripts/layout_png.py -rd gds=GDS -rd layers=LYP -rd png=PNG -rd width=PIXELS [-rd window="x1 y1 x2 y2"]
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells, implants and markers hidden to keep the devices legible
for layer in view.each_layer():
    if layer.source.split("/")[0] in ("64", "93", "94", "95", "81", "235", "122", "236"):
        layer.visible = False

try:
    x1, y1, x2, y2 = (float(value) for value in window.split())
except NameError:
    cell = view.cellview(0).cell
    bbox = cell.dbbox()
    x1, y1, x2, y2 = bbox.left, bbox.bottom, bbox.right, bbox.top
view.zoom_box(pya.DBox(x1, y1, x2, y2))

pixels = int(width)
view.save_image(png, pixels, int(pixels * (y2 - y1) / (x2 - x1)))
