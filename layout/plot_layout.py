"""Switch stage layout plot"""

import os
import sys

import klayout.lay as lay


def main(gds_path: str, png_path: str, width: int = 900) -> None:
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    print(f"plotting {gds_path}")
    view = lay.LayoutView()
    view.load_layout(gds_path, True)
    view.load_layer_props(layer_file)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Size the image to the cell's outline; no oversampling keeps the file small
    outline = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * outline.height() / outline.width())
    view.save_image_with_options(png_path, width, height, 0, 0, 0, outline, False)
    print(f"wrote {png_path}: {os.path.getsize(png_path)} bytes, {width} x {height}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
