# ----------------------------------------------------------------------
# picture.py  PNG view of the routed block
# ----------------------------------------------------------------------

import argparse
import os

import klayout.lay as lay


def arguments():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    parser = argparse.ArgumentParser(description="routed block GDS to PNG")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("output", metavar="PNG")
    parser.add_argument("--layers", default=os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    parser.add_argument("--width", type=int, default=2400)
    return parser.parse_args()


def main():
    options = arguments()
    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.load_layer_props(options.layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(options.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
    os.makedirs(os.path.dirname(options.output) or ".", exist_ok=True)
    view.save_image(options.output, options.width, height)
    print(f"picture.py: wrote {options.output} ({options.width} x {height})")


if __name__ == "__main__":
    main()
