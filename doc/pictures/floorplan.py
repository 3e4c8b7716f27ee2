# make pictures: klayout -zz -r doc/pictures/floorplan.py -rd gds=build/gds/fdota.gds -rd out=doc/pictures/fdota.png
import pya

WIDTH = 1600

# gds and out come from -rd; depth 1 draws each instance as a named box
gds = globals()["gds"]
out = globals()["out"]
depth = int(globals().get("depth", "1"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.max_hier_levels = depth
view.min_hier_levels = 0

# kit layers in the usual colours; the rest stay hidden
shown = {
    (64, 20): ("#80a8ff", "nwell"), (65, 20): ("#40c040", "diff"), (66, 20): ("#ff4040", "poly"),
    (67, 20): ("#c080ff", "li"), (68, 20): ("#4060ff", "met1"), (69, 20): ("#ff80c0", "met2"),
    (70, 20): ("#40c0c0", "met3"), (71, 20): ("#c0a040", "met4"), (72, 20): ("#808080", "met5"),
    (89, 44): ("#a04040", "capm"), (68, 5): ("#000000", "met1 label"), (69, 5): ("#000000", "met2 label"),
    (70, 5): ("#000000", "met3 label"), (71, 5): ("#000000", "met4 label"), (72, 5): ("#000000", "met5 label"),
}
layout = view.cellview(index).layout()
view.clear_layers()
for info in layout.layer_infos():
    key = (info.layer, info.datatype)
    if key not in shown:
        continue
    colour, name = shown[key]
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(out, WIDTH, height, 0, 0, 0, pya.DBox(), False)
