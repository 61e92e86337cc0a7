import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# LAYERS
# Drawn layers only, top metals hatched so the devices below stay visible
shown = {
    (1, 0): ("#80c080", 0),     # Activ
    (5, 0): ("#d04040", 0),     # GatPoly
    (128, 0): ("#d04040", 0),   # PolyRes
    (31, 0): ("#c0c0ff", 1),    # NWell
    (8, 0): ("#4060ff", 1),     # Metal1
    (10, 0): ("#e0a000", 1),    # Metal2
    (30, 0): ("#20b0b0", 1),    # Metal3
    (50, 0): ("#b040b0", 1),    # Metal4
    (67, 0): ("#808000", 5),    # Metal5
    (36, 0): ("#ff6080", 9),    # MIM
    (126, 0): ("#606060", 5),   # TopMetal1
    (134, 0): ("#303030", 9),   # TopMetal2
}
view.clear_layers()
for (layer, datatype), (color, pattern) in shown.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image(png, 900, 720)
