"""Switch stage layout plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PORTS = ("D", "GA", "GB", "VCAS", "EN", "VSS", "CT")
SEGMENTS = {"segment B": ("XSB", "XCB"), "segment A": ("XSA", "XCA", "XBAL")}

# The D and VSS plates on met3 and met4 cover the stacks, so they are drawn as
# outlines, and the via2 and via3 arrays under them are left out.
OUTLINED = {(70, 20), (71, 20), (70, 16), (71, 16)}
HIDDEN = {(69, 44), (70, 44)}
LABEL_LAYER = (255, 0)
LABEL_BACK_LAYER = (255, 1)
SCALE_UM = 10.0


def add_text(cell, layout, text, x, y, height, layers):
    """Paint text centred at (x, y) in um, on a white box that keeps it readable."""
    generator = db.TextGenerator.default_generator()
    shapes = generator.text(text, layout.dbu, height / generator.dheight())
    box = shapes.bbox()
    shift = db.Trans(int(x / layout.dbu) - box.center().x, int(y / layout.dbu) - box.center().y)
    shapes.transform(shift)
    cell.shapes(layers[0]).insert(shapes)
    cell.shapes(layers[1]).insert(shapes.bbox().enlarged(int(0.3 * height / layout.dbu)))


def annotate(layout):
    """Label the devices, segments and ports, and add a scale bar under the outline."""
    top = layout.top_cell()
    layers = (layout.layer(*LABEL_LAYER), layout.layer(*LABEL_BACK_LAYER))
    outline = top.dbbox()
    devices = {}
    for instance in top.each_inst():
        name = instance.property(61)
        if name:
            devices[name] = instance.dbbox()
    for name, box in devices.items():
        add_text(top, layout, name, box.center().x, box.center().y, 1.2, layers)

    # Segment names under the outline, each centred on its stack
    for segment, members in SEGMENTS.items():
        span = db.DBox()
        for member in members:
            span += devices[member]
        add_text(top, layout, segment, span.center().x, outline.bottom - 2.0, 1.6, layers)

    # Port names at their labels
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in PORTS:
                centre = shape.dbbox().center()
                add_text(top, layout, shape.text_string, centre.x, centre.y, 1.6, layers)

    # Scale bar at the lower left
    bar_y = outline.bottom - 4.5
    top.shapes(layers[0]).insert(db.DBox(outline.left, bar_y, outline.left + SCALE_UM, bar_y + 0.5))
    add_text(top, layout, f"{SCALE_UM:.0f} um", outline.left + SCALE_UM / 2.0, bar_y + 1.6, 1.2, layers)


def style_layers(view):
    """Outline the top metals and draw the label layers last, over everything."""
    nodes = view.begin_layers()
    while not nodes.at_end():
        node = nodes.current()
        source = (node.source_layer, node.source_datatype)
        if source in OUTLINED:
            node.dither_pattern = 1
            node.width = 2
        if source in HIDDEN:
            node.visible = False
        nodes.next()
    for source, colour in ((LABEL_BACK_LAYER, 0xffffff), (LABEL_LAYER, 0x000000)):
        node = lay.LayerPropertiesNode()
        node.source = f"{source[0]}/{source[1]}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)


def main(gds_path: str, png_path: str, width: int = 1000) -> None:
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    print(f"plotting {gds_path}")
    layout = db.Layout()
    layout.read(gds_path)
    annotate(layout)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(layer_file)
    style_layers(view)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Size the image to the cell's outline; no oversampling keeps the file small
    outline = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * outline.height() / outline.width())
    view.save_image_with_options(png_path, width, height, 0, 0, 0, outline, False)
    print(f"wrote {png_path}: {os.path.getsize(png_path)} bytes, {width} x {height}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
